import cmath
import math

import numpy
import pytest

from samsha import measure
from samsha.measure import (MeasureError, corner, corner_from_points, dtft, figures, fit_time_constant,
                            largest_difference_db, relative_difference, tones, waveform)

LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
n4p8_ron_mid_ohm = 1.275198e+03
n12p24_load_before_v=  5.400001e-01
n4p8_qinj_fc = -1.0464e+00
"""


# figures

def test_figures_read_print_and_meas_lines():
    values = figures(LOG, ["n4p8_ron_mid_ohm", "n12p24_load_before_v", "n4p8_qinj_fc"])
    assert values == {"n4p8_ron_mid_ohm": 1275.198, "n12p24_load_before_v": 0.5400001, "n4p8_qinj_fc": -1.0464}


def test_figures_ignore_case():
    assert figures("N4P8_RON_MID_OHM = 12\n", ["n4p8_ron_mid_ohm"]) == {"n4p8_ron_mid_ohm": 12.0}


@pytest.mark.parametrize("text", [
    "",
    "n4p8_ron_low_ohm = 1.2e+02\n",
    "n4p8_ron_mid_ohm_x = 1.2e+02\n",
    "n4p8_ron_mid_ohm =\n",
])
def test_figures_missing(text):
    with pytest.raises(MeasureError):
        figures(text, ["n4p8_ron_mid_ohm"])


@pytest.mark.parametrize("value", ["1.2.3e+02", "failed", "nan", "inf", "-inf", "1.2e+02,", "0x10"])
def test_figures_garbled(value):
    with pytest.raises(MeasureError):
        figures(f"n4p8_ron_mid_ohm = {value}\n", ["n4p8_ron_mid_ohm"])


def test_figures_printed_twice():
    with pytest.raises(MeasureError):
        figures("n4p8_ron_mid_ohm = 1\nn4p8_ron_mid_ohm = 2\n", ["n4p8_ron_mid_ohm"])


# relative difference

def test_relative_difference_either_order():
    assert relative_difference(100.0, 130.0) == pytest.approx(0.3)
    assert relative_difference(130.0, 100.0) == pytest.approx(0.3)
    assert relative_difference(100.0, 100.0) == 0


def test_relative_difference_around_tolerance():
    assert relative_difference(1000.0, 1149.0) < 0.15
    assert relative_difference(1151.0, 1000.0) > 0.15


@pytest.mark.parametrize("pair", [(0.0, 100.0), (100.0, 0.0), (-100.0, 100.0), (100.0, -1e-9), (math.nan, 100.0), (100.0, math.inf)])
def test_relative_difference_refuses(pair):
    with pytest.raises(MeasureError):
        relative_difference(*pair)


def test_relative_difference_smallest_positive():
    assert relative_difference(1e-300, 1e-300) == 0


# waveform

def test_waveform_columns(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text(" time v(drive) v(out4)\n 0 0.55 0.55\n 1e-09 0.65 0.56\n")
    columns = waveform(path)
    assert list(columns) == ["time", "v(drive)", "v(out4)"]
    assert columns["v(out4)"].tolist() == [0.55, 0.56]


@pytest.mark.parametrize("text", [
    "",
    " time v(drive)\n",
    " time v(drive)\n 0 0.55 0.6\n",
    " time v(drive)\n 0\n",
    " time v(drive)\n 0 0.5.5\n",
    " time v(drive)\n 0 nan\n",
])
def test_waveform_garbled(tmp_path, text):
    path = tmp_path / "step.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        waveform(path)


def test_waveform_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        waveform(tmp_path / "absent.txt")


# time constant

def step(tau=2e-9, low=0.55, high=0.65, start=1e-9, stop=20e-9, points=2001):
    time = numpy.linspace(0, stop, points)
    drive = numpy.where(time < start, low, high)
    response = numpy.where(time < start, low, high - (high - low) * numpy.exp(-(time - start) / tau))
    return time, drive, response


def test_fit_rising_and_falling():
    assert fit_time_constant(*step()) == pytest.approx(2e-9, rel=1e-3)
    assert fit_time_constant(*step(low=0.65, high=0.55)) == pytest.approx(2e-9, rel=1e-3)


def test_fit_two_time_constants_in_either_order():
    fast, slow = step(tau=1e-9), step(tau=3e-9)
    assert fit_time_constant(*fast) < fit_time_constant(*slow)
    assert fit_time_constant(*slow) > fit_time_constant(*fast)


def window_count(time, response, lower=0.1, upper=0.9, low=0.55, high=0.65, start=1e-9):
    fraction = (response - low) / (high - low)
    return int(numpy.count_nonzero((time > start) & (fraction >= lower) & (fraction <= upper)))


def test_fit_least_points():
    time, drive, response = step(points=201)
    count = window_count(time, response)
    assert fit_time_constant(time, drive, response, least_points=count) == pytest.approx(2e-9, rel=1e-2)
    with pytest.raises(MeasureError):
        fit_time_constant(time, drive, response, least_points=count + 1)


def test_fit_least_r2():
    time, drive, response = step()
    ramp = numpy.clip(0.55 + (time - 1e-9) * 0.1 / 4e-9, 0.55, 0.65)
    fraction = (ramp - 0.55) / 0.1
    chosen = (time > 1e-9) & (fraction >= 0.1) & (fraction <= 0.9)
    x, y = time[chosen], numpy.log(1 - fraction[chosen])
    slope, offset = numpy.polyfit(x, y, 1)
    r2 = 1 - numpy.sum((y - slope * x - offset) ** 2) / numpy.sum((y - y.mean()) ** 2)
    assert fit_time_constant(time, drive, ramp, least_r2=r2 - 1e-6) > 0
    with pytest.raises(MeasureError):
        fit_time_constant(time, drive, ramp, least_r2=r2 + 1e-6)
    with pytest.raises(MeasureError):
        fit_time_constant(time, drive, ramp)


def test_fit_window_bounds():
    time, drive, response = step()
    assert fit_time_constant(time, drive, response, lower=0.01, upper=0.99) == pytest.approx(2e-9, rel=1e-3)
    for lower, upper in [(0.0, 0.9), (0.1, 1.0), (0.9, 0.1), (0.5, 0.5)]:
        with pytest.raises(MeasureError):
            fit_time_constant(time, drive, response, lower=lower, upper=upper)


def test_fit_refuses_bad_waveforms():
    time, drive, response = step()
    cases = [
        (time, numpy.full_like(drive, 0.55), response),
        (time, drive, numpy.full_like(response, 0.55)),
        (time, drive, 0.55 - (response - 0.55)),
        (time[::-1], drive, response),
        (time, drive, response[:-1]),
        ([], [], []),
        (time, drive, numpy.where(time > 5e-9, numpy.nan, response)),
    ]
    for case in cases:
        with pytest.raises(MeasureError):
            fit_time_constant(*case)


# tones

def record(size, level, components):
    steps = numpy.arange(size)
    values = numpy.full(size, level, dtype=float)
    for index, amplitude, phase in components:
        values += amplitude * numpy.cos(2 * math.pi * index * steps / size + phase)
    return values


def test_tones_give_back_level_amplitude_and_phase():
    components = [(1, 0.3, 0.2), (7, 1.5, -2.9), (19, 0.02, math.pi / 2), (99, 0.8, 3.0)]
    found = tones(record(200, 0.45, components), [0] + [index for index, _, _ in components])
    expected = [0.45] + [amplitude * numpy.exp(1j * phase) for _, amplitude, phase in components]
    assert numpy.max(numpy.abs(found - expected)) < 1e-12


def test_tones_empty_bin_is_zero():
    found = tones(record(64, 0.0, [(5, 1.0, 0.0)]), [4, 6])
    assert numpy.max(numpy.abs(found)) < 1e-12


@pytest.mark.parametrize("size, last", [(16, 7), (15, 7)])
def test_tones_highest_bin(size, last):
    found = tones(record(size, 0.0, [(last, 0.7, 1.1)]), [last])
    assert abs(found[0] - 0.7 * numpy.exp(1.1j)) < 1e-12
    with pytest.raises(MeasureError):
        tones(record(size, 0.0, []), [last + 1])


def test_tones_half_the_record_length():
    with pytest.raises(MeasureError):
        tones(numpy.ones(16), [8])


@pytest.mark.parametrize("index", [
    -1,
    2.5,
    3 + 1e-9,
    math.nan,
    math.inf,
])
def test_tones_refuse_bin(index):
    with pytest.raises(MeasureError):
        tones(numpy.ones(16), [index])


def test_tones_whole_float_bin():
    assert abs(tones(record(16, 0.0, [(3, 1.0, 0.0)]), [3.0])[0] - 1) < 1e-12


@pytest.mark.parametrize("values", [
    [],
    numpy.ones((4, 16)),
    numpy.float64(1.0),
    numpy.where(numpy.arange(16) == 5, math.nan, 1.0),
    numpy.where(numpy.arange(16) == 15, math.inf, 1.0),
    numpy.where(numpy.arange(16) == 0, -math.inf, 1.0),
    pytest.param(["0.1", "x"] * 8),
])
def test_tones_refuse_record(values):
    with pytest.raises(MeasureError):
        tones(values, [0])


# dtft

def test_dtft_against_hand_sum():
    sequence = [1.0, -2.0, 0.5, 3.0]
    rate = 10e6
    for frequency in (0.0, 0.7e6, 2.5e6, 5e6):
        turn = cmath.exp(-2j * math.pi * frequency / rate)
        expected = 1.0 - 2.0 * turn + 0.5 * turn**2 + 3.0 * turn**3
        assert abs(dtft(sequence, [frequency], rate)[0] - expected) < 1e-12
    assert dtft(sequence, 0.0, rate).tolist() == [2.5]


@pytest.mark.parametrize("ratio", [0.9, -0.8])
def test_dtft_of_geometric_sequence(ratio):
    rate = 10e6
    frequencies = numpy.array([0.0, 10e3, 167.84e3, 1e6, 4.99e6, 5e6])
    sequence = ratio ** numpy.arange(2000)
    expected = 1 / (1 - ratio * numpy.exp(-2j * math.pi * frequencies / rate))
    assert numpy.max(numpy.abs(dtft(sequence, frequencies, rate) / expected - 1)) < 1e-9


@pytest.mark.parametrize("sequence", [[], [[1.0, 2.0]], [1.0, math.nan], [math.inf, 1.0]])
def test_dtft_refuses_sequence(sequence):
    with pytest.raises(MeasureError):
        dtft(sequence, [1e3], 10e6)


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_dtft_refuses_zero_rate():
    with pytest.raises(MeasureError):
        dtft([1.0, 2.0, 3.0], [1e3], 0.0)


def test_dtft_refuses_nan_frequency():
    with pytest.raises(MeasureError):
        dtft([1.0, 2.0, 3.0], [math.nan], 10e6)


# corner

def first_order_magnitude(corner_hz):
    return lambda frequency: abs(1 / (1 + 1j * frequency / corner_hz))


def test_corner_of_first_order_response():
    for corner_hz in (167.84e3, 1.0e3, 3.3e6):
        found = corner(first_order_magnitude(corner_hz), 0.0, 1.0, 10e6)
        assert found == pytest.approx(corner_hz, rel=1e-6)


def test_corner_complex_callable():
    found = corner(lambda frequency: 2.0 / (1 + 1j * frequency / 50e3), 0.0, 1.0, 5e6)
    assert found == pytest.approx(50e3, rel=1e-6)


def test_corner_interval_ends():
    magnitude = first_order_magnitude(167.84e3)
    assert corner(magnitude, 0.0, 1.0, 167.84e3 * (1 + 1e-9)) == pytest.approx(167.84e3, rel=1e-8)
    assert corner(magnitude, 0.0, 167.84e3 * (1 - 1e-9), 10e6) == pytest.approx(167.84e3, rel=1e-8)
    with pytest.raises(MeasureError):
        corner(magnitude, 0.0, 1.0, 167.84e3 * (1 - 1e-9))
    with pytest.raises(MeasureError):
        corner(magnitude, 0.0, 167.84e3 * (1 + 1e-9), 10e6)


@pytest.mark.parametrize("low, high", [(1.0, 100e3), (300e3, 10e6), (10e6, 1.0), (1e3, 1e3)])
def test_corner_refuses_one_sided_interval(low, high):
    with pytest.raises(MeasureError):
        corner(first_order_magnitude(167.84e3), 0.0, low, high)


def test_corner_refuses_rising_response():
    with pytest.raises(MeasureError):
        corner(lambda frequency: 1 / first_order_magnitude(1e3)(frequency), 0.0, 1.0, 1e6)


def level_line(corner_hz):
    """Falls through exactly the level that corner computes, at corner_hz, with 1 at the reference of 0 Hz."""
    return lambda frequency: 1.0 if frequency == 0 else (2 - frequency / corner_hz) / math.sqrt(2)


def test_corner_crossing_exactly_at_low_end():
    assert level_line(1e5)(1e5) == 1 / math.sqrt(2)
    assert corner(level_line(1e5), 0.0, 1e5, 1.5e5) == pytest.approx(1e5, rel=1e-12)


def test_corner_crossing_exactly_at_high_end():
    assert corner(level_line(1e5), 0.0, 0.5e5, 1e5) == pytest.approx(1e5, rel=1e-12)


def test_corner_takes_the_fixed_step_count():
    magnitude = first_order_magnitude(167.84e3)
    for steps in (0, 1, 7, 60, 200):
        calls = []

        def counted(frequency):
            calls.append(frequency)
            return magnitude(frequency)

        found = corner(counted, 0.0, 0.0, 1e6, steps=steps)
        assert len(calls) == steps + 3
        assert abs(found - 167.84e3) <= 1e6 / 2 ** (steps + 1) + 4 * math.ulp(167.84e3)
    assert corner(magnitude, 0.0, 0.0, 1e6, steps=0) == 0.5e6
    assert corner(magnitude, 0.0, 0.0, 1e6, steps=1) == 0.25e6


@pytest.mark.parametrize("magnitude", [
    lambda frequency: math.nan if frequency == 0 else 1 / (1 + frequency / 1e3),
    lambda frequency: math.nan if frequency == 1e6 else 1 / (1 + frequency / 1e3),
    lambda frequency: 0.0,
    lambda frequency: math.nan if frequency == 1.0 else 1 / (1 + frequency / 1e3),
    lambda frequency: math.nan if 400 < frequency < 900 else 1 / (1 + frequency / 1e3),
], ids=["nan_reference", "nan_high", "zero", "nan_low", "nan_inside"])
def test_corner_refuses_garbled_magnitude(magnitude):
    with pytest.raises(MeasureError):
        corner(magnitude, 0.0, 1.0, 1e6)


# corner from points

def from_decibels(decibels):
    return 10 ** (numpy.asarray(decibels, dtype=float) / 20)


LEVEL_DB = 20 * math.log10(math.sqrt(2))
STEPS_HZ = [1e3, 2e3, 3e3, 4e3, 5e3, 6e3]


def test_corner_from_points_between_two_points():
    found = corner_from_points(STEPS_HZ, from_decibels([0, -1, -2, -4, -6, -8]), 1.0)
    assert found == pytest.approx(3e3 + (LEVEL_DB - 2) / 2 * 1e3, rel=1e-12)


def test_corner_from_points_scales_with_reference():
    found = corner_from_points(STEPS_HZ, 0.25 * from_decibels([0, -1, -2, -4, -6, -8]), 0.25)
    assert found == pytest.approx(3e3 + (LEVEL_DB - 2) / 2 * 1e3, rel=1e-12)


def test_corner_from_points_complex_magnitudes():
    phases = numpy.exp(1j * numpy.linspace(0, -2, 6))
    found = corner_from_points(STEPS_HZ, phases * from_decibels([0, -1, -2, -4, -6, -8]), 1.0)
    assert found == pytest.approx(3e3 + (LEVEL_DB - 2) / 2 * 1e3, rel=1e-12)


@pytest.mark.parametrize("decibels, crossing", [
    ([0, -1, -4, -1, -6, -0.5], 2e3 + (LEVEL_DB - 1) / 3 * 1e3),
    ([0, -1, -4, -0.5, -9, -12], 2e3 + (LEVEL_DB - 1) / 3 * 1e3),
    ([0, -3.5, -2, -9, -1, -12], 1e3 + LEVEL_DB / 3.5 * 1e3),
    ([0, -9, -2, -3.5, -1, -12], 1e3 + LEVEL_DB / 9 * 1e3),
])
def test_corner_from_points_first_crossing(decibels, crossing):
    assert corner_from_points(STEPS_HZ, from_decibels(decibels), 1.0) == pytest.approx(crossing, rel=1e-12)


def test_corner_from_points_first_point_at_the_level():
    level = 1 / math.sqrt(2)
    assert corner_from_points(STEPS_HZ, [level * (1 + 1e-9), 0.1, 0.1, 0.1, 0.1, 0.1], 1.0) < 1.01e3
    with pytest.raises(MeasureError):
        corner_from_points(STEPS_HZ, [level * (1 - 1e-9), 0.1, 0.1, 0.1, 0.1, 0.1], 1.0)


def test_corner_from_points_last_point_at_the_level():
    level = 1 / math.sqrt(2)
    assert corner_from_points(STEPS_HZ, [1, 1, 1, 1, 1, level * (1 - 1e-9)], 1.0) == pytest.approx(6e3, rel=1e-6)
    with pytest.raises(MeasureError):
        corner_from_points(STEPS_HZ, [1, 1, 1, 1, 1, level * (1 + 1e-9)], 1.0)


def test_corner_from_points_on_a_point():
    magnitudes = [1, 1, 1 / math.sqrt(2), 0.5, 0.4, 0.3]
    assert corner_from_points(STEPS_HZ, magnitudes, 1.0) == pytest.approx(3e3, rel=1e-9)


@pytest.mark.parametrize("frequencies, magnitudes, reference", [
    (STEPS_HZ, [0.5, 0.4, 0.3, 0.2, 0.1, 0.05], 1.0),
    (STEPS_HZ, [1, 0.9, 0.8, 0.75, 0.72, 0.71], 1.0),
    ([1e3], [0.5], 1.0),
    (STEPS_HZ[::-1], [1, 1, 0.5, 0.4, 0.3, 0.2], 1.0),
    ([1e3, 2e3, 2e3, 4e3, 5e3, 6e3], [1, 1, 0.5, 0.4, 0.3, 0.2], 1.0),
    (STEPS_HZ, [1, 1, 0.5, 0.4, 0.3], 1.0),
    (STEPS_HZ[:-1], [1, 1, 0.5, 0.4, 0.3, 0.2], 1.0),
    (STEPS_HZ, [1, 1, 0.5, 0.0, 0.3, 0.2], 1.0),
    (STEPS_HZ, [1, 1, 0.5, 0.4, 0.3, 0.2], 0.0),
    (STEPS_HZ, [1, 1, 0.5, 0.4, 0.3, 0.2], -1.0),
    (STEPS_HZ, [1, 1, 0.5, 0.4, 0.3, 0.2], math.nan),
    (STEPS_HZ, [1, 1, 0.5, 0.4, 0.3, 0.2], math.inf),
    (STEPS_HZ, [1, 1, 0.5, math.nan, 0.3, 0.2], 1.0),
    ([1e3, 2e3, math.inf, 4e3, 5e3, 6e3], [1, 1, 0.5, 0.4, 0.3, 0.2], 1.0),
    ([], [], 1.0),
    (numpy.array([STEPS_HZ]), numpy.array([[1, 1, 0.5, 0.4, 0.3, 0.2]]), 1.0),
    pytest.param(STEPS_HZ, [1, 1, -0.5, 0.4, 0.3, 0.2], 1.0),
])
def test_corner_from_points_refuses(frequencies, magnitudes, reference):
    with pytest.raises(MeasureError):
        corner_from_points(frequencies, magnitudes, reference)


# largest difference

def test_largest_difference_either_position():
    assert largest_difference_db([2.0, 1.0, 1.0], [1.0, 1.0, 1.5]) == pytest.approx((20 * math.log10(2), 0))
    assert largest_difference_db([1.0, 1.0, 2.0], [1.5, 1.0, 1.0]) == pytest.approx((20 * math.log10(2), 2))


def test_largest_difference_either_order():
    first, second = [1.0, 4.0, 1.0, 0.9], [1.0, 1.0, 1.0, 1.0]
    assert largest_difference_db(first, second) == pytest.approx((20 * math.log10(4), 1))
    assert largest_difference_db(second, first) == pytest.approx((20 * math.log10(4), 1))
    assert largest_difference_db([1.0, 0.25, 1.0], [1.0, 1.0, 1.1]) == pytest.approx((20 * math.log10(4), 1))


def test_largest_difference_complex_and_equal():
    first = numpy.array([1j, -2.0, 3 + 4j])
    assert largest_difference_db(first, numpy.abs(first)) == (0.0, 0)
    assert largest_difference_db([1e-300], [1e-300]) == (0.0, 0)


@pytest.mark.parametrize("first, second", [
    ([1.0, 0.0, 1.0], [1.0, 1.0, 1.0]),
    ([1.0, 1.0, 1.0], [1.0, 1.0, 0.0]),
    ([1.0, 1.0], [1.0, 1.0, 1.0]),
    ([1.0, 1.0, 1.0], [1.0, 1.0]),
    ([1.0, math.nan], [1.0, 1.0]),
    ([1.0, 1.0], [math.nan, 1.0]),
    ([1.0, math.inf], [1.0, 1.0]),
    ([], []),
])
def test_largest_difference_refuses(first, second):
    with pytest.raises(MeasureError):
        largest_difference_db(first, second)


# start time

def settling_columns(size=4001, period=1e-7, end=2e-6):
    time = numpy.linspace(0, end, size)
    return time, {"a": 0.4 + 0.05 * numpy.exp(-time / 1e-7), "b": numpy.full(size, 0.6)}


def test_start_time_of_a_settling_line():
    time, columns = settling_columns()
    reading = measure.start_time(time, columns, 2e-6, 1e-7, {"a": 0.5e-3, "b": 0.5e-3})
    # the period that ends at t holds 50 mV (e - 1) exp(-t / 0.1 us) on its mean, under 0.5 mV from 0.6 us
    assert reading == pytest.approx(0.6e-6)


@pytest.mark.parametrize("bands", [{"a": 0.5e-3}, {"a": 0.5e-3, "b": 0.5e-3, "c": 1.0}, {"a": 0.5e-3, "b": -1.0},
                                   {"a": 0.5e-3, "b": float("nan")}])
def test_start_time_needs_one_positive_band_a_column(bands):
    time, columns = settling_columns()
    with pytest.raises(measure.MeasureError):
        measure.start_time(time, columns, 2e-6, 1e-7, bands)


def test_start_time_of_a_garbled_column_fails():
    time, columns = settling_columns()
    columns["b"][200] = numpy.nan
    with pytest.raises(measure.MeasureError):
        measure.start_time(time, columns, 2e-6, 1e-7, {"a": 0.5e-3, "b": 0.5e-3})
    columns["b"] = columns["a"][:-1]
    with pytest.raises(measure.MeasureError):
        measure.start_time(time, columns, 2e-6, 1e-7, {"a": 0.5e-3, "b": 0.5e-3})


@pytest.mark.parametrize("end_s, period_s", [(3e-6, 1e-7), (2e-6, 0.0), (1.5e-7, 1e-7)])
def test_start_time_outside_the_record_fails(end_s, period_s):
    time, columns = settling_columns()
    with pytest.raises(measure.MeasureError):
        measure.start_time(time, columns, end_s, period_s, {"a": 0.5e-3, "b": 0.5e-3})
