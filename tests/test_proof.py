import math
from pathlib import Path

import numpy
import pytest

from samsha import measure, proof, ratios

ROOT = Path(__file__).resolve().parent.parent
FREQUENCIES = numpy.array([10e3, 50e3, 100e3, 200e3, 300e3, 500e3, 700e3, 1e6])
TONES = [proof.FS_HZ / proof.RECORD_PERIODS * index for index in (1, 2, 4, 6, 8, 10, 12, 14, 16, 18, 20)] + [3e6]


def sized():
    """Cs, CH per stage, CIH and the added node capacitance of the sizing file, in farads."""
    chosen, _ = ratios.load_sizing()
    return ratios.bench_network(ratios.nominal_bench_ratios(chosen))


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("proof")
    return {
        "equation3": proof.equation3(folder / "equation3", FREQUENCIES),
        "equation7": proof.second_order(folder / "equation7", FREQUENCIES, local=True),
        "equation11": proof.second_order(folder / "equation11", FREQUENCIES, local=False),
    }


@pytest.fixture(scope="module")
def shaper_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("shaper")
    cs, ch, cih, added = sized()
    comparison, dc_gain = proof.shaper(folder / "nominal", TONES, cs, ch, cih, parasitic=added)
    doubled = proof.shaper_bench(folder / "doubled", TONES[:-1], 2 * cs, ch, cih, parasitic=added)
    return {"nominal": comparison, "dc_gain": dc_gain, "doubled": doubled, "folder": folder}


# paper's equations against their benches

def test_equation3_matches_its_bench(benches):
    equation, exact = benches["equation3"]
    assert equation.largest()[0] <= proof.BOUND_DB
    assert exact.largest()[0] <= proof.BOUND_DB


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: equation (7) leaves out the charge that the incremental capacitors return to v1, and its bench "
    "differs by 20.9 dB at 355 kHz in the proof study (7.2 dB at 50 kHz, 16.5 dB at 1 MHz)"))
def test_equation7_matches_its_bench(benches):
    equation, _ = benches["equation7"]
    assert equation.largest()[0] <= proof.BOUND_DB


def test_equation7_miss_is_the_one_analysed(benches):
    equation, _ = benches["equation7"]
    at_50k = abs(20 * math.log10(abs(equation.bench[1]) / abs(equation.model[1])))
    assert 6.5 < at_50k < 8.0


# equation (7) under other readings of the paper

MISSES = {
    "as stated": "20.9 dB at 355 kHz at the marker, and no read instant of the period does better",
    "incremental capacitors engaged in their own main phase only": "21.9 dB at 398 kHz in the proof study",
    "incremental capacitors held to the end of the main phase": "21.0 dB at 355 kHz in the proof study",
    "alpha of the composite history capacitor": (
        "8.3 dB at 1 MHz at the marker, and 1.0 dB at 794 kHz at best, read in the last sub-phase of ph2"),
}


@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    folder = tmp_path_factory.mktemp("readings")
    return {row["reading"]: row for row in proof.equation7_readings(folder, FREQUENCIES)}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=f"listed miss: equation (7), {name}: {miss}"))
    for name, miss in MISSES.items()])
def test_equation7_matches_its_bench_under_a_reading(readings, name):
    row = readings[name]
    assert min(row["marker_db"], row["best_db"]) <= proof.BOUND_DB


def test_every_reading_is_listed():
    assert set(MISSES) == {name for name, _, _ in proof.READINGS}


@pytest.mark.parametrize("name", list(MISSES))
def test_exact_model_matches_the_bench_under_every_reading(readings, name):
    assert readings[name]["exact_db"] <= 0.1


def test_composite_reading_meets_the_low_frequency_gain(readings):
    # alpha on the composite capacitor puts the low-frequency pole where equation (7) has it
    assert abs(readings["alpha of the composite history capacitor"]["low_db"]) <= proof.BOUND_DB
    assert abs(readings["as stated"]["low_db"]) > 6.0


def test_best_instant_as_stated_lies_in_the_marker_stretch(readings):
    row = readings["as stated"]
    assert 33.83 < row["best_ns"] < 42.17
    assert row["best_db"] == pytest.approx(row["marker_db"], abs=0.01)


def test_composite_reading_keeps_both_alphas():
    ch, cih = proof._composite_caps()
    total = ch + 3 * cih
    assert total / (total + proof.CS_F) == pytest.approx(proof.ALPHA, rel=1e-12)
    assert cih / (cih + ch + proof.CS_F) == pytest.approx(proof.ALPHA_O, rel=1e-12)
    assert (ch, cih) == pytest.approx((1.5e-12, 2.5e-12), rel=1e-12, abs=0)


def test_composite_reading_refuses_alphas_without_a_fixed_capacitor():
    with pytest.raises(ValueError):
        proof._composite_caps(alpha=0.5, alpha_o=0.6)


@pytest.mark.parametrize("differences, key", [
    ({38.0: (20.9, 355e3), 62.5: (23.7, 708e3)}, 38.0),
    ({38.0: (23.7, 708e3), 62.5: (20.9, 355e3)}, 62.5),
    ({62.5: (1.0, 794e3), 38.0: (8.3, 1e6)}, 62.5),
    ({62.5: (8.3, 1e6), 38.0: (1.0, 794e3)}, 38.0),
    ({62.5: (1.0, 794e3), 38.0: (1.0, 1e6)}, 38.0),
])
def test_least_picks_the_smallest_difference(differences, key):
    assert proof.least(differences) == key


