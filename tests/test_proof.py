import math
import tomllib
from pathlib import Path

import numpy
import pytest

from samsha import measure, proof

ROOT = Path(__file__).resolve().parent.parent
FREQUENCIES = numpy.array([10e3, 50e3, 100e3, 200e3, 300e3, 500e3, 700e3, 1e6])
TONES = [proof.FS_HZ / proof.RECORD_PERIODS * index for index in (1, 2, 4, 6, 8, 10, 12, 14, 16, 18, 20)] + [3e6]


def sized():
    with (ROOT / "sizing" / "shaper.toml").open("rb") as handle:
        units = tomllib.load(handle)["units"]
    unit = 1e-13
    return units["cs"] * unit, units["ch_code"] * unit, units["cih"] * unit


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
    cs, ch, cih = sized()
    comparison, dc_gain = proof.shaper(folder / "nominal", TONES, cs, ch, cih)
    doubled = proof.shaper_bench(folder / "doubled", TONES[:-1], 2 * cs, ch, cih)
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


def test_dc_gain_is_gm_over_cs_fs(shaper_runs):
    assert abs(20 * math.log10(shaper_runs["dc_gain"])) <= 0.1


def test_doubled_cs_leaves_the_bandwidth_window(shaper_runs):
    doubled = shaper_runs["doubled"]
    bandwidth = measure.corner_from_points(TONES[:-1], doubled[1:], abs(doubled[0]))
    assert not 400e3 <= bandwidth <= 600e3


def test_nominal_bandwidth_inside_the_window(shaper_runs):
    cs, ch, cih = sized()
    figures = proof.shaper_figures(cs, ch, cih)
    assert 400e3 <= figures["bandwidth_hz"] <= 600e3
    assert figures["attenuation_db"] >= 30


def test_staircase_as_drawn_gives_no_window(shaper_runs):
    cs, ch, cih = sized()
    folder = shaper_runs["folder"]
    reference = abs(shaper_runs["nominal"].bench[1])
    alias = abs(proof.shaper_bench(folder / "alias", [proof.FS_HZ + 100e3], cs, ch, cih)[1])
    stepped = 20 * math.log10(reference / alias)
    constant = proof.rejection(folder / "constant", [proof.FS_HZ + 100e3], 100e3, cs, ch, cih, staircase=False)
    bench, exact = constant[proof.FS_HZ + 100e3]
    assert bench == pytest.approx(exact, abs=proof.BOUND_DB)
    assert abs(stepped - bench) < 1.0


# sizing file

def test_sizing_holds_the_models_figures():
    with (ROOT / "sizing" / "shaper.toml").open("rb") as handle:
        sizing = tomllib.load(handle)
    cs, _, cih = sized()
    unit = cs / sizing["units"]["cs"]
    for label in ("code_below", "nominal", "code_above"):
        written = sizing["model"][label]
        figures = proof.shaper_figures(cs, written["ch"] * unit, cih)
        assert written["bandwidth_khz"] == pytest.approx(figures["bandwidth_hz"] / 1e3, abs=0.05)
        assert written["attenuation_3mhz_db"] == pytest.approx(figures["attenuation_db"], abs=0.005)
        assert written["gain_db"] == pytest.approx(figures["gain_db"], abs=0.0005)
    assert sum(sizing["units"]["cs_parts"]) == sizing["units"]["cs"]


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

    cs, ch, cih = sized()
    network = model.shaper_network(cs, ch, [cih] * 3)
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
    cs, ch, cih = sized()
    assert proof.settling(cs, ch, cih) == proof.SETTLE_PERIODS
    ch, cih = proof._ratio_caps()
    # the slowest pole at alpha = 0.9 is 0.9747 a period, which falls 180 dB in 809 periods
    assert 805 <= proof.settling(proof.CS_F, ch, cih) <= 815
