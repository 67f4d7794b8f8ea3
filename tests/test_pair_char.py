import math
import re

import pytest
import schematic_bench

from samsha import measure, mismatch, sizing
from samsha.mismatch import MismatchError

SIZING = sizing.load()["pair"]
CELLS = {"pair_n8": "n8", "pair_p16": "p16"}
KIT_FILES = ["cornerMOSlv.lib", "sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"]
BIAS = 5e-6

# 99.9 % range of a sigma estimated from 30 samples, as in the stretch rows
SAMPLES = 30
SIGMA_BAND = (0.59, 1.45)

# the .ac reading against the model's own gm and against a +-1 mV difference of two operating
# points, whose curvature error in weak inversion is under 2e-4
MODEL_TOLERANCE = 1e-4
DIFFERENCE_TOLERANCE = 1e-3


def size(cell):
    params = SIZING[cell]
    return params["model"], params["width"] * 1e-6, params["length"] * 1e-6


def device(instance, cell, parameter):
    kind = SIZING[cell]["model"]
    return f"@n.x{CELLS[cell]}_{instance}.nsg13_lv_{kind}[{parameter}]"


def probes():
    """Control lines that print the second gm readings and each pair's gm/Id at its offset bias."""
    lines = []
    for cell, prefix in CELLS.items():
        lines += [f"dc v{prefix}_ac -1m 1m 1m",
                  f"let {prefix}_difference_us = -(i(e{prefix}_drain)[2] - i(e{prefix}_drain)[0]) / 2e-3 / 2 * 1e6",
                  f"print {prefix}_difference_us"]
    lines.append("op")
    for cell, prefix in CELLS.items():
        gm = [device(f"gm.x{side}", cell, "gm") for side in ("ma", "mb")]
        lines += [f"let {prefix}_model_gm_us = ({gm[0]} + {gm[1]}) / 2 * 1e6",
                  f"let {prefix}_gm_over_id = {device('offset.xma', cell, 'gm')} / {device('offset.xma', cell, 'ids')}",
                  f"let {prefix}_offset_current = {device('offset.xma', cell, 'ids')}",
                  f"print {prefix}_model_gm_us {prefix}_gm_over_id {prefix}_offset_current"]
    return lines


# hand calculation

def test_spreads_follow_the_area():
    for kind in mismatch.KINDS:
        threshold, beta = mismatch.device(kind, 4e-6, 1e-6)
        quarter_threshold, _ = mismatch.device(kind, 16e-6, 1e-6)
        assert quarter_threshold == pytest.approx(threshold / 2, rel=1e-12)
        assert mismatch.device(kind, 4e-6, 1e-6, m=4)[0] == pytest.approx(threshold / 2, rel=1e-12)
        spread = mismatch.spreads(kind)
        assert beta == pytest.approx(math.hypot(spread["factuo"] / 2, spread["dw"] / 4e-6, spread["dl"] / 1e-6), rel=1e-12)


def test_offset_sigma_adds_both_sides_and_the_current_factor():
    kind, w, l = size("pair_n8")
    threshold, beta = mismatch.device(kind, w, l)
    assert mismatch.offset_sigma(kind, w, l, 20) == pytest.approx(math.sqrt(2 * (threshold**2 + (beta / 20) ** 2)), rel=1e-12)
    assert mismatch.offset_sigma(kind, w, l, 1e9) == pytest.approx(math.sqrt(2) * threshold, rel=1e-9)


def test_ratio_sigma_adds_both_devices():
    reference, output = (4e-6, 1e-6), (16e-6, 1e-6)
    parts = [mismatch.device("pmos", *pair) for pair in (reference, output)]
    expected = math.hypot(15 * math.hypot(parts[0][0], parts[1][0]), parts[0][1], parts[1][1])
    assert mismatch.ratio_sigma("pmos", reference, output, 15) == pytest.approx(expected, rel=1e-12)
    assert mismatch.ratio_sigma("pmos", output, reference, 15) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("name, value", [("w", 0.0), ("w", -1e-6), ("l", 0.0), ("l", math.nan), ("m", 0), ("w", "8u")])
def test_sizes_just_past_zero_fail(name, value):
    sizes = {"w": 8e-6, "l": 0.5e-6, "m": 1} | {name: value}
    with pytest.raises(MismatchError, match="is not a positive number"):
        mismatch.device("nmos", **sizes)
    assert mismatch.device("nmos", **({"w": 8e-6, "l": 0.5e-6, "m": 1} | {name: 1e-12}))[0] > 0


