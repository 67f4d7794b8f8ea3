import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from samsha import measure, post  # noqa: E402
from samsha.benchplan import (LOAD_RECORD_START_US, LOAD_RECORD_US, PERIOD_NS, SAMPLE_NS,  # noqa: E402
                              TONE_MVPP)

FITTED_HARMONICS = 10
SATURATION = (("outp", "xmnp", "xmpp"), ("outn", "xmnn", "xmpn"))


def figures(data):
    column = post.column
    time = column(data, "time")
    end = (LOAD_RECORD_START_US + LOAD_RECORD_US) * 1e-6
    if time.size < 2 or time[-1] < end * (1 - 1e-9):
        raise measure.MeasureError("the run ends before the record does")
    periods = int(round(LOAD_RECORD_US * 1e3 / PERIOD_NS))
    first = LOAD_RECORD_START_US * 1e-6
    instants = first + numpy.arange(periods) * PERIOD_NS * 1e-9 + SAMPLE_NS * 1e-9

    high = numpy.interp(instants, time, column(data, "v(outp)"))
    low = numpy.interp(instants, time, column(data, "v(outn)"))
    offset, drift, amplitudes = measure.fit_tone(high - low, 1, FITTED_HARMONICS)
    common, common_drift, _ = measure.fit_tone((high + low) / 2, 1, FITTED_HARMONICS)

    inside = (time >= first) & (time <= end)
    if numpy.count_nonzero(inside) < 2:
        raise measure.MeasureError("the record holds no time point")
    supply = column(data, "v(vdd_dut)")[inside]

    return {
        "gain_db": 20 * numpy.log10(abs(amplitudes[0]) / (TONE_MVPP / 2000)),
        "cm_mv": 1e3 * abs(common - float(numpy.mean(supply)) / 2),
        "sat_margin_mv": post.saturation_margin_mv(data, inside, SATURATION),
        "idd_ua": post.supply_current_ua(data, inside),
        "offset_mv": 1e3 * offset,
        "drift_mv": 1e3 * abs(drift),
        "cm_drift_mv": 1e3 * abs(common_drift),
        **post.line_figures(data, "xdut", end * 1e6),
    }


def main(argv=None):
    return post.main("gmcell_load", "gmcell_load.txt", figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
