import math
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from samsha import gmid, measure, model, proof, ratios, schedule, sim
from samsha.ratios import RatioError, Ratios

ROOT = Path(__file__).resolve().parent.parent
TWELVE = ratios.parts_of(12)


def tt():
    return next(corner for corner in gmid.corners() if corner["name"] == "tt")


# the model of one half

def test_plan_ratios_without_switches_match_the_proof_model():
    unit = ratios.UNIT_F
    figures = ratios.figures(Ratios(TWELVE, 5, 5, 3))
    former = proof.shaper_figures(12 * unit, 5 * unit, 3 * unit)
    assert figures["bandwidth_hz"] == pytest.approx(former["bandwidth_50k_hz"], rel=1e-6)
    assert figures["attenuation_3m_db"] == pytest.approx(former["attenuation_db"], abs=1e-6)
    assert figures["gain_db"] == pytest.approx(former["gain_db"], abs=1e-6)
    assert figures["units"] == 12 + 4 * 5 + 12 * 3


def test_parasitic_counts_every_switch_side():
    nodes = ratios.parasitic(Ratios(TWELVE, 2, 0, 5, side=0.2, wire=0.05, code_sides=3, code_side=0.02))
    assert nodes["h2"] == pytest.approx(4 * 0.2 + 0.05)
    assert nodes["h3i2"] == pytest.approx(0.2 + 0.05)
    assert nodes["bus"] == pytest.approx(8 * 0.2 + 3 * 0.02 + 0.05)
    assert nodes["s1"] == pytest.approx(0.2 + 0.05)
    assert len(nodes) == 4 + 12 + 1 + 3


def test_a_node_without_capacitance_is_refused():
    with pytest.raises(model.ModelError):
        ratios.figures(Ratios(TWELVE, 2, 0, 5))


def test_negative_capacitance_is_refused():
    with pytest.raises(RatioError):
        ratios.figures(Ratios(TWELVE, -1, 1, 5, side=0.2))
    with pytest.raises(RatioError):
        ratios.figures(Ratios((4, 2, 0, 4), 1, 1, 5, side=0.2))
    with pytest.raises(RatioError):
        ratios.figures(Ratios((4, 2, 2, -1), 1, 1, 5, side=0.2))


def test_lowest_code_leaves_the_always_connected_part_empty():
    empty = ratios.figures(Ratios((4, 2, 2, 0), 3, 0, 5, side=0.2, ch4=3))
    nominal = ratios.figures(Ratios((4, 2, 2, 4), 3, 0, 5, side=0.2, ch4=3))
    assert empty["bandwidth_hz"] < nominal["bandwidth_hz"]
    assert empty["gain_db"] > nominal["gain_db"]


def test_bus_capacitance_lowers_the_gain_as_added_cs():
    bare = ratios.figures(Ratios(TWELVE, 5, 5, 3))
    loaded = ratios.figures(Ratios(TWELVE, 5, 5, 3, code_sides=1, code_side=1.2))
    # 1.2 units on the bus act as 13.2 units of Cs, 0.83 dB at low frequency
    assert loaded["gain_db"] - bare["gain_db"] == pytest.approx(20 * math.log10(12 / 13.2), abs=0.05)


# CH1 within the period

def test_waveform_peak_of_a_reset_capacitor_is_its_charge_over_c():
    network = model.Network(capacitors={"c": ("a", 1e-12)}, switches=(("a", "cm", "ph2"),))
    charge = model.ChargeModel(network, schedule.first_order(), 75.0)
    _, voltage = charge.waveform(0.0, "a", "a")
    # the reset opens at 99.5 ns and closes again at 150.5 ns
    assert numpy.max(numpy.abs(voltage)) == pytest.approx(51e-9 / 1e-12, rel=1e-9)


def test_ch1_peak_matches_the_ideal_switch_bench(tmp_path):
    chosen, _ = ratios.load_sizing()
    bench, modelled = ratios.ch1_peak_bench(tmp_path, ratios.nominal_bench_ratios(chosen))
    assert bench == pytest.approx(modelled, rel=0.01)


def test_ch1_peak_bench_refuses_parts_that_it_cannot_draw(tmp_path):
    with pytest.raises(RatioError):
        ratios.ch1_peak_bench(tmp_path, Ratios((4, 2, 2, 5), 2, 0, 5, side=0.2))


# choice of the ratios

