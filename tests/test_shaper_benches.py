import math
from pathlib import Path

import numpy
import pytest

from bench_records import script, write
from samsha import benches, measure, schedule, settling, sizing
from samsha.benchplan import (COST_STOP_US, LONG_LEAD_US, LONG_RECORD_US, LONG_TONES, OPENBIT_STOP_US, PERIOD_NS,
                              SHAPER_READ_NS, START_US)

ROOT = Path(__file__).resolve().parents[1]
LONG = script("shaper_long")
OPENBIT = script("shaper_openbit")
HISTORY = script("shaper_history")
COST = script("shaper_cost")

# a time point a quarter period apart is enough for reads once a period and for the current's mean
STEP = 25e-9


def first_order(frequency, corner_hz, gain=3.0):
    """An exact first-order low-pass, the hand reference for the bandwidth read between tones."""
    return gain / (1 + 1j * frequency / corner_hz)


def long_record(corner_hz=450e3, gain=3.0, drift=0.0, stop_us=START_US + LONG_LEAD_US + LONG_RECORD_US, current=200e-6):
    time = numpy.arange(0, stop_us * 1e-6 + STEP / 2, STEP)
    output = numpy.full(time.size, drift) * (time - time[0]) / (time[-1] - time[0])
    for frequency, amplitude_mv in LONG_TONES:
        response = first_order(frequency, corner_hz, gain)
        output = output + 1e-3 * amplitude_mv * abs(response) * numpy.cos(2 * math.pi * frequency * time + numpy.angle(response))
    columns = {
        "time": time,
        "v(outp)": 0.6 + output / 2,
        "v(outn)": 0.6 - output / 2,
        "v(vdd_dut)": numpy.full(time.size, 1.2),
        "i(vdut)": numpy.full(time.size, -current),
    }
    for line, level in (("vbn", 0.34), ("vbp", 0.72), ("vcmfb", 0.34)):
        columns[f"v(xdut.xgm.{line})"] = numpy.full(time.size, level)
    return columns




def test_tone_fit_of_known_tones_with_a_tail():
    # one period of 50 kHz over the 20 us record, on the coupling's tail of about 100 us
    instants = numpy.arange(200) * 1e-7 + (START_US + LONG_LEAD_US) * 1e-6 + SHAPER_READ_NS * 1e-9
    tail = 0.05 * numpy.exp(-instants / 100e-6)
    values = tail + 0.01 * numpy.cos(2 * math.pi * 50e3 * instants + 0.3) + 0.002 * numpy.sin(2 * math.pi * 3e6 * instants)
    found = LONG.tone_fit(instants, values, [50e3, 3e6])
    assert abs(found[0]) == pytest.approx(0.01, rel=2e-3) and numpy.angle(found[0]) == pytest.approx(0.3, abs=2e-2)
    assert abs(found[1]) == pytest.approx(0.002, rel=1e-4)


@pytest.mark.parametrize("corner_hz", [380e3, 456e3, 610e3])
def test_bandwidth_of_a_first_order_filter_by_hand(corner_hz):
    frequencies = [frequency for frequency, _ in LONG_TONES]
    gains = [20 * math.log10(abs(first_order(frequency, corner_hz))) for frequency in frequencies]
    reference = 20 * math.log10(abs(first_order(50e3, corner_hz)))
    # against the gain at 50 kHz, the -3 dB point of a first-order filter is where 1 + (f/fc)^2 is 10^0.3 times
    # its value at 50 kHz
    exact = math.sqrt(10 ** 0.3 * (1 + (50e3 / corner_hz) ** 2) - 1) * corner_hz
    assert LONG.bandwidth_hz(frequencies, gains, reference) == pytest.approx(exact, rel=2e-3)


def test_long_figures_of_a_known_response():
    values = LONG.figures(long_record(drift=0.02))
    reference = abs(first_order(50e3, 450e3))
    assert values["gain_db"] == pytest.approx(20 * math.log10(reference), abs=0.01)
    assert values["atten_3m_db"] == pytest.approx(20 * math.log10(reference / abs(first_order(3e6, 450e3))), abs=0.02)
    assert values["idd_ua"] == pytest.approx(200.0, rel=1e-6)
    assert values["line_move_mv"] == pytest.approx(0.0, abs=1e-9)


def test_a_flat_response_has_no_bandwidth():
    with pytest.raises(measure.MeasureError, match="does not cross"):
        LONG.figures(long_record(corner_hz=100e6))


def test_a_long_record_that_ends_early_fails():
    with pytest.raises(measure.MeasureError, match="ends before"):
        LONG.figures(long_record(stop_us=START_US + LONG_LEAD_US + LONG_RECORD_US / 2))


def test_a_long_record_that_is_not_finite_fails(tmp_path, capsys):
    columns = long_record()
    columns["v(outp)"][-100] = numpy.nan
    write(tmp_path / "shaper_long.txt", columns)
    assert LONG.main([str(tmp_path)]) == 1


