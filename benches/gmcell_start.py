import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from samsha import measure, post  # noqa: E402
from samsha.benchplan import LONG_START_US, TWOSTART_WINDOW_US  # noqa: E402


def figures(data):
    time = post.column(data, "time")
    end = LONG_START_US + TWOSTART_WINDOW_US
    if time.size < 2 or time[-1] < end * 1e-6 * (1 - 1e-9):
        raise measure.MeasureError("the run ends before the record does")
    values = post.start_figures(data, "xramp", {"ch1": ("outp", "outn"), "out": ("out4p", "out4n")}, LONG_START_US)
    inside = time >= (end - 1.0) * 1e-6
    common = (post.column(data, "v(outp)") + post.column(data, "v(outn)")) / 2 - post.column(data, "v(vdd_ramp)") / 2
    return {
        **values,
        "start_cm_mv": 1e3 * abs(float(numpy.mean(common[inside]))),
        **post.line_figures(data, "xramp", end, released_us=LONG_START_US),
    }


def main(argv=None):
    return post.main("gmcell_start", "gmcell_start.txt", figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
