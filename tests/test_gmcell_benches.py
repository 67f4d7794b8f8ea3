import math
from pathlib import Path

import numpy
import pytest

from bench_records import script, write
from samsha import measure
from samsha.benchplan import (LONG_START_US, PERIOD_NS, RECORD_START_US, RECORD_US, SETTLE_TONE_HZ, SETTLE_WINDOW_US,
                              SETTLE_WINDOWS, START_US, TONE_HZ, TWOSTART_WINDOW_US)

ROOT = Path(__file__).resolve().parents[1]
STEP = 2.5e-9


THD = script("gmcell_thd")
SETTLE = script("gmcell_settle")
START = script("gmcell_start")


def flat_lines(columns, cell):
    for line, level in (("vbn", 0.39), ("vbp", 0.6), ("vcmfb", 0.39)):
        columns[f"v({cell}.{line})"] = numpy.full(columns["time"].size, level)
    return columns


def thd_record(stop_us=RECORD_START_US + RECORD_US, swing=0.3, held_hd3=1e-3, conductance_hd3=0.0, margins=(0.1, 0.1)):
    time = numpy.arange(0, stop_us * 1e-6 + STEP / 2, STEP)
    phase = 2 * math.pi * TONE_HZ * time
    signal = numpy.sin(phase)
    held = 5e-6 * (signal + held_hd3 * numpy.sin(3 * phase))
    loaded = held + 5e-6 * conductance_hd3 * numpy.sin(3 * phase)
    columns = {
        "time": time,
        "v(hp)": 0.6 + swing * signal,
        "v(hn)": 0.6 - swing * signal,
        "v(vdd_dut)": numpy.full(time.size, 1.2),
        "i(vsensep)": loaded / 2,
        "i(vsensen)": -loaded / 2,
        "i(vheldp)": held / 2,
        "i(vheldn)": -held / 2,
        "i(vdut)": numpy.full(time.size, -50e-6),
    }
    # saturation voltages put each device margins[0] or margins[1] under its drain-source voltage at the peak
    for device, side in (("xmnp", "hp"), ("xmnn", "hn")):
        columns[f"@n.xdut.{device}.nsg13_lv_nmos[vdss]"] = numpy.full(time.size, 0.3 - margins[0])
    for device in ("xmpp", "xmpn"):
        columns[f"@n.xdut.{device}.nsg13_lv_pmos[vdss]"] = numpy.full(time.size, 0.3 - margins[1])
    return flat_lines(columns, "xdut")


