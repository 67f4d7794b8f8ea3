import math
import re
from pathlib import Path

import numpy

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class MeasureError(ValueError):
    pass


# figures

def figures(text, names):
    """Read the 'name = number' lines that ngspice printed for each of names."""
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() in wanted:
            found.setdefault(match[1].lower(), []).append(match[2])
    values = {}
    for name in names:
        printed = found.get(name.lower())
        if not printed:
            raise MeasureError(f"{name} was not printed")
        if len(printed) > 1:
            raise MeasureError(f"{name} was printed {len(printed)} times")
        try:
            value = float(printed[0])
        except ValueError:
            raise MeasureError(f"{name} = {printed[0]} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {printed[0]} is not finite")
        values[name] = value
    return values


def relative_difference(first, second):
    """|first - second| over the smaller of the two, so the order does not matter."""
    if not (math.isfinite(first) and math.isfinite(second)) or first <= 0 or second <= 0:
        raise MeasureError(f"{first} and {second} must both be positive")
    return abs(first - second) / min(first, second)


# waveforms

def _number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def waveform(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    if any(_number(name) for name in names):
        raise MeasureError(f"{path} has no row of names, so it was not written with wr_vecnames")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number} has {len(words)} columns, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number} is not numeric") from None
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def fit_time_constant(time, drive, response, lower=0.1, upper=0.9, least_points=20, least_r2=0.995):
    """Time constant of a first-order response to a step in drive.

    The step's levels are the drive's first and last samples, and it starts where the drive
    crosses half way. ln(1 - settled fraction) is fitted over the samples after the start
    whose settled fraction lies between lower and upper.
    """
    time, drive, response = (numpy.asarray(values, dtype=float) for values in (time, drive, response))
    if time.ndim != 1 or time.shape != drive.shape or time.shape != response.shape:
        raise MeasureError("time, drive and response must be one-dimensional and of one length")
    if time.size < 2 or not numpy.all(numpy.isfinite(numpy.concatenate([time, drive, response]))):
        raise MeasureError("the waveform is empty or not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not 0 < lower < upper < 1:
        raise MeasureError(f"the window {lower} to {upper} is not inside 0 to 1")

    low, high = drive[0], drive[-1]
    span = high - low
    if span == 0:
        raise MeasureError("the drive has no step")
    # the first sample is at fraction 0 and the last at 1, so the crossing is always inside
    index = numpy.flatnonzero((drive - low) / span >= 0.5)[0]
    start = numpy.interp(0.5, (drive[index - 1 : index + 1] - low) / span, time[index - 1 : index + 1])

    fraction = (response - low) / span
    chosen = (time > start) & (fraction >= lower) & (fraction <= upper)
    if numpy.count_nonzero(chosen) < least_points:
        raise MeasureError(f"{numpy.count_nonzero(chosen)} samples between {lower} and {upper} of the step, fewer than {least_points}")

    x, y = time[chosen], numpy.log(1 - fraction[chosen])
    slope, offset = numpy.polyfit(x, y, 1)
    if slope >= 0:
        raise MeasureError("the response does not settle towards the drive")
    residual = y - (slope * x + offset)
    spread = numpy.sum((y - y.mean()) ** 2)
    r2 = 1 - numpy.sum(residual**2) / spread
    if r2 < least_r2:
        raise MeasureError(f"the response is not exponential (r2 {r2:.4f} under {least_r2})")
    return -1 / slope


# sampled responses

def _finite_record(values, name):
    values = numpy.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"the {name} must be a non-empty sequence")
    try:
        finite = numpy.all(numpy.isfinite(values))
    except TypeError:
        raise MeasureError(f"the {name} is not numeric") from None
    if not finite:
        raise MeasureError(f"the {name} holds a value that is not finite")
    return values


def _whole(index):
    try:
        return float(index).is_integer()
    except (TypeError, ValueError):
        return False


def tones(record, bins):
    """Complex amplitude of each DFT bin of a real record, so a tone A cos(wt + p) on bin b gives A e^(jp)."""
    record = _finite_record(record, "record")
    spectrum = numpy.fft.rfft(record) / record.size
    amplitudes = []
    for index in bins:
        if not _whole(index) or not 0 <= index < (record.size + 1) // 2:
            raise MeasureError(f"bin {index} is not a whole bin below half of {record.size} samples")
        amplitudes.append(spectrum[int(index)] * (1 if index == 0 else 2))
    return numpy.array(amplitudes)