@pytest.mark.parametrize("value", [0.0, -20.0, math.inf, math.nan])
def test_gm_over_id_just_past_its_range_fails(value):
    with pytest.raises(MismatchError, match="gm_over_id"):
        mismatch.offset_sigma("nmos", 8e-6, 0.5e-6, value)
    with pytest.raises(MismatchError, match="gm_over_id"):
        mismatch.ratio_sigma("nmos", (8e-6, 1e-6), (8e-6, 1e-6), value)
    assert mismatch.offset_sigma("nmos", 8e-6, 0.5e-6, 1e-9) > 0


def test_unknown_kind_and_process_fail():
    with pytest.raises(MismatchError, match="hvnmos is not one of nmos, pmos"):
        mismatch.spreads("hvnmos")
    with pytest.raises(MismatchError, match="section mos_typ_mismatch, found 0"):
        mismatch.spreads("nmos", "typ")


# garbled and missing kit files

@pytest.fixture
def models(tmp_path):
    return schematic_bench.copy_kit_files(tmp_path, KIT_FILES)


garble = schematic_bench.garble


def test_copied_files_read_like_the_kit(models):
    for kind in mismatch.KINDS:
        assert mismatch.spreads(kind, models=models) == mismatch.spreads(kind)


DELVTO = "delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'"
FACTUO = "factuo='agauss(1, sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'"
LENGTH = "l='agauss(l, sg13g2_lv_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'"
HEADER = "+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1"


@pytest.mark.parametrize("name, old, new, count, says", [
    ("sg13g2_moslv_mismatch.lib", "nmos_delvto_mm  = 0.0039", "nmos_delvto_mm  = 0.0039x", -1, "'0.0039x' is not a number"),
    ("sg13g2_moslv_mismatch.lib", ".param sg13g2_lv_nmos_dl_mm      = 2e-9\n", "", -1, "sg13g2_lv_nmos_dl_mm in the files"),
    ("sg13g2_moslv_mismatch.lib", ".param sg13g2_lv_nmos_dw_mm      = 4e-9\n",
     ".param sg13g2_lv_nmos_dw_mm      = 4e-9\n.param sg13g2_lv_nmos_dw_mm = 5e-9\n", -1, "found 2"),
    ("sg13g2_moslv_mismatch.lib", "nmos_factuo_mm  = 0.005", "nmos_factuo_mm  = 0", -1, "has no spread"),
    ("sg13g2_moslv_mod_mismatch.lib", DELVTO, DELVTO.replace("/sqrt(m*l*w*1e12)", ""), 1, "draws delvto"),
    ("sg13g2_moslv_mod_mismatch.lib", DELVTO, DELVTO.replace(": 1))", ": 2))"), 1, "draws delvto"),
    ("sg13g2_moslv_mod_mismatch.lib", DELVTO, DELVTO.replace(": 1))", ": 1x))"), -1, "'1x' is not a number"),
    ("sg13g2_moslv_mod_mismatch.lib", FACTUO, "factuo=1", 1, "draws factuo"),
    ("sg13g2_moslv_mod_mismatch.lib", LENGTH, "l=l", -1, "draws dl"),
    ("sg13g2_moslv_mod_mismatch.lib", HEADER, HEADER.replace("mm_ok=1", "mm_ok=0"), 1, "mm_ok is not 1"),
    ("sg13g2_moslv_mod_mismatch.lib", "Nsg13_lv_nmos d g s b", "Msg13_lv_nmos d g s b", -1, "holds no element"),
    ("sg13g2_moslv_mod_mismatch.lib", ".subckt sg13_lv_nmos", ".subckt sg13_lv_other", -1, "subcircuit sg13_lv_nmos"),
    ("cornerMOSlv.lib", ".ENDL mos_tt_mismatch", "", 1, "section mos_tt_mismatch, found 0"),
    ("cornerMOSlv.lib", "  .include sg13g2_moslv_mismatch.lib\n", "  .include sg13g2_moslv_other.lib\n", 1,
     "sg13g2_moslv_other.lib is missing"),
])
def test_garbled_kit_files_fail(models, name, old, new, count, says):
    garble(models / name, old, new, count)
    with pytest.raises(MismatchError, match=re.escape(says)):
        mismatch.spreads("nmos", models=models)


