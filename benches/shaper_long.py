import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from samsha import measure, post  # noqa: E402
from samsha.benchplan import (LONG_LEAD_US, LONG_RECORD_US, LONG_TONES, PERIOD_NS, SHAPER_READ_NS,  # noqa: E402
                              START_US)

GAIN_HZ = 50e3
STOPBAND_HZ = 3e6

# a straight line takes up the coupling's tail (about 100 us against the 20 us record) and the bias drift, which a
# plain DFT would spread over every bin; a higher order would also take up part of the 50 kHz tone, which
# completes one cycle in the record, and made the step's convergence run read it 0.3 dB apart
DRIFT_ORDER = 1


def tone_fit(instants, values, frequencies_hz, order=DRIFT_ORDER):
    """Least-squares complex amplitude of every tone, fitted with a polynomial in time of the given order."""
    instants, values = numpy.asarray(instants, float), numpy.asarray(values, float)
    if instants.size != values.size or instants.size < 2 * len(frequencies_hz) + order + 2:
        raise measure.MeasureError(f"{values.size} samples cannot hold {len(frequencies_hz)} tones and the drift")
    if not numpy.all(numpy.isfinite(values)):
        raise measure.MeasureError("the record holds a value that is not finite")
    position = (instants - instants.mean()) / (instants[-1] - instants[0])
    columns = [position ** power for power in range(order + 1)]
    for frequency in frequencies_hz:
        angle = 2 * math.pi * frequency * instants
        columns += [numpy.cos(angle), numpy.sin(angle)]
    solution, *_ = numpy.linalg.lstsq(numpy.column_stack(columns), values, rcond=None)
    tones = solution[order + 1:]
    return tones[0::2] - 1j * tones[1::2]


def bandwidth_hz(frequencies_hz, gains_db, reference_db, drop_db=3.0):
    """Frequency where the gain first falls drop_db under the reference, on a cubic in log f through the four
    tones around the crossing."""
    frequencies_hz, gains_db = numpy.asarray(frequencies_hz, float), numpy.asarray(gains_db, float)
    if frequencies_hz.size < 4 or numpy.any(numpy.diff(frequencies_hz) <= 0):
        raise measure.MeasureError("the bandwidth needs four tones or more in rising order")
    relative = gains_db - reference_db + drop_db
    below = numpy.nonzero(relative < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise measure.MeasureError(f"the gain does not cross {drop_db:g} dB under the reference between the tones")
    first = below[0]
    around = slice(max(0, min(first - 2, frequencies_hz.size - 4)), None)
    around = range(around.start, around.start + 4)
    logs = numpy.log(frequencies_hz[list(around)])
    curve = numpy.polyfit(logs, relative[list(around)], 3)
    low, high = math.log(frequencies_hz[first - 1]), math.log(frequencies_hz[first])
    for _ in range(60):
        middle = (low + high) / 2
        if numpy.polyval(curve, middle) > 0:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def responses(data):
    """Differential gain in dB at every tone, from the output read once a period over the record."""
    time = post.column(data, "time")
    first = (START_US + LONG_LEAD_US) * 1e-6
    end = first + LONG_RECORD_US * 1e-6
    if time.size < 2 or time[-1] < end * (1 - 1e-9):
        raise measure.MeasureError("the run ends before the record does")
    inside = (time >= first) & (time <= end)
    for name in ("v(outp)", "v(outn)"):
        if not numpy.all(numpy.isfinite(post.column(data, name)[inside])):
            raise measure.MeasureError(f"{name} is not finite within the record")
    periods = int(round(LONG_RECORD_US * 1e3 / PERIOD_NS))
    instants = first + (numpy.arange(periods) * PERIOD_NS + SHAPER_READ_NS) * 1e-9
    output = numpy.interp(instants, time, post.column(data, "v(outp)") - post.column(data, "v(outn)"))
    frequencies = [frequency for frequency, _ in LONG_TONES]
    amplitudes = tone_fit(instants, output, frequencies)
    return {frequency: 20 * math.log10(abs(amplitude) / (input_mv * 1e-3))
            for (frequency, input_mv), amplitude in zip(LONG_TONES, amplitudes)}


def figures(data):
    gains = responses(data)
    if GAIN_HZ not in gains or STOPBAND_HZ not in gains:
        raise measure.MeasureError("the tones hold no 50 kHz or no 3 MHz tone")
    time = post.column(data, "time")
    first = (START_US + LONG_LEAD_US) * 1e-6
    inside = (time >= first) & (time <= first + LONG_RECORD_US * 1e-6)
    frequencies = sorted(gains)
    values = {
        "gain_db": gains[GAIN_HZ],
        "bw_khz": bandwidth_hz(frequencies, [gains[frequency] for frequency in frequencies], gains[GAIN_HZ]) / 1e3,
        "atten_3m_db": gains[GAIN_HZ] - gains[STOPBAND_HZ],
        "idd_ua": post.supply_current_ua(data, inside),
        **post.line_figures(data, "xdut.xgm", first * 1e6 + LONG_RECORD_US),
    }
    for frequency in frequencies:
        values[f"tone_{frequency / 1e3:g}k_db"] = gains[frequency]
    return values


def main(argv=None):
    return post.main("shaper_long", "shaper_long.txt", figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