def dtft(sequence, frequencies_hz, rate_hz):
    """Sum of x[k] e^(-j 2 pi f k / rate) over the sequence, at each frequency."""
    sequence = _finite_record(sequence, "sequence")
    frequencies_hz = _finite_record(numpy.atleast_1d(frequencies_hz), "frequency list")
    if not (math.isfinite(rate_hz) and rate_hz > 0):
        raise MeasureError(f"the rate {rate_hz} Hz is not a positive number")
    steps = numpy.arange(sequence.size)
    return numpy.array([numpy.sum(sequence * numpy.exp(-2j * math.pi * frequency * steps / rate_hz))
                        for frequency in frequencies_hz])


def corner(magnitude, reference_hz, low_hz, high_hz, steps=60):
    """The frequency between low_hz and high_hz at which magnitude(f) is 3.0103 dB under magnitude(reference_hz).

    magnitude is a callable. The search halves the interval a fixed number of times,
    and refuses an interval whose ends lie on one side of the level.
    """
    def value(frequency):
        result = abs(magnitude(frequency))
        if not math.isfinite(result):
            raise MeasureError(f"the magnitude at {frequency:g} Hz is not finite")
        return result

    level = value(reference_hz) / math.sqrt(2)
    if level <= 0:
        raise MeasureError(f"the magnitude at the reference {reference_hz:g} Hz is zero")
    if value(low_hz) < level or value(high_hz) > level:
        raise MeasureError(f"the -3 dB level is not crossed between {low_hz:g} and {high_hz:g} Hz")
    for _ in range(steps):
        middle = (low_hz + high_hz) / 2
        if value(middle) < level:
            high_hz = middle
        else:
            low_hz = middle
    return (low_hz + high_hz) / 2


def corner_from_points(frequencies_hz, magnitudes, reference):
    """The first -3 dB crossing of sampled magnitudes, interpolated in dB between the two points around it."""
    frequencies_hz = _finite_record(frequencies_hz, "frequency list").astype(float)
    magnitudes = _finite_record(magnitudes, "magnitude list")
    # a complex response gives its modulus, but a negative real magnitude is garbled
    if numpy.isrealobj(magnitudes) and numpy.any(magnitudes < 0):
        raise MeasureError("a magnitude is negative")
    magnitudes = numpy.abs(magnitudes)
    if frequencies_hz.size != magnitudes.size or numpy.any(numpy.diff(frequencies_hz) <= 0):
        raise MeasureError("frequencies must rise and match the magnitudes one to one")
    if reference <= 0 or numpy.any(magnitudes <= 0):
        raise MeasureError("magnitudes and the reference must be positive")
    level = 20 * math.log10(reference) - 20 * math.log10(math.sqrt(2))
    decibels = 20 * numpy.log10(magnitudes)
    below = numpy.flatnonzero(decibels < level)
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the magnitudes do not cross -3 dB from above inside the list")
    index = below[0]
    return float(numpy.interp(level, [decibels[index], decibels[index - 1]],
                              [frequencies_hz[index], frequencies_hz[index - 1]]))


def largest_difference_db(first, second):
    """The largest |20 log10(|first| / |second|)| and its index, over two responses of one length."""
    first = numpy.abs(_finite_record(first, "first response"))
    second = numpy.abs(_finite_record(second, "second response"))
    if first.size != second.size:
        raise MeasureError("the two responses differ in length")
    if numpy.any(first <= 0) or numpy.any(second <= 0):
        raise MeasureError("a response is zero")
    differences = numpy.abs(20 * numpy.log10(first / second))
    index = int(numpy.argmax(differences))
    return float(differences[index]), index


def fit_tone(record, cycles, highest):
    """Least-squares fit of an offset, a straight drift and harmonics 1 to highest of a tone that completes
    exactly `cycles` periods in the record.

    Returns the offset at the record's middle, the drift from its first sample to its last, and the complex
    amplitude of each harmonic, so that A cos(wt + p) gives A e^(jp). Fitting the drift keeps a slow settling
    out of the harmonics, where a plain DFT would spread it over every bin.
    """
    record = _finite_record(record, "record")
    if not _whole(cycles) or cycles < 1 or not _whole(highest) or highest < 1:
        raise MeasureError(f"{cycles} cycles and harmonic {highest} must be whole and positive")
    if highest * cycles >= record.size / 2:
        raise MeasureError(f"harmonic {highest} of {cycles} cycles does not fit under half of {record.size} samples")
    steps = numpy.arange(record.size)
    position = steps / (record.size - 1) - 0.5
    columns = [numpy.ones(record.size), position]
    for order in range(1, int(highest) + 1):
        angle = 2 * math.pi * order * cycles * steps / record.size
        columns += [numpy.cos(angle), numpy.sin(angle)]
    solution, *_ = numpy.linalg.lstsq(numpy.column_stack(columns), record, rcond=None)
    amplitudes = solution[2::2] - 1j * solution[3::2]
    return float(solution[0]), float(solution[1]), amplitudes


