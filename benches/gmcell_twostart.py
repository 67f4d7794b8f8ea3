import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from samsha import measure, post  # noqa: E402
from samsha.benchplan import (LONG_START_US, PERIOD_NS, SAMPLE_NS, SETTLE_TONE_HZ, START_US,  # noqa: E402
                              TWOSTART_WINDOW_US)

GATES = ("gnp", "gpp", "gnn", "gpn")
CELLS = (("xdut", "outp", "outn", START_US), ("xlong", "longp", "longn", LONG_START_US))


def window(data, high, low, released_us):
    """Gain, differential offset and common mode of CH1, and the mean of each gate, over one window."""
    time = post.column(data, "time")
    first = released_us * 1e-6
    periods = int(round(TWOSTART_WINDOW_US * 1e3 / PERIOD_NS))
    instants = first + numpy.arange(periods) * PERIOD_NS * 1e-9 + SAMPLE_NS * 1e-9
    positive = numpy.interp(instants, time, post.column(data, f"v({high})"))
    negative = numpy.interp(instants, time, post.column(data, f"v({low})"))
    cycles = int(round(TWOSTART_WINDOW_US * 1e-6 * SETTLE_TONE_HZ))
    offset, _, tones = measure.fit_tone(positive - negative, cycles, 3)
    common, _, _ = measure.fit_tone((positive + negative) / 2, cycles, 3)
    return 20 * numpy.log10(abs(tones[0])), offset, common


def gate_means(data, cell, released_us):
    time = post.column(data, "time")
    first, last = released_us * 1e-6, (released_us + TWOSTART_WINDOW_US) * 1e-6
    return numpy.array([measure.charge_per_period(time, post.column(data, f"v({cell}.{gate})"), [first], last - first)[0]
                        / (last - first) for gate in GATES])


def figures(data):
    time = post.column(data, "time")
    end = LONG_START_US + TWOSTART_WINDOW_US
    if time.size < 2 or time[-1] < end * 1e-6 * (1 - 1e-9):
        raise measure.MeasureError("the run ends before the long start's window does")
    (short_gain, short_offset, short_common), (long_gain, long_offset, long_common) = (
        window(data, high, low, released) for _, high, low, released in CELLS)
    gates = gate_means(data, "xdut", START_US) - gate_means(data, "xlong", LONG_START_US)

    # the long start from cold, and the lines of the short one as it falls against those of the long one
    start = post.start_figures(data, "xlong", {"ch1": ("longp", "longn"), "out": ("out4longp", "out4longn")},
                               LONG_START_US)
    period = PERIOD_NS * 1e-9
    apart = [abs(measure.period_means(time, post.column(data, f"v(xdut.{line})"), [START_US * 1e-6], period)[0]
                 - measure.period_means(time, post.column(data, f"v(xlong.{line})"), [LONG_START_US * 1e-6], period)[0])
             for line in post.START_LINES]
    return {
        "s_us": start["s_us"],
        "line_diff_mv": 1e3 * max(apart),
        "gain_diff_db": abs(short_gain - long_gain),
        "gate_diff_mv": 1e3 * float(numpy.max(numpy.abs(gates))),
        "offset_diff_mv": 1e3 * abs(short_offset - long_offset),
        "cm_diff_mv": 1e3 * abs(short_common - long_common),
        **post.line_figures(data, "xdut", end),
    }


def main(argv=None):
    return post.main("gmcell_twostart", "gmcell_twostart.txt", figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
