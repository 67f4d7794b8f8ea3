import math
import re

import pytest
import schematic_bench

from samsha import kit, measure, resistance, sizing
from samsha.resistance import ResistanceError

SIZING = sizing.load()["rppd"]
CELLS = {"rppd_20k": "20k", "rppd_200k": "200k"}
WIDTH = SIZING["rppd_20k"]["width"] * 1e-6
LENGTH = SIZING["rppd_20k"]["length"] * 1e-6
KIT_FILES = ["cornerRES.lib", "resistors_mod.lib"]

# the schematic has no wiring, so only the print precision of 7 digits and the model's own
# bias terms (under 1e-6 at 0.1 V) separate it from the hand figure
TOLERANCE = 1e-5
TC_TOLERANCE_PPM = 0.1

# the sweep's outer readings, printed by name for the tests
SWEEP = ["let r20k_cool = r20k[0]", "let r20k_warm = r20k[2]", "let r200k_cool = r200k[0]", "let r200k_warm = r200k[2]",
         "print r20k_cool r20k_warm r200k_cool r200k_warm"]


def res_corner(corner):
    return corner.get("res", "typ")


def hand(cell, corner, temp):
    """Resistance in ohm of a whole string, from the kit files."""
    params = SIZING[cell]
    return params["segments"] * resistance.resistance(params["width"] * 1e-6, params["length"] * 1e-6, corner, temp)


def hand_tc_ppm(cell, corner, temp):
    params = SIZING[cell]
    return resistance.temperature_coefficient(params["width"] * 1e-6, params["length"] * 1e-6, corner, temp) * 1e6


# hand calculation against the PCell's own figures

@pytest.mark.parametrize("corner, factor", [("typ", 1.0), ("bcs", 0.9), ("wcs", 1.1)])
def test_segment_matches_the_pcell_specification(corner, factor):
    rules = kit.rules()
    sheet = resistance.number(rules["rppdG2_rspec"], "rppdG2_rspec")
    offset = resistance.number(rules["rppdG2_lwd"], "rppdG2_lwd")
    end = resistance.number(rules["rppd_rzspec"], "rppd_rzspec")
    part = resistance.segment(WIDTH, LENGTH, corner)
    assert part.body == pytest.approx(factor * sheet * LENGTH / (WIDTH + 2 * offset), rel=1e-12)
    assert part.ends == pytest.approx(2 * end / WIDTH, rel=1e-12)
    assert part.tc1 == resistance.number(rules["rppd_tc1"], "rppd_tc1")
    assert part.tc2 == resistance.number(rules["rppd_tc2"], "rppd_tc2")
    assert part.tc1rc == resistance.number(rules["rppd_rztc1"], "rppd_rztc1")


def test_ends_carry_their_own_coefficient():
    part = resistance.segment(WIDTH, LENGTH, "typ")
    assert part.at(part.tnom) == part.body + part.ends
    warm = part.at(part.tnom + 10)
    assert warm == pytest.approx(part.body * (1 + 10 * part.tc1 + 100 * part.tc2) + part.ends * (1 + 10 * part.tc1rc))
    coefficient = resistance.temperature_coefficient(WIDTH, LENGTH, "typ", part.tnom)
    assert coefficient == pytest.approx((part.body * part.tc1 + part.ends * part.tc1rc) / (part.body + part.ends))
    assert 0 < coefficient < part.tc1


def test_temperature_coefficient_is_the_slope():
    temp, step = 85, 1e-3
    slope = (resistance.resistance(WIDTH, LENGTH, "wcs", temp + step)
             - resistance.resistance(WIDTH, LENGTH, "wcs", temp - step)) / (2 * step)
    coefficient = resistance.temperature_coefficient(WIDTH, LENGTH, "wcs", temp)
    assert coefficient == pytest.approx(slope / resistance.resistance(WIDTH, LENGTH, "wcs", temp), rel=1e-6)


@pytest.mark.parametrize("read", [resistance.segment, resistance.resistance])
def test_sides_just_past_the_kit_range_fail(read):
    rules = kit.rules()
    least_w, greatest_w, least_l, greatest_l = (resistance.number(rules[f"rppd_{name}"], name)
                                                for name in ("minW", "maxW", "minL", "maxL"))
    assert read(least_w, least_l, "typ")
    assert read(greatest_w, greatest_l, "typ")
    for side in (least_w * 0.999, greatest_w * 1.001, math.nan):
        with pytest.raises(ResistanceError, match="outside the kit's rppd range"):
            read(side, LENGTH, "typ")
    for side in (least_l * 0.999, greatest_l * 1.001, math.nan):
        with pytest.raises(ResistanceError, match="outside the kit's rppd range"):
            read(WIDTH, side, "typ")


def test_garbled_side_rule_fails(monkeypatch):
    monkeypatch.setattr(kit, "rules", lambda: {"rppd_minW": "0.5u", "rppd_maxW": "1m", "rppd_minL": "0.5q"})
    with pytest.raises(ResistanceError, match="'0.5q' is not a number"):
        resistance.segment(WIDTH, LENGTH, "typ")
    monkeypatch.setattr(kit, "rules", lambda: {"rppd_minW": "0.5u", "rppd_maxW": "1m", "rppd_minL": "0.5u"})
    with pytest.raises(ResistanceError, match="gives no rppd_maxL"):
        resistance.segment(WIDTH, LENGTH, "typ")