def test_long_script_prints_every_tone(tmp_path, capsys):
    write(tmp_path / "shaper_long.txt", long_record())
    assert LONG.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert {f"tone_{frequency / 1e3:g}k_db" for frequency, _ in LONG_TONES} <= set(printed)


def test_tones_are_whole_bins_of_the_record_and_stay_under_full_scale():
    for frequency, _ in LONG_TONES:
        assert frequency * LONG_RECORD_US * 1e-6 == pytest.approx(round(frequency * LONG_RECORD_US * 1e-6), abs=1e-9)
    (_, _, gm_params), = sizing.cells("gmcell")
    values = benches.shaper_values(gm_params)
    time = numpy.arange(0, (START_US + LONG_LEAD_US + LONG_RECORD_US) * 1e-6, 2e-9)
    total = numpy.zeros(time.size)
    for _, (frequency, amplitude, phase) in values["tones"]:
        total += 2 * float(amplitude) * numpy.sin(2 * math.pi * float(frequency) * time + math.radians(float(phase)))
    # 200 mVpp differential is the full scale
    assert numpy.abs(total).max() < 0.1


def openbit_record(offset=0.0, stop_us=OPENBIT_STOP_US):
    time = numpy.arange(0, stop_us * 1e-6 + 1e-9, 5e-9)
    bus = 0.54 + 0.25 * numpy.sin(2 * math.pi * 100e3 * time)
    columns = {"time": time, settling.probe("bus"): bus}
    for bit in range(3):
        columns[settling.probe(f"c{bit}")] = bus - (offset if bit == 2 else 0.0)
    return columns


def test_openbit_charge_is_the_bit_times_its_voltage():
    values = OPENBIT.figures(openbit_record(offset=0.01))
    # bit 2 holds 4 units of 100 fF with 10 mV across it
    assert values["charge_fc"] == pytest.approx(4.0)
    assert values["plate_low_mv"] == pytest.approx(1e3 * (0.54 - 0.25 - 0.01), abs=0.5)


def test_openbit_takes_the_largest_bit_in_both_orders():
    first, second = openbit_record(), openbit_record()
    first[settling.probe("c0")] = first[settling.probe("bus")] - 0.02
    second[settling.probe("c1")] = second[settling.probe("bus")] - 0.02
    assert OPENBIT.figures(first)["charge_fc"] == pytest.approx(2.0)
    assert OPENBIT.figures(second)["charge_fc"] == pytest.approx(4.0)


def test_openbit_record_without_a_bit_fails():
    columns = openbit_record()
    del columns[settling.probe("c1")]
    with pytest.raises(measure.MeasureError, match="c1"):
        OPENBIT.figures(columns)


def test_openbit_record_that_ends_early_fails():
    with pytest.raises(measure.MeasureError, match="ends before"):
        OPENBIT.figures(openbit_record(stop_us=OPENBIT_STOP_US / 2))


def history_record(step_v=2e-3, offset_v=1e-3, periods=3):
    plan = schedule.shaper()
    time = numpy.arange(0, periods * PERIOD_NS * 1e-9, 0.01e-9)
    within = (time * 1e9) % PERIOD_NS
    columns = {"time": time, settling.probe("vcm"): numpy.full(time.size, 0.6)}
    # CH2 steps up at the fall of ph2 and back down at the fall of ph3
    ph2_fall, ph3_fall = plan.signals["ph2"][0][1], plan.signals["ph3"][0][1]
    trace = 0.6 + offset_v + numpy.where((within > ph2_fall) & (within < ph3_fall), step_v, 0.0)
    columns[settling.probe("h2")] = trace
    columns[settling.probe("h3")] = numpy.full(time.size, 0.6)
    return columns


def test_history_step_and_offset_by_hand():
    values = HISTORY.figures(history_record())
    assert values["h2_step_mv"] == pytest.approx(2.0, rel=1e-3)
    assert values["h3_step_mv"] == pytest.approx(0.0, abs=1e-9)
    # high for the 20 ns between the two falls, of 100 ns
    assert values["h2_offset_mv"] == pytest.approx(1.0 + 2.0 * 20 / 100, rel=2e-3)


def test_history_record_of_one_period_fails():
    with pytest.raises(measure.MeasureError, match="two periods"):
        HISTORY.figures(history_record(periods=1))


def test_history_record_without_a_node_fails():
    columns = history_record()
    del columns[settling.probe("h3")]
    with pytest.raises(measure.MeasureError, match="h3"):
        HISTORY.figures(columns)


def test_cost_figures_of_a_known_record():
    columns = long_record(stop_us=COST_STOP_US, current=150e-6)
    values = COST.figures(columns)
    assert values["idd_ua"] == pytest.approx(150.0)


def test_cost_record_that_ends_early_fails():
    with pytest.raises(measure.MeasureError, match="ends before"):
        COST.figures(long_record(stop_us=COST_STOP_US / 2))


def test_code_levels_of_every_value():
    code = {"bits": 3}
    assert benches.code_levels(code, 4) == [(0, "0"), (1, "0"), (2, "{vdd}")]
    with pytest.raises(ValueError, match="does not fit"):
        benches.code_levels(code, 8)
