import math
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy
import pytest

from bench_records import script, write
from samsha import measure, post
from samsha.benchplan import (GM_RECORD_US, LOAD_RECORD_US, LOAD_TONE_HZ, LONG_START_US, PERIOD_NS, SETTLE_TONE_HZ,
                              START_US, TWOSTART_WINDOW_US)

ROOT = Path(__file__).resolve().parents[1]
STEP = 2.5e-9


LOAD = script("gmcell_load")
GM = script("gmcell_gm")
TWOSTART = script("gmcell_twostart")


def row_limit(config, row):
    with (ROOT / "signoff" / config).open("rb") as handle:
        rows = {entry["name"]: entry for entry in tomllib.load(handle)["spec"]}
    return rows[row]


def ramp(time, move, released=START_US * 1e-6):
    """A line that holds until released and then moves by `move` volts in a straight line, reached one clock
    period before the record ends."""
    arrival = time[-1] - PERIOD_NS * 1e-9
    fraction = numpy.clip((time - released) / (arrival - released), 0, 1)
    return move * fraction


def lines(columns, cell, moves, ripple=2e-3):
    """Bias lines with a clock ripple that averages out over each period, moved by moves (vbn, vbp, vcmfb)."""
    time = columns["time"]
    wobble = ripple * numpy.sin(2 * math.pi * time / (PERIOD_NS * 1e-9))
    for line, level, move in zip(("vbn", "vbp", "vcmfb"), (0.39, 0.6, 0.39), moves):
        columns[f"v({cell}.{line})"] = level + wobble + ramp(time, move)
    return columns


# line movement

@pytest.mark.parametrize("moves, expected", [
    ((0.6e-3, 0.4e-3, 0.0), 0.6),
    ((0.4e-3, -0.6e-3, 0.0), 0.6),
    ((0.0, 0.1e-3, 0.4e-3), 0.4),
])
def test_line_movement_takes_the_largest_line(moves, expected):
    time = numpy.arange(0, 4e-6 + STEP / 2, STEP)
    record = lines({"time": time}, "xdut", moves)
    assert post.line_move_mv(record, "xdut", 4.0) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("move, fails", [(0.6e-3, True), (0.4e-3, False)])
def test_line_movement_either_side_of_its_row(move, fails):
    time = numpy.arange(0, 4e-6 + STEP / 2, STEP)
    reading = post.line_move_mv(lines({"time": time}, "xdut", (0.0, move, 0.0)), "xdut", 4.0)
    limit = row_limit("gmcell.toml", "line_move")["max"]
    assert (reading > limit) == fails


LINE_DECK = """line movement read by ngspice's own averages
vslow slow 0 pwl(0 0 {start}u 0 {arrival}u {move})
vline line slow sin(0.4 2m 10meg)
.control
tran 0.1n {stop}u 0 1n
meas tran first avg v(line) from={first}u to={start}u
meas tran last avg v(line) from={last}u to={stop}u
set wr_singlescale
set wr_vecnames
wrdata line.txt v(line)
.endc
.end
"""