def test_unknown_corner_and_temperature_fail():
    with pytest.raises(ResistanceError, match="expected one section res_tt, found 0"):
        resistance.segment(WIDTH, LENGTH, "tt")
    with pytest.raises(ResistanceError, match="is not a number"):
        resistance.temperature_coefficient(WIDTH, LENGTH, "typ", math.nan)


# garbled and missing kit files

@pytest.fixture
def models(tmp_path):
    return schematic_bench.copy_kit_files(tmp_path, KIT_FILES)


garble = schematic_bench.garble


def test_copied_files_read_like_the_kit(models):
    assert resistance.segment(WIDTH, LENGTH, "wcs", models) == resistance.segment(WIDTH, LENGTH, "wcs")


WCS = "  .param rsh_rppd  = 286.0\n"


@pytest.mark.parametrize("name, old, new, says", [
    ("cornerRES.lib", WCS, WCS.replace("286.0", "286.0x"), "'286.0x' is not a number"),
    ("cornerRES.lib", WCS, "", "rsh_rppd in res_wcs, found 0"),
    ("cornerRES.lib", ".ENDL res_wcs\n", "", "section res_wcs, found 0"),
    ("cornerRES.lib", "resistors_mod.lib\n.ENDL res_wcs\n", "resistors_other.lib\n.ENDL res_wcs\n", "resistors_other.lib is missing"),
    ("resistors_mod.lib", "+weff=w+0.006e-6", "+weff=w*1.01", "weff of rppd is not w plus a number"),
    ("resistors_mod.lib", "+weff=w+0.006e-6", "+weff=w+0.006e-6z", "'0.006e-6z' is not a number"),
    ("resistors_mod.lib", "+leff=(b+1)*l+(2/kappa*weff+ps)*b", "+leff=l+0.1e-6", "leff of rppd is not"),
    ("resistors_mod.lib", "+rzspec=35e-6", "", "rppd gives no rzspec"),
    ("resistors_mod.lib", "+rz=rzspec/w-(postsim>0)*rqrc/w", "+rz=rzspec/weff", "rz of rppd is not"),
    ("resistors_mod.lib", "+postsim=0", "+postsim=1", "rz of rppd is not"),
    ("resistors_mod.lib", "res_rppd L=leff W=weff m=m", "res_rppd L=leff W=w m=m", "NR1 of rppd is not"),
    ("resistors_mod.lib", "+c1=1 c2=1\n+trise=trise\n+sw_et=sw_et\n+sw_mman=0",
     "+c1=1 c2=0\n+trise=trise\n+sw_et=sw_et\n+sw_mman=0", "NR1 of rppd is not"),
    ("resistors_mod.lib", "NR1 1 bn 2 dt res_rppd", "NR2 1 bn 2 dt res_rppd", "element NR1 of rppd, found 0"),
    ("resistors_mod.lib", ".model res_rppd r3_cmc\n+rsh=rsh_rppd", ".model res_rppd r3_cmc\n+rsh=260", "rsh = rsh_rppd"),
    ("resistors_mod.lib", "+xw=0.006\n+rc=rz", "+xw=0.006\n+xl=0.01\n+rc=rz", "sets xl"),
    ("resistors_mod.lib", "+xw=0.006\n+rc=rz", "+rc=rz", "res_rppd gives no xw"),
    ("resistors_mod.lib", "+xw=0.006\n+rc=rz", "+xw=0.006\n+xw=0.007\n+rc=rz", "gives xw twice"),
    ("resistors_mod.lib", "+tc1rc=-950e-6", "+tc1rc=-950e-6x", "'-950e-6x' is not a number"),
    ("resistors_mod.lib", ".model res_rppd r3_cmc", ".model res_other r3_cmc", "model res_rppd, found 0"),
    ("resistors_mod.lib", ".subckt rppd 1 2 bn", ".subckt rppd_other 1 2 bn", "subcircuit rppd, found 0"),
])
def test_garbled_kit_files_fail(models, name, old, new, says):
    garble(models / name, old, new)
    with pytest.raises(ResistanceError, match=says):
        resistance.segment(WIDTH, LENGTH, "wcs", models)


def test_tnom_of_the_model_card_wins(models):
    garble(models / "resistors_mod.lib", "+tc1rc=-950e-6", "+tc1rc=-950e-6\n+tnom=25")
    assert resistance.segment(WIDTH, LENGTH, "typ", models).tnom == 25


@pytest.mark.parametrize("name", KIT_FILES)
def test_missing_kit_file_fails(models, name):
    (models / name).unlink()
    with pytest.raises(ResistanceError, match=f"{name} is missing"):
        resistance.segment(WIDTH, LENGTH, "typ", models)