def current_amplitude(charge_amplitude, tone_hz, period_s):
    """The amplitude of a tone current from that of its charge over each period.

    A current A cos(2 pi f t) carries A T sinc(f T) over a period T, so a tone near fs reads low without this.
    """
    if not (math.isfinite(tone_hz) and math.isfinite(period_s)) or tone_hz <= 0 or period_s <= 0 or tone_hz * period_s >= 1:
        raise MeasureError(f"a {tone_hz:g} Hz tone has no charge amplitude over {period_s:g} s")
    return abs(charge_amplitude) / (period_s * numpy.sinc(tone_hz * period_s))


def charge_per_period(time, current, starts, period_s):
    """Charge of a current over each period of period_s that begins at one of starts, by the trapezoid rule."""
    charges = []
    for start in starts:
        end = start + period_s
        inside = (time > start) & (time < end)
        grid = numpy.concatenate(([start], time[inside], [end]))
        charges.append(numpy.trapezoid(numpy.interp(grid, time, current), grid))
    return numpy.array(charges)


def line_movement(time, lines, released_s, end_s, period_s):
    """The largest move of any bias line from the clock period that ends at released_s to the one that ends at end_s.

    lines maps each name to its samples. Each end is the line's mean over one whole clock period, so the
    ripple of the switched MIMs does not count as a move. The first period ends as start falls, so it holds
    what the gates take with them, and the charge that the falling start injects does not count either.
    """
    time = _finite_record(time, "time")
    if not lines:
        raise MeasureError("no bias line was given")
    if not (math.isfinite(period_s) and period_s > 0) or not released_s < end_s - period_s:
        raise MeasureError(f"no whole period of {period_s:g} s lies between {released_s:g} s and {end_s:g} s")
    if time[0] > released_s - period_s or time[-1] < end_s * (1 - 1e-9):
        raise MeasureError(f"the record does not cover {released_s - period_s:g} s to {end_s:g} s")
    moves = []
    for name, values in lines.items():
        values = _finite_record(values, f"line {name}")
        if values.size != time.size:
            raise MeasureError(f"line {name} has {values.size} samples for {time.size} instants")
        first, last = period_means(time, values, [released_s, end_s], period_s)
        moves.append(abs(last - first))
    return max(moves)


def period_means(time, values, ends, period_s):
    """Mean of values over each clock period that ends at one of ends."""
    return charge_per_period(time, values, numpy.asarray(ends, dtype=float) - period_s, period_s) / period_s


def start_time(time, columns, end_s, period_s, bands):
    """The earliest period end after which the period mean of every column stays within its band of the mean over
    the period that ends at end_s, in seconds from the start of the record.

    columns maps each name to its samples and bands each name to its band in the columns' unit. A column that
    has not settled by the period before end_s fails, because its settled value is not known.
    """
    time = _finite_record(time, "time")
    if not columns or set(columns) != set(bands):
        raise MeasureError("every column needs a band, and at least one column is needed")
    if not (math.isfinite(period_s) and period_s > 0) or end_s < 2 * period_s:
        raise MeasureError(f"no two whole periods of {period_s:g} s end by {end_s:g} s")
    if time[0] > 0 or time[-1] < end_s * (1 - 1e-9):
        raise MeasureError(f"the record does not cover 0 s to {end_s:g} s")
    ends = numpy.arange(1, int(round(end_s / period_s)) + 1) * period_s
    latest = 0.0
    for name, values in columns.items():
        values = _finite_record(values, f"column {name}")
        if values.size != time.size:
            raise MeasureError(f"column {name} has {values.size} samples for {time.size} instants")
        if not (math.isfinite(bands[name]) and bands[name] > 0):
            raise MeasureError(f"the band of {name} is not a positive number")
        means = period_means(time, values, ends, period_s)
        outside = numpy.flatnonzero(numpy.abs(means - means[-1]) > bands[name])
        if outside.size and outside[-1] >= ends.size - 2:
            raise MeasureError(f"{name} is still outside its band one period before {end_s:g} s")
        settled = 0.0 if outside.size == 0 else ends[outside[-1] + 1]
        latest = max(latest, settled)
    # the period ends are whole multiples of the period, so float rounding is removed
    return float(numpy.round(latest, 12))