def test_thd_figures_of_a_known_record():
    values = THD.figures(thd_record(held_hd3=1e-3, conductance_hd3=-5e-4))
    assert values["gain_db"] == pytest.approx(20 * math.log10(0.6 / 0.1), abs=0.01)
    assert values["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert values["gds_dbc"] == pytest.approx(20 * math.log10(5e-4), abs=0.05)
    assert values["thd_dbc"] == pytest.approx(20 * math.log10(5e-4), abs=0.05)
    assert values["ch1_thd_dbc"] < -80
    assert values["idd_ua"] == pytest.approx(50.0)
    assert values["ch1_max_v"] == pytest.approx(0.9, abs=1e-3)
    assert values["ch1_min_v"] == pytest.approx(0.3, abs=1e-3)
    assert abs(values["drift_mv"]) < 1e-3


def test_gm_is_the_held_current_over_the_differential_input():
    # 5 uA of differential current for 0.1 V of differential input
    assert THD.figures(thd_record())["gm_us"] == pytest.approx(50.0, rel=0.01)


@pytest.mark.parametrize("margins, least", [((0.05, 0.08), 50.0), ((0.08, 0.05), 50.0), ((-0.01, 0.2), -10.0)])
def test_headroom_is_the_least_margin_of_either_device(margins, least):
    assert THD.figures(thd_record(margins=margins))["sat_margin_mv"] == pytest.approx(least, abs=0.5)


def test_thd_record_that_ends_early_fails():
    with pytest.raises(measure.MeasureError):
        THD.figures(thd_record(stop_us=RECORD_START_US + RECORD_US - 0.5))


def test_thd_record_without_a_column_fails(tmp_path):
    record = thd_record()
    del record["i(vheldn)"]
    write(tmp_path / "gmcell_thd.txt", record)
    assert THD.main([str(tmp_path)]) == 1


def test_thd_script_prints_every_figure(tmp_path, capsys):
    write(tmp_path / "gmcell_thd.txt", thd_record())
    assert THD.main([str(tmp_path)]) == 0
    printed = measure.figures(capsys.readouterr().out, ["gain_db", "hd3_dbc", "gds_dbc", "sat_margin_mv"])
    assert printed["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)


def test_missing_record_fails(tmp_path):
    assert THD.main([str(tmp_path)]) == 1
    assert SETTLE.main([str(tmp_path)]) == 1
    assert START.main([str(tmp_path)]) == 1


# settle bench

def settle_record(first_step_db=0.0, windows=SETTLE_WINDOWS, drift_db=0.0):
    stop = START_US + windows * SETTLE_WINDOW_US
    time = numpy.arange(0, stop * 1e-6 + STEP / 2, STEP)
    window = numpy.clip(numpy.floor((time * 1e6 - START_US) / SETTLE_WINDOW_US), 0, None)
    decibels = numpy.where(window < 1, first_step_db, 0.0) + drift_db * window / max(windows - 1, 1)
    current = 5e-7 * 10 ** (decibels / 20) * numpy.sin(2 * math.pi * SETTLE_TONE_HZ * time)
    return flat_lines({"time": time, "i(vheldp)": current / 2, "i(vheldn)": -current / 2}, "xdut")


@pytest.mark.parametrize("step_db, settled_us", [(0.049, 0.0), (0.051, 1.0), (-0.051, 1.0)])
def test_settling_either_side_of_the_band(step_db, settled_us):
    assert SETTLE.figures(settle_record(first_step_db=step_db))["settle_us"] == settled_us


def test_gain_drift_is_read_over_four_windows():
    values = SETTLE.figures(settle_record(drift_db=0.07))
    assert values["gain_drift_db"] == pytest.approx(0.03, abs=2e-3)
    assert values["gm_us"] == pytest.approx(50.0, rel=0.02)


def test_settling_too_late_to_read_the_drift_fails():
    with pytest.raises(measure.MeasureError):
        SETTLE.figures(settle_record(first_step_db=0.2, windows=4))


# start bench

def start_record(steps=None, common=0.6, late_common=0.0, stop_us=LONG_START_US + TWOSTART_WINDOW_US):
    """A cell on a supply that ramps in 0.2 us, whose lines fall from 50 mV off with 0.1 us, or from steps."""
    time = numpy.arange(0, stop_us * 1e-6 + STEP / 2, STEP)
    supply = numpy.clip(time / 0.2e-6, 0, 1) * 1.2
    late = late_common * (time < 0.75e-6)
    columns = {"time": time, "v(vdd_ramp)": supply}
    for name in ("outp", "outn", "out4p", "out4n"):
        columns[f"v({name})"] = numpy.full(time.size, common) + late
    wobble = 2e-3 * numpy.sin(2 * math.pi * time / (PERIOD_NS * 1e-9))
    for line, level in (("vgr", 0.35), ("vbp", 0.6), ("vbn", 0.39), ("vcmfb", 0.39)):
        step = (steps or {}).get(line, 0.05)
        columns[f"v(xramp.{line})"] = level + wobble + step * numpy.exp(-time / 0.1e-6)
    return columns


def test_start_figures_of_a_known_record():
    values = START.figures(start_record(common=0.61))
    # the period that ends at t holds 50 mV (e - 1) exp(-t / 0.1 us) on its mean, under 0.5 mV from 0.6 us
    assert values["s_us"] == pytest.approx(0.6)
    assert values["line_at_s_mv"] == pytest.approx(1e3 * 0.05 * (math.e - 1) * math.exp(-10), abs=1e-4)
    assert values["cm_at_s_mv"] < 1e-6
    assert values["start_cm_mv"] == pytest.approx(10.0)
    assert values["line_move_mv"] < 1e-3


@pytest.mark.parametrize("late, expected", [(2.1e-3, 0.8), (1.9e-3, 0.6)])
def test_start_waits_for_a_common_mode_outside_its_band(late, expected):
    assert START.figures(start_record(late_common=late))["s_us"] == pytest.approx(expected)


@pytest.mark.parametrize("steps", [{"vgr": 0.3, "vbn": 0.01}, {"vgr": 0.01, "vbn": 0.3}])
def test_start_takes_the_latest_line(steps):
    # 0.3 V (e - 1) exp(-t / 0.1 us) falls under 0.5 mV after 0.69 us
    assert START.figures(start_record(steps=steps))["s_us"] == pytest.approx(0.7)


def test_start_record_without_a_line_fails():
    record = start_record()
    del record["v(xramp.vgr)"]
    with pytest.raises(measure.MeasureError):
        START.figures(record)


def test_start_record_that_ends_early_fails():
    with pytest.raises(measure.MeasureError):
        START.figures(start_record(stop_us=LONG_START_US + 0.5))


def test_charge_per_period_of_a_constant_current():
    time = numpy.arange(0, 1e-6, STEP)
    starts = numpy.arange(5) * PERIOD_NS * 1e-9
    charges = measure.charge_per_period(time, numpy.full(time.size, 2e-6), starts, PERIOD_NS * 1e-9)
    assert charges == pytest.approx(numpy.full(5, 2e-6 * PERIOD_NS * 1e-9))


def test_silent_held_current_fails():
    record = thd_record()
    record["i(vheldp)"] = numpy.zeros(record["time"].size)
    record["i(vheldn)"] = numpy.zeros(record["time"].size)
    with pytest.raises(measure.MeasureError):
        THD.figures(record)


# noise bench helpers

NOISE = script("gmcell_noise")


def test_high_pass_corner_of_a_first_order_response():
    frequency = numpy.logspace(2, 7, 201)
    magnitude = 50 * frequency / numpy.hypot(frequency, 1.5e3)
    assert NOISE.high_pass_corner(frequency, magnitude, numpy.interp(1e5, frequency, magnitude)) == \
        pytest.approx(1.5e3, rel=0.01)


def test_static_third_harmonic_of_a_cubic():
    sweep = numpy.linspace(-0.1, 0.1, 201)
    cubic = 1e-3
    current = sweep + cubic / 0.05 ** 2 * sweep ** 3
    # a v^3 with a = cubic / A^2 gives a third harmonic of (a A^2 / 4) / (1 + 3 a A^2 / 4) at amplitude A
    expected = 20 * math.log10((cubic / 4) / (1 + 3 * cubic / 4))
    assert NOISE.static_hd3_db(sweep, current, 0.05) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("amplitude", [0.0, 0.1, 0.2])
def test_static_amplitude_outside_the_sweep_fails(amplitude):
    sweep = numpy.linspace(-0.1, 0.1, 201)
    with pytest.raises(NOISE.BenchError):
        NOISE.static_hd3_db(sweep, sweep, amplitude)


def test_corner_capacitance_follows_the_limits_file():
    assert NOISE.corner_cap("tt") == "typ"
    assert NOISE.corner_cap("ss") == "wcs"
    assert NOISE.corner_cap("ff") == "bcs"
    with pytest.raises(NOISE.BenchError):
        NOISE.corner_cap("slow_hot")


def test_noise_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert NOISE.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_harmonics_are_summed_as_power():
    assert THD.power_ratio_db(numpy.array([1.0, 1e-3, 1e-3j])) == pytest.approx(10 * math.log10(2e-6))