def test_missing_or_garbled_model_source_fails(tmp_path):
    with pytest.raises(ResistanceError, match="r3_cmc.va is missing"):
        resistance.default_tnom(tmp_path / "r3_cmc.va")
    source = tmp_path / "r3_cmc.va"
    source.write_text('`MPRcc( tnom      ,  27.0x     ,"degC"      ,-250.0,1000.0, "nominal")\n')
    with pytest.raises(ResistanceError, match="'27.0x' is not a number"):
        resistance.default_tnom(source)
    source.write_text("")
    with pytest.raises(ResistanceError, match="default of tnom, found 0"):
        resistance.default_tnom(source)


# bench on the schematic

@pytest.fixture(scope="module")
def corner_logs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rppd_char")
    return {name: schematic_bench.bench(folder / name, "rppd_char", CELLS, corner, control=SWEEP)
            for name, corner in schematic_bench.corners().items()}


def disagreements(values, corner, temp):
    """Each string's reading in ohm against the hand figure, beyond the tolerance."""
    return [f"{cell}: {value:.2f} ohm against {hand(cell, corner, temp):.2f} ohm calculated"
            for cell, value in values.items() if abs(value / hand(cell, corner, temp) - 1) > TOLERANCE]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_resistance_matches_the_hand_calculation(corner, corner_logs):
    setting = schematic_bench.corners()[corner]
    figures = measure.figures(corner_logs[corner], [f"rppd_{suffix}_kohm" for suffix in CELLS.values()])
    values = {cell: figures[f"rppd_{suffix}_kohm"] * 1e3 for cell, suffix in CELLS.items()}
    assert not disagreements(values, res_corner(setting), setting["temp"])


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_sweep_reaches_ten_kelvin_either_side(corner, corner_logs):
    setting = schematic_bench.corners()[corner]
    names = [f"r{suffix}_{side}" for suffix in CELLS.values() for side in ("cool", "warm")]
    figures = measure.figures(corner_logs[corner], names)
    for offset, side in ((-10, "cool"), (10, "warm")):
        values = {cell: figures[f"r{suffix}_{side}"] for cell, suffix in CELLS.items()}
        assert not disagreements(values, res_corner(setting), setting["temp"] + offset)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_temperature_coefficient_matches_the_model(corner, corner_logs):
    setting = schematic_bench.corners()[corner]
    figures = measure.figures(corner_logs[corner], [f"rppd_{suffix}_tc_ppm" for suffix in CELLS.values()])
    for cell, suffix in CELLS.items():
        calculated = hand_tc_ppm(cell, res_corner(setting), setting["temp"])
        assert abs(figures[f"rppd_{suffix}_tc_ppm"] - calculated) < TC_TOLERANCE_PPM, f"{cell} at {corner}"


def test_one_string_just_past_the_tolerance_is_reported():
    exact = {cell: hand(cell, "typ", 27) for cell in CELLS}
    assert not disagreements({cell: value * (1 + 0.8 * TOLERANCE) for cell, value in exact.items()}, "typ", 27)
    values = {"rppd_20k": exact["rppd_20k"] * (1 + 1.2 * TOLERANCE), "rppd_200k": exact["rppd_200k"] * (1 - 0.8 * TOLERANCE)}
    assert [line.split(":")[0] for line in disagreements(values, "typ", 27)] == ["rppd_20k"]
    values = {"rppd_20k": exact["rppd_20k"] * (1 + 0.8 * TOLERANCE), "rppd_200k": exact["rppd_200k"] * (1 - 1.2 * TOLERANCE)}
    assert [line.split(":")[0] for line in disagreements(values, "typ", 27)] == ["rppd_200k"]


def test_halved_reading_and_swapped_coefficient_are_caught(corner_logs):
    log = re.sub(r"rppd_20k_kohm = (\S+)", lambda match: f"rppd_20k_kohm = {float(match[1]) / 2:e}", corner_logs["tt"])
    value = measure.figures(log, ["rppd_20k_kohm"])["rppd_20k_kohm"] * 1e3
    assert disagreements({"rppd_20k": value}, "typ", 27)
    coefficient = measure.figures(corner_logs["tt"], ["rppd_20k_tc_ppm"])["rppd_20k_tc_ppm"]
    assert abs(-coefficient - hand_tc_ppm("rppd_20k", "typ", 27)) > TC_TOLERANCE_PPM


# sign-off rows

def rows():
    return schematic_bench.rows("rppd_char")


def test_rows_name_only_printed_figures(corner_logs):
    schematic_bench.assert_rows_printed("rppd_char", corner_logs["tt"], 4)


def test_rows_hold_the_hand_figures_at_every_corner():
    for row in rows()["spec"]:
        cell = row["cell"]
        read = hand_tc_ppm if row["unit"] == "ppm/K" else lambda *args: hand(*args) / 1e3
        figures = [read(cell, res_corner(corner), corner["temp"]) for corner in schematic_bench.corners().values()]
        assert row["min"] < min(figures) and max(figures) < row["max"], row["name"]

        # the room left for wiring is 1 % of the resistance and 10 ppm/K of the coefficient
        room = 10 if row["unit"] == "ppm/K" else 0.01 * max(figures)
        assert min(figures) - row["min"] < 1.2 * room and row["max"] - max(figures) < 1.2 * room, row["name"]
