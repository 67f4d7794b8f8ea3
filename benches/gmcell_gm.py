import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from samsha import measure, post  # noqa: E402
from samsha.benchplan import GM_RECORD_US, PERIOD_NS, SETTLE_TONE_HZ, SETTLE_TONE_MVPP, START_US  # noqa: E402


def figures(data):
    time = post.column(data, "time")
    end = (START_US + GM_RECORD_US) * 1e-6
    if time.size < 2 or time[-1] < end * (1 - 1e-9):
        raise measure.MeasureError("the run ends before the record does")
    period = PERIOD_NS * 1e-9
    starts = START_US * 1e-6 + numpy.arange(int(round(GM_RECORD_US * 1e3 / PERIOD_NS))) * period
    current = post.column(data, "i(vheldp)") - post.column(data, "i(vheldn)")
    charges = measure.charge_per_period(time, current, starts, period)
    offset, _, tones = measure.fit_tone(charges, int(round(GM_RECORD_US * 1e-6 * SETTLE_TONE_HZ)), 3)

    # the common-mode loop is open while the outputs are held, so vcmfb drifts and is printed apart
    return {
        "gm_us": 1e6 * measure.current_amplitude(tones[0], SETTLE_TONE_HZ, period) / (SETTLE_TONE_MVPP / 2000),
        "offset_na": 1e9 * offset / period,
        **post.line_figures(data, "xdut", end * 1e6),
    }


def main(argv=None):
    return post.main("gmcell_gm", "gmcell_gm.txt", figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
