import math

import numpy
import pytest

from samsha.measure import MeasureError, figures, fit_time_constant, relative_difference, waveform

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