@pytest.mark.parametrize("frequencies", [[10e3, 100e3], [10e3, 50e3, 50e3]], ids=["without_50k", "50k_twice"])
def test_readings_need_50k_once(tmp_path, frequencies):
    with pytest.raises(ValueError, match="50000 Hz"):
        proof.equation7_readings(tmp_path, frequencies)
    assert not any(tmp_path.iterdir())


def test_least_refuses_nothing_to_choose():
    with pytest.raises(ValueError):
        proof.least({})


def test_equation11_matches_its_bench(benches):
    equation, _ = benches["equation11"]
    assert equation.largest()[0] <= proof.BOUND_DB


@pytest.mark.parametrize("name", ["equation3", "equation7", "equation11"])
def test_exact_model_matches_every_packet_bench(benches, name):
    _, exact = benches[name]
    assert exact.largest()[0] <= proof.BOUND_DB


# first order

def test_first_order_bench_reproduces_the_exact_corner(tmp_path):
    result = proof.first_order(tmp_path, 1 / 9)
    assert result["bench_hz"] == pytest.approx(167.84e3, rel=2e-3)
    error = result["estimate_hz"] / result["bench_hz"] - 1
    assert 0.050 < error < 0.057


# shaper, N = 5

def test_exact_model_matches_the_shaper_bench_to_3_mhz(shaper_runs):
    assert shaper_runs["nominal"].largest()[0] <= 0.1


def test_dc_gain_is_gm_over_the_sampled_capacitance(shaper_runs):
    cs, _, _, added = sized()
    sampled = cs + added["bus"] + sum(added[f"s{index}"] for index in (1, 2, 3))
    assert 20 * math.log10(shaper_runs["dc_gain"]) == pytest.approx(20 * math.log10(cs / sampled), abs=0.01)


def test_doubled_cs_leaves_the_bandwidth_window(shaper_runs):
    doubled = shaper_runs["doubled"]
    bandwidth = measure.corner_from_points(TONES[:-1], doubled[1:], abs(doubled[0]))
    assert not 400e3 <= bandwidth <= 600e3


def test_nominal_bandwidth_inside_the_window(shaper_runs):
    cs, ch, cih, added = sized()
    figures = proof.shaper_figures(cs, ch, cih, parasitic=added)
    assert 400e3 <= figures["bandwidth_hz"] <= 600e3
    assert figures["attenuation_db"] >= 30


def test_staircase_as_drawn_gives_no_window(shaper_runs):
    cs, ch, cih, added = sized()
    folder = shaper_runs["folder"]
    reference = abs(shaper_runs["nominal"].bench[1])
    alias = abs(proof.shaper_bench(folder / "alias", [proof.FS_HZ + 100e3], cs, ch, cih, parasitic=added)[1])
    stepped = 20 * math.log10(reference / alias)
    constant = proof.rejection(folder / "constant", [proof.FS_HZ + 100e3], 100e3, cs, ch, cih, staircase=False,
                               parasitic=added)
    bench, exact = constant[proof.FS_HZ + 100e3]
    assert bench == pytest.approx(exact, abs=proof.BOUND_DB)
    assert abs(stepped - bench) < 1.0


# noise

def test_kt_c_noise_of_one_reset_capacitor_is_flat(tmp_path):
    from samsha import model, schedule

    network = model.Network(capacitors={"c": ("a", 1e-12)}, switches=(("a", "cm", "ph2"),))
    charge = model.ChargeModel(network, schedule.first_order(), 75.0)
    density = charge.noise([10e3, 1e6, 4e6], "a")
    # white: kT/C spread over fs/2
    expected = 2 * model.BOLTZMANN * 300.0 / 1e-12 / proof.FS_HZ
    assert density == pytest.approx([expected] * 3, rel=1e-9, abs=0)


def test_kt_c_noise_density_integrates_to_the_variance():
    from samsha import model, schedule

    cs, ch, cih, added = sized()
    network = model.shaper_network(cs, ch, [cih] * 3, parasitic=added)
    charge = model.ChargeModel(network, schedule.shaper(), proof.SHAPER_READ_NS)
    frequencies = numpy.linspace(0, proof.FS_HZ / 2, 2001)
    density = charge.noise(frequencies, "h4")
    integral = numpy.trapezoid(density, frequencies)
    assert integral == pytest.approx(charge.variance("h4"), rel=1e-3, abs=0)


def test_exact_model_matches_the_shaper_bench_at_alpha(tmp_path):
    ch, cih = proof._ratio_caps()
    comparison, _ = proof.shaper(tmp_path, TONES[:-1], proof.CS_F, ch, cih)
    assert comparison.largest()[0] <= proof.BOUND_DB


def test_settling_outlasts_the_slowest_pole():
    cs, ch, cih, added = sized()
    assert proof.settling(cs, ch, cih, parasitic=added) == proof.SETTLE_PERIODS
    ch, cih = proof._ratio_caps()
    # the slowest pole at alpha = 0.9 is 0.9747 a period, which falls 180 dB in 809 periods
    assert 805 <= proof.settling(proof.CS_F, ch, cih) <= 815


def test_sampled_capacitance_counts_the_bus_and_the_parts_only():
    added = {"bus": 1.0, "s1": 0.5, "s3": 0.25, "h1": 3.0, "h2i1": 2.0}
    assert proof.sampled_capacitance(12.0, added) == pytest.approx(13.75)
    assert proof.sampled_capacitance(12.0, None) == 12.0