def test_line_movement_agrees_with_ngspice_averages(tmp_path):
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")
    period_us, stop = PERIOD_NS * 1e-3, 4.0
    deck = LINE_DECK.format(start=START_US, arrival=stop - 2 * period_us, move=0.6e-3, stop=stop,
                            first=START_US - period_us, last=stop - period_us)
    (tmp_path / "line.sp").write_text(deck)
    done = subprocess.run([program, "-b", "line.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    averages = measure.figures(done.stdout, ["first", "last"])
    record = measure.waveform(tmp_path / "line.txt")
    reading = 1e3 * measure.line_movement(record["time"], {"line": record["v(line)"]}, START_US * 1e-6, stop * 1e-6,
                                          PERIOD_NS * 1e-9)
    assert reading == pytest.approx(1e3 * abs(averages["last"] - averages["first"]), abs=0.01)
    assert reading == pytest.approx(0.6, abs=0.02)


def test_line_movement_without_a_line_fails():
    time = numpy.arange(0, 4e-6 + STEP / 2, STEP)
    record = lines({"time": time}, "xdut", (0.0, 0.0, 0.0))
    del record["v(xdut.vcmfb)"]
    with pytest.raises(measure.MeasureError):
        post.line_move_mv(record, "xdut", 4.0)


@pytest.mark.parametrize("end_s", [1.05e-6, 5e-6])
def test_line_movement_outside_the_record_fails(end_s):
    time = numpy.arange(0, 4e-6 + STEP / 2, STEP)
    with pytest.raises(measure.MeasureError):
        measure.line_movement(time, {"vbn": numpy.zeros(time.size)}, 1e-6, end_s, 1e-7)


def test_a_kick_that_recovers_within_the_period_after_start_does_not_count():
    time = numpy.arange(0, 4e-6 + STEP / 2, STEP)
    record = lines({"time": time}, "xdut", (0.0, 0.0, 0.0))
    kick = (time > START_US * 1e-6) & (time < START_US * 1e-6 + 50e-9)
    record["v(xdut.vbn)"] = record["v(xdut.vbn)"] - 1.2e-3 * kick
    assert post.line_move_mv(record, "xdut", 4.0) < 1e-3


def test_line_movement_of_a_garbled_line_fails():
    time = numpy.arange(0, 4e-6 + STEP / 2, STEP)
    values = numpy.zeros(time.size)
    values[100] = numpy.nan
    with pytest.raises(measure.MeasureError):
        measure.line_movement(time, {"vbn": values}, 1e-6, 4e-6, 1e-7)
    with pytest.raises(measure.MeasureError):
        measure.line_movement(time, {"vbn": values[:-1]}, 1e-6, 4e-6, 1e-7)


# short real-load bench

def load_record(stop_us=START_US + LOAD_RECORD_US, swing=0.3, common=0.6, margins=(0.1, 0.1), moves=(0, 0, 0)):
    time = numpy.arange(0, stop_us * 1e-6 + STEP / 2, STEP)
    signal = numpy.sin(2 * math.pi * LOAD_TONE_HZ * time)
    columns = {
        "time": time,
        "v(outp)": common + swing * signal,
        "v(outn)": common - swing * signal,
        "v(vdd_dut)": numpy.full(time.size, 1.2),
        "i(vdut)": numpy.full(time.size, -50e-6),
    }
    for device in ("xmnp", "xmnn"):
        columns[f"@n.xdut.{device}.nsg13_lv_nmos[vdss]"] = numpy.full(time.size, common - swing - margins[0])
    for device in ("xmpp", "xmpn"):
        columns[f"@n.xdut.{device}.nsg13_lv_pmos[vdss]"] = numpy.full(time.size, 1.2 - common - swing - margins[1])
    return lines(columns, "xdut", moves)


def test_load_figures_of_a_known_record():
    values = LOAD.figures(load_record(common=0.61))
    assert values["cm_mv"] == pytest.approx(10.0, abs=0.01)
    assert values["idd_ua"] == pytest.approx(50.0)
    assert values["line_move_mv"] < 1e-3


@pytest.mark.parametrize("common, expected", [(0.579, 21.0), (0.621, 21.0), (0.619, 19.0)])
def test_common_mode_is_read_from_either_side(common, expected):
    reading = LOAD.figures(load_record(common=common))["cm_mv"]
    assert reading == pytest.approx(expected, abs=0.01)
    assert (reading > row_limit("gmcell.toml", "cm")["max"]) == (expected > 20)


def test_common_mode_is_read_over_the_last_periods_only():
    record = load_record()
    early = record["time"] < (START_US + LOAD_RECORD_US / 2 - 0.05) * 1e-6
    record["v(outp)"] = record["v(outp)"] + 0.05 * early
    record["v(outn)"] = record["v(outn)"] + 0.05 * early
    assert LOAD.figures(record)["cm_mv"] < 1e-3


@pytest.mark.parametrize("margins, least", [((0.05, 0.08), 50.0), ((0.08, 0.05), 50.0), ((-0.001, 0.2), -1.0)])
def test_load_headroom_is_the_least_margin(margins, least):
    assert LOAD.figures(load_record(margins=margins))["sat_margin_mv"] == pytest.approx(least, abs=0.5)


def test_load_record_that_ends_early_fails():
    with pytest.raises(measure.MeasureError):
        LOAD.figures(load_record(stop_us=START_US + LOAD_RECORD_US - 0.2))


@pytest.mark.parametrize("column", ["v(outn)", "v(xdut.vbp)", "@n.xdut.xmpn.nsg13_lv_pmos[vdss]"])
def test_load_record_without_a_column_fails(tmp_path, column):
    record = load_record()
    del record[column]
    write(tmp_path / "gmcell_load.txt", record)
    assert LOAD.main([str(tmp_path)]) == 1


def test_garbled_load_record_fails(tmp_path):
    write(tmp_path / "gmcell_load.txt", load_record())
    text = (tmp_path / "gmcell_load.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "gmcell_load.txt").write_text("\n".join(text) + "\n")
    assert LOAD.main([str(tmp_path)]) == 1


def test_load_script_prints_every_row_figure(tmp_path, capsys):
    write(tmp_path / "gmcell_load.txt", load_record(moves=(0.2e-3, 0, 0.3e-3)))
    assert LOAD.main([str(tmp_path)]) == 0
    names = ["cm_mv", "sat_margin_mv", "idd_ua", "line_move_mv", "vcmfb_move_mv"]
    printed = measure.figures(capsys.readouterr().out, names)
    assert printed["line_move_mv"] == pytest.approx(0.2, abs=0.01)
    assert printed["vcmfb_move_mv"] == pytest.approx(0.3, abs=0.01)


# held transconductance bench

def gm_record(gm_us=50.0, stop_us=START_US + GM_RECORD_US, offset_na=0.0):
    time = numpy.arange(0, stop_us * 1e-6 + STEP / 2, STEP)
    current = gm_us * 1e-6 * 0.01 * numpy.sin(2 * math.pi * SETTLE_TONE_HZ * time) + offset_na * 1e-9
    return lines({"time": time, "i(vheldp)": current / 2, "i(vheldn)": -current / 2}, "xdut", (0, 0, 5e-3))


def test_gm_is_the_held_current_over_the_differential_input():
    values = GM.figures(gm_record(gm_us=50.0, offset_na=20.0))
    # 10 mV of differential input peak
    assert values["gm_us"] == pytest.approx(50.0, rel=0.01)
    assert values["offset_na"] == pytest.approx(20.0, rel=0.01)


@pytest.mark.parametrize("tone_hz", [1e5, 1e6, 3e6])
def test_current_amplitude_undoes_the_charge_window(tone_hz):
    time = numpy.linspace(0, 1e-5, 200001)
    current = 2e-6 * numpy.cos(2 * math.pi * tone_hz * time + 0.3)
    starts = numpy.arange(0, 1e-5, PERIOD_NS * 1e-9)
    charges = measure.charge_per_period(time, current, starts, PERIOD_NS * 1e-9)
    _, _, tones = measure.fit_tone(charges, int(round(tone_hz * 1e-5)), 1)
    assert measure.current_amplitude(tones[0], tone_hz, PERIOD_NS * 1e-9) == pytest.approx(2e-6, rel=1e-4)


@pytest.mark.parametrize("tone_hz", [0.0, 1e7, float("nan")])
def test_current_amplitude_of_a_tone_at_or_past_the_clock_fails(tone_hz):
    with pytest.raises(measure.MeasureError):
        measure.current_amplitude(1e-13, tone_hz, PERIOD_NS * 1e-9)


def test_held_bench_leaves_vcmfb_out_of_the_line_row():
    values = GM.figures(gm_record())
    assert values["line_move_mv"] < 1e-3
    assert values["vcmfb_move_mv"] == pytest.approx(5.0, abs=0.05)


@pytest.mark.parametrize("gm_us, fails", [(44.9, True), (45.1, False)])
def test_gm_either_side_of_its_row(gm_us, fails):
    reading = GM.figures(gm_record(gm_us=gm_us))["gm_us"]
    assert (reading < row_limit("gmcell.toml", "gm")["min"]) == fails


def test_gm_record_without_a_column_fails(tmp_path):
    record = gm_record()
    del record["i(vheldn)"]
    write(tmp_path / "gmcell_gm.txt", record)
    assert GM.main([str(tmp_path)]) == 1


def test_gm_record_that_ends_early_fails():
    with pytest.raises(measure.MeasureError):
        GM.figures(gm_record(stop_us=START_US + GM_RECORD_US - 0.3))


# two-start bench

START_LEVELS = (("vgr", 0.35), ("vbp", 0.6), ("vbn", 0.39), ("vcmfb", 0.39))


def start_lines(columns, cell, steps=None, tau_us=0.1, errors=None):
    """The reference and bias lines of cell: each approaches its level from steps[line] volts away with tau_us,
    under a clock ripple that averages out over each period, and stands errors[line] volts off its level."""
    time = columns["time"]
    wobble = 2e-3 * numpy.sin(2 * math.pi * time / (PERIOD_NS * 1e-9))
    for line, level in START_LEVELS:
        step = (steps or {}).get(line, 0.05)
        columns[f"v({cell}.{line})"] = (level + (errors or {}).get(line, 0.0) + wobble
                                        + step * numpy.exp(-time / (tau_us * 1e-6)))
    return columns


def twostart_record(gain_ratio=1.0, gate_errors=(0.0, 0.0, 0.0, 0.0), common_error=0.0, offset_error=0.0,
                    stop_us=LONG_START_US + TWOSTART_WINDOW_US, steps=None, line_errors=None, tau_us=0.1):
    time = numpy.arange(0, stop_us * 1e-6 + STEP / 2, STEP)
    signal = 0.03 * numpy.sin(2 * math.pi * SETTLE_TONE_HZ * time)
    short = signal * gain_ratio
    columns = {
        "time": time,
        "v(outp)": 0.6 + common_error + offset_error / 2 + short / 2,
        "v(outn)": 0.6 + common_error - offset_error / 2 - short / 2,
        "v(longp)": 0.6 + signal / 2,
        "v(longn)": 0.6 - signal / 2,
    }
    for name in ("out4p", "out4n", "out4longp", "out4longn"):
        columns[f"v({name})"] = numpy.full(time.size, 0.6)
    for gate, level, error in zip(("gnp", "gpp", "gnn", "gpn"), (0.39, 0.6, 0.39, 0.6), gate_errors):
        columns[f"v(xdut.{gate})"] = level + error + 0.005 * numpy.sin(2 * math.pi * SETTLE_TONE_HZ * time)
        columns[f"v(xlong.{gate})"] = level + 0.005 * numpy.sin(2 * math.pi * SETTLE_TONE_HZ * time)
    start_lines(columns, "xlong", steps, tau_us)
    return start_lines(columns, "xdut", steps, tau_us, errors=line_errors)


def test_two_starts_that_agree_read_nothing():
    values = TWOSTART.figures(twostart_record())
    # the lines of both cells still hold 4 uV of their start as the short one falls
    assert all(abs(value) < 0.01 for name, value in values.items() if name != "s_us")
    # 50 mV falling with 0.1 us: the period that ends at t holds 50 mV (e - 1) exp(-t / 0.1 us) on its mean
    assert values["s_us"] == pytest.approx(0.6)


@pytest.mark.parametrize("step, expected, fails", [(62.9e-3, 1.1, True), (51.5e-3, 1.0, False)])
def test_start_either_side_of_its_row(step, expected, fails):
    # falling with 0.2 us, the period that ends at 1.0 us holds 0.8743 % of the step on its mean, 0.55 and 0.45 mV
    reading = TWOSTART.figures(twostart_record(steps={"vbn": step}, tau_us=0.2))["s_us"]
    assert reading == pytest.approx(expected)
    assert (reading > row_limit("gmcell_char.toml", "s_cold")["max"]) == fails


@pytest.mark.parametrize("steps", [{"vgr": 62.9e-3, "vcmfb": 5e-3}, {"vgr": 5e-3, "vcmfb": 62.9e-3}])
def test_start_takes_the_latest_line(steps):
    assert TWOSTART.figures(twostart_record(steps=steps, tau_us=0.2))["s_us"] == pytest.approx(1.1)


def test_start_waits_for_the_common_mode():
    record = twostart_record()
    # the output common mode of the long start settles 2.5 mV a period late
    late = (record["time"] < 1.45e-6).astype(float) * 2.5e-3
    record["v(out4longp)"] = record["v(out4longp)"] + late
    record["v(out4longn)"] = record["v(out4longn)"] + late
    assert TWOSTART.figures(record)["s_us"] == pytest.approx(1.5)


@pytest.mark.parametrize("errors, expected", [({"vbn": 0.6e-3}, 0.6), ({"vgr": -0.4e-3, "vbp": 0.3e-3}, 0.4)])
def test_line_difference_at_the_fall_of_start_takes_the_largest_line(errors, expected):
    reading = TWOSTART.figures(twostart_record(line_errors=errors))["line_diff_mv"]
    assert reading == pytest.approx(expected, abs=0.01)


def test_a_line_still_moving_as_the_long_start_falls_fails():
    record = twostart_record()
    record["v(xlong.vbp)"] = record["v(xlong.vbp)"] + 1e-3 * (record["time"] > (LONG_START_US - 0.15) * 1e-6)
    with pytest.raises(measure.MeasureError):
        TWOSTART.figures(record)


@pytest.mark.parametrize("decibels", [0.06, -0.06, 0.04])
def test_gain_difference_is_read_either_way(decibels):
    values = TWOSTART.figures(twostart_record(gain_ratio=10 ** (decibels / 20)))
    assert values["gain_diff_db"] == pytest.approx(abs(decibels), abs=1e-4)


@pytest.mark.parametrize("errors, expected", [
    ((1.1e-3, 0.0, -0.5e-3, 0.0), 1.1),
    ((0.5e-3, 0.0, -1.1e-3, 0.0), 1.1),
    ((0.0, 0.9e-3, 0.0, 0.2e-3), 0.9),
])
def test_gate_difference_takes_the_largest_gate(errors, expected):
    assert TWOSTART.figures(twostart_record(gate_errors=errors))["gate_diff_mv"] == pytest.approx(expected, abs=1e-3)


def test_common_mode_and_offset_differences():
    values = TWOSTART.figures(twostart_record(common_error=-4e-3, offset_error=1.2e-3))
    assert values["cm_diff_mv"] == pytest.approx(4.0, abs=1e-3)
    assert values["offset_diff_mv"] == pytest.approx(1.2, abs=1e-3)


def test_twostart_record_that_ends_early_fails():
    with pytest.raises(measure.MeasureError):
        TWOSTART.figures(twostart_record(stop_us=LONG_START_US + 1.0))


@pytest.mark.parametrize("column", ["v(xlong.gpn)", "v(xlong.vgr)", "v(out4longn)"])
def test_twostart_record_without_a_column_fails(tmp_path, column):
    record = twostart_record()
    del record[column]
    write(tmp_path / "gmcell_twostart.txt", record)
    assert TWOSTART.main([str(tmp_path)]) == 1


# the noise bench's quiescent run

NOISE = script("gmcell_noise")


@pytest.mark.parametrize("values, expected", [
    ({"vbn": (0.3910, 0.3916), "vbp": (0.5940, 0.5944)}, 0.6),
    ({"vbn": (0.3910, 0.3914), "vbp": (0.5940, 0.5934)}, 0.6),
    ({"vbn": (0.3910, 0.3906), "vbp": (0.5940, 0.5940)}, 0.4),
])
def test_noise_bench_line_move_takes_the_larger_line(values, expected):
    log = "\n".join(f"{line}_{end} = {value}" for line, pair in values.items() for end, value in zip(("first", "last"), pair))
    assert NOISE.line_move_mv(log) == pytest.approx(expected, abs=1e-6)


def test_noise_bench_line_move_without_a_measure_fails():
    with pytest.raises(measure.MeasureError):
        NOISE.line_move_mv("vbn_first = 0.391\nvbn_last = 0.391\nvbp_first = 0.594\n")
