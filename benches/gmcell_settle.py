import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from samsha import measure, post  # noqa: E402
from samsha.benchplan import (PERIOD_NS, SETTLE_BAND_DB, SETTLE_TONE_HZ, SETTLE_TONE_MVPP,  # noqa: E402
                              SETTLE_WINDOW_US, SETTLE_WINDOWS, START_US)

DRIFT_WINDOWS = 4


def figures(data):
    try:
        time, positive, negative = data["time"], data["i(vheldp)"], data["i(vheldn)"]
    except KeyError as error:
        raise measure.MeasureError(f"the record has no column {error.args[0]}") from None
    end = (START_US + SETTLE_WINDOWS * SETTLE_WINDOW_US) * 1e-6
    if time.size < 2 or time[-1] < end * (1 - 1e-9):
        raise measure.MeasureError("the run ends before the last window does")
    periods = int(round(SETTLE_WINDOW_US * 1e3 / PERIOD_NS))
    cycles = int(round(SETTLE_WINDOW_US * 1e-6 * SETTLE_TONE_HZ))
    gains, offsets = [], []
    for window in range(SETTLE_WINDOWS):
        first = (START_US + window * SETTLE_WINDOW_US) * 1e-6
        starts = first + numpy.arange(periods) * PERIOD_NS * 1e-9
        charges = measure.charge_per_period(time, positive - negative, starts, PERIOD_NS * 1e-9)
        offset, _, tones = measure.fit_tone(charges, cycles, 1)
        gains.append(20 * numpy.log10(abs(tones[0])))
        offsets.append(offset / (PERIOD_NS * 1e-9))
    gains = numpy.array(gains)

    # the first window from which every later one lies within the band of the last
    outside = numpy.flatnonzero(numpy.abs(gains - gains[-1]) > SETTLE_BAND_DB)
    settled = 0 if outside.size == 0 else int(outside[-1]) + 1
    if settled + DRIFT_WINDOWS > SETTLE_WINDOWS:
        raise measure.MeasureError(f"the gain settles in window {settled}, too late to read its drift over "
                                   f"{DRIFT_WINDOWS} windows")
    span = slice(settled, settled + DRIFT_WINDOWS)
    gm = measure.current_amplitude(10 ** (gains[-1] / 20), SETTLE_TONE_HZ, PERIOD_NS * 1e-9) / (SETTLE_TONE_MVPP / 2000)
    return {
        "settle_us": settled * SETTLE_WINDOW_US,
        "gain_drift_db": float(numpy.ptp(gains[span])),
        "offset_drift_na": 1e9 * float(numpy.ptp(numpy.array(offsets)[span])),
        "first_window_db": float(gains[0] - gains[-1]),
        "gm_us": 1e6 * gm,
        # the common-mode loop is open while the outputs are held, so vcmfb drifts and is printed apart
        **post.line_figures(data, "xdut", end * 1e6),
    }


def main(argv=None):
    return post.main("gmcell_settle", "gmcell_settle.txt", figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