def row(**changes):
    base = {"cs": 12, "bandwidth_hz": 460e3, "ch1_peak": 1.3, "noise_nv": 18.0, "attenuation_3m_db": 40.0,
            "attenuation_4m9_db": 50.0, "units": 80}
    return base | changes


@pytest.mark.parametrize("first, second", [(40.0, 41.0), (41.0, 40.0)])
def test_choose_takes_the_most_attenuation_in_either_order(first, second):
    chosen = ratios.choose([row(attenuation_3m_db=first), row(attenuation_3m_db=second)])
    assert chosen["attenuation_3m_db"] == 41.0


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_lower_ch1_peak_within_the_tie(order):
    rows = [row(attenuation_3m_db=40.25, ch1_peak=1.5), row(attenuation_3m_db=40.0, ch1_peak=1.3)][::order]
    assert ratios.choose(rows)["ch1_peak"] == 1.3


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_attenuation_just_past_the_tie(order):
    rows = [row(attenuation_3m_db=40.2501, ch1_peak=1.5), row(attenuation_3m_db=40.0, ch1_peak=1.3)][::order]
    assert ratios.choose(rows)["ch1_peak"] == 1.5


@pytest.mark.parametrize("first, second", [(50.0, 52.0), (52.0, 50.0)])
def test_choose_breaks_a_tie_on_the_higher_stopband(first, second):
    chosen = ratios.choose([row(attenuation_4m9_db=first), row(attenuation_4m9_db=second)])
    assert chosen["attenuation_4m9_db"] == 52.0


@pytest.mark.parametrize("first, second", [(80, 78), (78, 80)])
def test_choose_breaks_a_full_tie_on_fewer_units(first, second):
    assert ratios.choose([row(units=first), row(units=second)])["units"] == 78


@pytest.mark.parametrize("changes", [
    {"bandwidth_hz": 449.9e3}, {"bandwidth_hz": 480.1e3}, {"ch1_peak": 1.7001}, {"noise_nv": 20.01}, {"cs": 13},
])
def test_choose_leaves_out_a_row_just_past_a_limit(changes):
    best = ratios.choose([row(), row(attenuation_3m_db=45.0, **changes)])
    assert best["attenuation_3m_db"] == 40.0


def test_choose_keeps_rows_on_the_limits():
    edge = row(bandwidth_hz=450e3, ch1_peak=1.7, noise_nv=20.0, attenuation_3m_db=45.0)
    assert ratios.choose([row(), edge]) is edge


def test_choose_fails_without_an_eligible_row():
    with pytest.raises(RatioError):
        ratios.choose([row(bandwidth_hz=500e3)])


@pytest.mark.parametrize("garbled", [{"noise_nv": math.nan}, {"attenuation_3m_db": math.inf}])
def test_choose_refuses_a_figure_that_is_not_finite(garbled):
    with pytest.raises(RatioError):
        ratios.choose([row(), row(**garbled)])


def test_choose_refuses_a_row_without_a_figure():
    broken = row()
    del broken["noise_nv"]
    with pytest.raises(RatioError):
        ratios.choose([row(), broken])


# bandwidth code

MEETS = [85.0, 92.0, 100.0, 108.0, 115.0]


@pytest.mark.parametrize("order", [1, -1])
def test_code_reaching_15_percent_both_ways_meets_in_either_order(order):
    values = MEETS[::order]
    step, down, up = ratios.code_reach(values, 2)
    assert (round(down, 6), round(up, 6)) == (0.15, 0.15)
    assert step == pytest.approx(8 / 92)
    assert ratios.code_meets(values, 2)