@pytest.mark.parametrize("name", KIT_FILES)
def test_missing_kit_file_fails(models, name):
    (models / name).unlink()
    with pytest.raises(MismatchError, match=f"{name} is missing"):
        mismatch.spreads("pmos", models=models)


# bench on the schematic

@pytest.fixture(scope="module")
def corner_logs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair_char")
    return {name: schematic_bench.bench(folder / name, "pair_char", CELLS, corner, control=probes())
            for name, corner in schematic_bench.corners().items()}


def readings(log):
    names = [f"{prefix}_{name}" for prefix in CELLS.values()
             for name in ("gm_us", "difference_us", "model_gm_us", "gm_over_id", "offset_current", "offset_mv")]
    return measure.figures(log, names)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_gm_agrees_with_the_model_and_a_finite_difference(corner, corner_logs):
    values = readings(corner_logs[corner])
    for prefix in CELLS.values():
        gm = values[f"{prefix}_gm_us"]
        assert measure.relative_difference(gm, values[f"{prefix}_model_gm_us"]) < MODEL_TOLERANCE, prefix
        assert measure.relative_difference(gm, values[f"{prefix}_difference_us"]) < DIFFERENCE_TOLERANCE, prefix


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_schematic_pairs_have_no_offset_and_run_at_the_stated_current(corner, corner_logs):
    values = readings(corner_logs[corner])
    for prefix in CELLS.values():
        assert abs(values[f"{prefix}_offset_mv"]) < 1e-6
        assert values[f"{prefix}_offset_current"] == pytest.approx(BIAS, rel=1e-4)


def test_halved_or_negated_gm_is_caught(corner_logs):
    values = readings(corner_logs["tt"])
    assert measure.relative_difference(values["n8_gm_us"] / 2, values["n8_model_gm_us"]) > MODEL_TOLERANCE
    with pytest.raises(measure.MeasureError, match="must both be positive"):
        measure.relative_difference(-values["n8_gm_us"], values["n8_difference_us"])


def hand_sigma_mv(cell, log):
    kind, w, l = size(cell)
    gm_over_id = readings(log)[f"{CELLS[cell]}_gm_over_id"]
    return mismatch.offset_sigma(kind, w, l, gm_over_id) * 1e3


def test_offset_sigma_over_fixed_seeds_matches_the_hand_sigma(tmp_path, corner_logs):
    figures = [f"{prefix}_offset_mv" for prefix in CELLS.values()]
    sigmas = schematic_bench.sample_sigmas(tmp_path, "pair_char", CELLS, schematic_bench.corners()["tt"], figures, SAMPLES)
    for cell, sigma in zip(CELLS, sigmas.values()):
        hand = hand_sigma_mv(cell, corner_logs["tt"])
        assert SIGMA_BAND[0] < sigma / hand < SIGMA_BAND[1], f"{cell}: {sigma:.3f} mV against {hand:.3f} mV calculated"


# sign-off rows

def rows():
    return schematic_bench.rows("pair_char")


def test_rows_name_only_printed_figures(corner_logs):
    schematic_bench.assert_rows_printed("pair_char", corner_logs["tt"], 4)


def test_gm_rows_stop_at_the_weak_inversion_ceiling():
    coldest = min(corner["temp"] for corner in schematic_bench.corners().values())
    ceiling = BIAS / (1.380649e-23 * (coldest + 273.15) / 1.602176634e-19) * 1e6
    gm_rows = [row for row in rows()["spec"] if row["unit"] == "uS"]
    assert len(gm_rows) == 2
    for row in gm_rows:
        assert row["max"] == round(ceiling) and row["stretch"]


def test_sigma_rows_bracket_the_hand_sigma(corner_logs):
    sigma_rows = [row for row in rows()["spec"] if row.get("statistic") == "sigma"]
    assert len(sigma_rows) == 2
    for row in sigma_rows:
        assert row["samples"] == SAMPLES and row["stretch"]
        hand = hand_sigma_mv(row["cell"], corner_logs["tt"])
        assert row["min"] == pytest.approx(SIGMA_BAND[0] * hand, abs=1e-3)
        assert row["max"] == pytest.approx(SIGMA_BAND[1] * hand, abs=1e-3)
