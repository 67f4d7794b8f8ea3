import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from samsha import measure, post  # noqa: E402
from samsha.benchplan import LOAD_RECORD_US, LOAD_TAIL_US, PERIOD_NS, START_US  # noqa: E402

SATURATION = (("outp", "xmnp", "xmpp"), ("outn", "xmnn", "xmpn"))


def figures(data):
    column = post.column
    time = column(data, "time")
    end_us = START_US + LOAD_RECORD_US
    if time.size < 2 or time[-1] < end_us * 1e-6 * (1 - 1e-9):
        raise measure.MeasureError("the run ends before the record does")

    # common mode and current over whole clock periods at the end of the record
    period = PERIOD_NS * 1e-9
    ends = (end_us - numpy.arange(int(round(LOAD_TAIL_US * 1e3 / PERIOD_NS)))[::-1] * PERIOD_NS * 1e-3) * 1e-6
    common = measure.period_means(time, (column(data, "v(outp)") + column(data, "v(outn)")) / 2, ends, period)
    supply = measure.period_means(time, column(data, "v(vdd_dut)"), ends, period)

    after = (time >= START_US * 1e-6) & (time <= end_us * 1e-6)
    tail = (time >= ends[0] - period) & (time <= end_us * 1e-6)
    if numpy.count_nonzero(tail) < 2:
        raise measure.MeasureError("the record holds no time point in its last periods")
    return {
        "cm_mv": 1e3 * abs(float(numpy.mean(common - supply / 2))),
        "sat_margin_mv": post.saturation_margin_mv(data, after, SATURATION),
        "idd_ua": post.supply_current_ua(data, tail),
        **post.line_figures(data, "xdut", end_us),
    }


def main(argv=None):
    return post.main("gmcell_load", "gmcell_load.txt", figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