@pytest.mark.parametrize("values", [
    [85.1, 92.0, 100.0, 108.0, 115.0],
    [85.0, 92.0, 100.0, 108.0, 114.9],
])
def test_code_short_of_15_percent_fails(values):
    assert not ratios.code_meets(values, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_code_with_a_step_of_10_percent_fails(order):
    values = [85.0, 90.9, 100.0, 108.0, 115.0][::order]
    assert ratios.code_reach(values, 2)[0] == pytest.approx(0.1001, abs=1e-4)
    assert not ratios.code_meets(values, 2)


@pytest.mark.parametrize("values, nominal", [
    ([100.0], 0), ([85.0, math.nan, 115.0], 1), ([85.0, -1.0, 115.0], 1), ([85.0, 100.0], 2), ([85.0, 100.0], -1),
])
def test_garbled_code_is_refused(values, nominal):
    with pytest.raises(RatioError):
        ratios.code_reach(values, nominal)


def test_code_counts_two_switches_a_bit_in_both_halves():
    assert ratios.PART4_CODE.transistors == 12
    assert ratios.PLAN_CODE.transistors == 64


def test_part_code_moves_only_the_always_connected_part():
    point = ratios.coded(Ratios(TWELVE, 2, 0, 5, side=0.2), ratios.PART4_CODE, 6)
    assert point.parts == (4.0, 2.0, 2.0, 6)
    assert point.code_sides == ratios.PART4_CODE.bits


def test_unknown_code_target_is_refused():
    code = replace(ratios.PART4_CODE, target="cih")
    with pytest.raises(RatioError):
        ratios.coded(Ratios(TWELVE, 2, 0, 5, side=0.2), code, 1)


# switch sides

def test_switch_side_from_ac_matches_the_ramp(tmp_path):
    values = ratios.side_capacitance(tmp_path, tt(), "sg13_lv_nmos", 8.0, 1, ramp=0.01)
    assert values["ramp_f"] == pytest.approx(values["side_f"], rel=0.02)
    # a factor of two would put an 8 um side outside 4 to 12 fF
    assert 4e-15 < values["side_f"] < 12e-15


def test_switch_side_without_its_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run_log", lambda *arguments, **keywords: "Capacitance\nside = 1e-15\n")
    with pytest.raises(measure.MeasureError):
        ratios.side_capacitance(tmp_path, tt(), "sg13_lv_nmos", 8.0, 1)


def test_switch_side_out_of_range_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run_log", lambda *arguments, **keywords: "Capacitance\nside_f = 2e-9\n")
    with pytest.raises(RatioError):
        ratios.side_capacitance(tmp_path, tt(), "sg13_lv_nmos", 8.0, 1)


# sizing file

def test_sizing_holds_the_models_figures():
    chosen, sizing = ratios.load_sizing()
    code = sizing["code"]
    for label in ("nominal", "code_low", "code_high"):
        written = sizing["model"][label]
        point = ratios.coded(chosen, ratios.PART4_CODE, code["fixed"] + written["code"])
        figures = ratios.figures(point)
        assert written["bandwidth_khz"] == pytest.approx(figures["bandwidth_hz"] / 1e3, abs=0.05)
        assert written["attenuation_3mhz_db"] == pytest.approx(figures["attenuation_3m_db"], abs=0.005)
        assert written["gain_db"] == pytest.approx(figures["gain_db"], abs=0.0005)
        assert written["kt_c_nv"] == pytest.approx(figures["noise_nv"], abs=0.005)
    assert code["target"] == ratios.PART4_CODE.target
    assert code["fixed"] + code["nominal"] == chosen.parts[3]


def test_sizing_keeps_the_nominal_inside_its_rows():
    chosen, sizing = ratios.load_sizing()
    nominal = sizing["model"]["nominal"]
    assert 400 <= nominal["bandwidth_khz"] <= 600
    assert nominal["attenuation_3mhz_db"] >= 30
    assert ratios.code_meets([sizing["model"][label]["bandwidth_khz"] for label in ("code_low", "nominal")]
                             + [sizing["model"]["code_high"]["bandwidth_khz"]], 1, largest_step=1.0)


def test_garbled_sizing_is_refused(tmp_path):
    text = (ROOT / "sizing" / "shaper.toml").read_text()
    missing = tmp_path / "missing.toml"
    missing.write_text(text.replace("ch4 = ", "ch_four = "))
    with pytest.raises(RatioError):
        ratios.load_sizing(missing)
    wrong = tmp_path / "wrong.toml"
    wrong.write_text(text.replace("cs = 12", "cs = 13"))
    with pytest.raises(RatioError):
        ratios.load_sizing(wrong)
    broken = tmp_path / "broken.toml"
    broken.write_text(text.replace("[units]", "[units"))
    with pytest.raises(RatioError):
        ratios.load_sizing(broken)


# the paper's comparison

def test_equal_bandwidth_meets_its_target():
    point = ratios.equal_bandwidth(ratios.PAPER_BANDWIDTH_HZ, 0.6)
    assert ratios._bandwidth(point) == pytest.approx(ratios.PAPER_BANDWIDTH_HZ, rel=1e-5)
    assert 3 * point.cih / (point.ch + 3 * point.cih) == pytest.approx(0.6)


def test_equal_bandwidth_refuses_a_share_without_ch():
    with pytest.raises(RatioError):
        ratios.equal_bandwidth(ratios.PAPER_BANDWIDTH_HZ, 1.0)
