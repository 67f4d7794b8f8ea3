import math
import re
import tomllib
from pathlib import Path

import numpy
import pytest
import schematic_bench

from samsha import capacitance, kit, measure, netlist, sizing
from samsha.capacitance import CapacitanceError

ROOT = Path(__file__).resolve().parents[1]
SIZING = {name: params for kind, name, params in sizing.cells() if kind == "caparray"}
PREFIXES = {"caparray_bin4": "bin4", "caparray_cs": "cs", "caparray_ch1": "ch1", "caparray_ch4": "ch4", "caparray_cih": "cih"}
SIDE = SIZING["caparray_bin4"]["unit"] * 1e-6


def group_names(cell):
    """Figure name of each group of an array, in port order; an array of one group reads only its total."""
    counts = netlist.groups(SIZING[cell])
    if len(counts) == 1:
        return []
    if SIZING[cell]["switched"] == "top":
        return [f"top{index}" for index in range(len(counts))]
    if cell == "caparray_cs":
        bits = sizing.load("shaper")["code"]["bits"]
        return [f"bit{index}" for index in range(bits)] + [f"part{index}" for index in range(len(counts) - bits)]
    return [f"bit{index}" for index in range(len(counts))]


ARRAYS = {cell: (prefix, group_names(cell), netlist.groups(SIZING[cell])) for cell, prefix in PREFIXES.items()}
KIT_FILES = ["cornerCAP.lib", "capacitors_mod.lib", "capacitors_mod_mismatch.lib"]

# the schematic has no wiring, so only the print precision of 7 digits separates it from the
# hand figure, and 1e-4 still catches a missed temperature coefficient (2e-4 at 85 C)
TOLERANCE = 1e-4

# 99.9 % range of a sigma estimated from 30 samples, as in the stretch rows
SAMPLES = 30
SIGMA_BAND = (0.59, 1.45)


def corners():
    with (ROOT / "signoff" / "primitives.limits.toml").open("rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def cap_corner(corner):
    return corner.get("cap", "typ")


def group_counts():
    """{figure prefix: (unit count, active units of the array)} of every group that the bench reads alone."""
    return {f"{prefix}_{name}": (count, sum(counts))
            for prefix, names, counts in ARRAYS.values() for name, count in zip(names, counts)}


def top_loads():
    """Figures of every top plate's capacitance to vss."""
    return [f"{prefix}_{name}_vss_ff" for prefix, names, _ in ARRAYS.values() for name in names if name.startswith("top")] + \
        [f"{prefix}_top_vss_ff" for cell, (prefix, _, _) in ARRAYS.items() if SIZING[cell]["switched"] == "bottom"]


# hand calculation

def test_every_array_shares_one_unit():
    assert len({params["unit"] for params in SIZING.values()}) == 1


def test_bench_reads_every_array_of_the_sizing():
    assert set(PREFIXES) == set(SIZING)


def test_bench_instances_follow_the_ports():
    """A change of a group count in the sizing that the bench does not follow fails here, not in signoff."""
    instances = {}
    for line in (ROOT / "benches" / "caparray_char.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            instances[words[-1]] = [word.split("_", 1)[1] for word in words[1:-1]]
    for cell, params in SIZING.items():
        assert instances[cell] == netlist.ports("caparray", params), cell


def test_cs_names_split_the_code_from_the_parts():
    assert ARRAYS["caparray_cs"][1] == ["bit0", "bit1", "bit2", "part0", "part1", "part2"]
    assert ARRAYS["caparray_cih"][1] == ["top0", "top1", "top2"]
    assert ARRAYS["caparray_ch1"][1] == [] and ARRAYS["caparray_ch4"][1] == []


@pytest.mark.parametrize("corner, factor", [("typ", 1.0), ("bcs", 0.9), ("wcs", 1.1)])
def test_each_corner_matches_the_pcell_specification(corner, factor):
    rules = kit.rules()
    area = capacitance.number(rules["cmim_caspec"], "cmim_caspec")
    perimeter = capacitance.number(rules["cmim_cpspec"], "cmim_cpspec")
    expected = factor * area * SIDE * SIDE + perimeter * 4 * SIDE
    assert capacitance.capacitance(SIDE, SIDE, corner) == pytest.approx(expected, rel=1e-12)


def test_temperature_follows_the_model_coefficients():
    nominal = capacitance.capacitance(SIDE, SIDE, "typ")
    assert capacitance.capacitance(SIDE, SIDE, "typ", 27) == nominal
    assert capacitance.capacitance(SIDE, SIDE, "typ", 85) > nominal > capacitance.capacitance(SIDE, SIDE, "typ", -40)
    assert capacitance.capacitance(SIDE, SIDE, "typ", 85) / nominal - 1 < 3e-4


def test_unit_sigma_scales_with_the_inverse_side():
    assert capacitance.unit_sigma(SIDE, SIDE) == pytest.approx(0.01e-6 / SIDE, rel=1e-9)
    assert capacitance.unit_sigma(2 * SIDE, 2 * SIDE) == pytest.approx(0.005e-6 / SIDE, rel=1e-9)
    assert capacitance.unit_sigma(SIDE, SIDE, "wcs") == capacitance.unit_sigma(SIDE, SIDE)


def test_ratio_sigma_of_a_group():
    unit = capacitance.unit_sigma(SIDE, SIDE)
    assert capacitance.ratio_sigma(1, 15, SIDE, SIDE) == pytest.approx(unit * math.sqrt(14 / 15))
    assert capacitance.ratio_sigma(8, 15, SIDE, SIDE) == pytest.approx(unit * math.sqrt(1 / 8 - 1 / 15))
    assert capacitance.ratio_sigma(15, 15, SIDE, SIDE) == 0


@pytest.mark.parametrize("count, total", [(0, 15), (16, 15), (1.5, 15), (1, 14.5)])
def test_ratio_sigma_refuses_a_group_outside_the_array(count, total):
    with pytest.raises(CapacitanceError, match="not a whole part"):
        capacitance.ratio_sigma(count, total, SIDE, SIDE)


@pytest.mark.parametrize("read", [capacitance.capacitance, capacitance.unit_sigma])
def test_sides_just_past_the_kit_range_fail(read):
    least, greatest = capacitance.drawable_sides()
    assert read(least, least, "typ") > 0
    assert read(greatest, SIDE, "typ") > 0
    for side in (least * 0.999, greatest * 1.001, math.nan):
        with pytest.raises(CapacitanceError, match="outside the kit's cmim sides"):
            read(side, SIDE, "typ")
        with pytest.raises(CapacitanceError, match="outside the kit's cmim sides"):
            read(SIDE, side, "typ")


@pytest.mark.parametrize("rules, says", [
    ({"cmim_minLW": "1.14u"}, "gives no cmim_maxLW"),
    ({"cmim_minLW": "1.14x", "cmim_maxLW": "1m"}, "'1.14x' is not a number"),
])
def test_garbled_side_rules_fail(monkeypatch, rules, says):
    monkeypatch.setattr(kit, "rules", lambda: rules)
    with pytest.raises(CapacitanceError, match=says):
        capacitance.capacitance(SIDE, SIDE, "typ")


def test_unknown_corner_fails():
    with pytest.raises(CapacitanceError, match="expected one section cap_tt, found 0"):
        capacitance.capacitance(SIDE, SIDE, "tt")


@pytest.mark.parametrize("text, value", [("0.9*1.5E-15", 1.35e-15), ("40E-18", 40e-18), ("1.14u", 1.14e-6), ("27", 27)])
def test_numbers(text, value):
    assert capacitance.number(text, "test") == pytest.approx(value, rel=1e-15)


@pytest.mark.parametrize("text", ["40E-18x", "1.1*", "", "1e999", "cap_carea", "1.1+0.1", "sqrt(4)"])
def test_garbled_numbers_fail(text):
    with pytest.raises(CapacitanceError, match="is not a number"):
        capacitance.number(text, "test")


# garbled and missing kit files

@pytest.fixture
def models(tmp_path):
    return schematic_bench.copy_kit_files(tmp_path, KIT_FILES)


garble = schematic_bench.garble


def test_copied_files_read_like_the_kit(models):
    assert capacitance.capacitance(SIDE, SIDE, "wcs", models=models) == capacitance.capacitance(SIDE, SIDE, "wcs")
    assert capacitance.unit_sigma(SIDE, SIDE, "wcs", models=models) == capacitance.unit_sigma(SIDE, SIDE)


CMIM_PARAMETERS = ".param sf=1E-6\n.param ic=1E10\nR1 PLUS 1 r=55m"
AREA = ".param cap_carea = 1.1*1.5E-15\n"
INCLUDE = ".include capacitors_mod.lib\n"
WCS_SECTION = f"{AREA}.param cap_cpara  = 1.1\n\n{INCLUDE}.ENDL cap_wcs\n"


@pytest.mark.parametrize("name, old, new, says", [
    ("capacitors_mod.lib", "CJSW=40E-18", "CJSW=40E-18x", "'40E-18x' is not a number"),
    ("capacitors_mod.lib", "TC2=2E-9", "TC2=2E-9*", "'2E-9\\*' is not a number"),
    ("capacitors_mod.lib", " CJSW=40E-18", "", "model cmim_core, found 0"),
    ("capacitors_mod.lib", "CJSW=40E-18", "CJSW=40E-18 NARROW=0.1", "model cmim_core, found 0"),
    ("capacitors_mod.lib", "CJ=cap_carea", "CJ=1.5E-15", "model cmim_core, found 0"),
    ("capacitors_mod.lib", ".model cmim_core", ".model cmim_other", "model cmim_core, found 0"),
    ("capacitors_mod.lib", ".subckt cap_cmim", ".subckt cap_other", "subcircuit cap_cmim, found 0"),
    ("capacitors_mod.lib", CMIM_PARAMETERS, CMIM_PARAMETERS.replace("1E-6", "1E-6q"), "'1E-6q' is not a number"),
    ("capacitors_mod.lib", CMIM_PARAMETERS, CMIM_PARAMETERS.replace(".param sf=1E-6\n", ""), "sf in cap_cmim, found 0"),
    ("capacitors_mod.lib", "l=l/sf w=w/sf scale=1\n.else", "l=l w=w scale=1\n.else", "C1 of cap_cmim is not"),
    ("capacitors_mod.lib", "scale=1\n.else", "scale=2\n.else", "C1 of cap_cmim is not"),
    ("capacitors_mod.lib", "scale=1\n.endif", "scale=1 m=2\n.endif", "C1 of cap_cmim is not"),
    ("cornerCAP.lib", ".param cap_carea = 1.1*1.5E-15", ".param cap_carea = 1.1*", "'1.1\\*' is not a number"),
    ("cornerCAP.lib", WCS_SECTION, WCS_SECTION.replace(AREA, ""), "cap_carea in cap_wcs, found 0"),
    ("cornerCAP.lib", WCS_SECTION, WCS_SECTION.replace(INCLUDE, ""), ".include in cap_wcs, found 0"),
    ("cornerCAP.lib", INCLUDE, ".include capacitors_other.lib\n", "capacitors_other.lib is missing"),
    ("cornerCAP.lib", WCS_SECTION, WCS_SECTION.replace(".ENDL cap_wcs\n", ""), "section cap_wcs, found 0"),
    ("cornerCAP.lib", ".LIB cap_wcs\n", ".LIB cap_worst\n", "section cap_wcs, found 0"),
])
def test_garbled_kit_files_fail(models, name, old, new, says):
    garble(models / name, old, new)
    with pytest.raises(CapacitanceError, match=says):
        capacitance.capacitance(SIDE, SIDE, "wcs", models=models)


DRAW = "cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'"
SCALE = "scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'"
MISMATCH_PARAMETERS = ".param mm_ok=1\n.param sf=1E-6"


@pytest.mark.parametrize("name, old, new, says", [
    ("capacitors_mod_mismatch.lib", DRAW, "cap_carea_mm=1", "agauss line of cap_carea_mm, found 0"),
    ("capacitors_mod_mismatch.lib", DRAW, "cap_carea_mm='agauss(1, 0.01, 1)'", "agauss line of cap_carea_mm, found 0"),
    ("capacitors_mod_mismatch.lib", DRAW, DRAW.replace(": 1", ": 0"), "has no spread"),
    ("capacitors_mod_mismatch.lib", DRAW, DRAW.replace("0.01", "0.01x"), "'0.01x' is not a number"),
    ("capacitors_mod_mismatch.lib", MISMATCH_PARAMETERS, MISMATCH_PARAMETERS.replace("=1", "=0"), "no mismatch"),
    ("capacitors_mod_mismatch.lib", SCALE, "scale='cap_carea_mm**2'", "C1 of cap_cmim is not"),
    ("capacitors_mod_mismatch.lib", SCALE, SCALE.replace("1e12", "1e12x"), "'1e12x' is not a number"),
    ("capacitors_mod_mismatch.lib", f"{SCALE}\n.else", "scale=1\n.else", "C1 of cap_cmim is not"),
    ("cornerCAP.lib", "_mismatch.lib\n.ENDL cap_wcs_mismatch", ".lib\n.ENDL cap_wcs_mismatch", "draws no mismatch"),
    ("cornerCAP.lib", ".ENDL cap_wcs_mismatch", "", "section cap_wcs_mismatch, found 0"),
    ("cornerCAP.lib", ".ENDL cap_wcs_mismatch", ".ENDL cap_wcs", "section cap_wcs_mismatch, found 0"),
])
def test_garbled_mismatch_files_fail(models, name, old, new, says):
    garble(models / name, old, new)
    with pytest.raises(CapacitanceError, match=says):
        capacitance.unit_sigma(SIDE, SIDE, "wcs", models=models)


@pytest.mark.parametrize("name, read", [
    ("cornerCAP.lib", capacitance.capacitance),
    ("cornerCAP.lib", capacitance.unit_sigma),
    ("capacitors_mod.lib", capacitance.capacitance),
    ("capacitors_mod_mismatch.lib", capacitance.unit_sigma),
])
def test_missing_kit_file_fails(models, name, read):
    (models / name).unlink()
    with pytest.raises(CapacitanceError, match=f"{name} is missing"):
        read(SIDE, SIDE, "typ", models=models)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(CapacitanceError, match="nokit"):
        capacitance.capacitance(SIDE, SIDE, "typ", models=tmp_path / "nokit")


# bench on the schematic

def ngspice(folder, section, temp, seed=None, probes=()):
    """Run the bench in its own folder with the kit's models, the schematics and one thread."""
    folder.mkdir(parents=True)

    # the bench leaves models, temperature, seed and cells to signoff, so they are added here
    title, *body = (ROOT / "benches" / "caparray_char.sp").read_text().splitlines()
    header = [f".lib cornerCAP.lib {section}", f".temp {temp}", *(f".include {cell}.spice" for cell in ARRAYS)]
    if seed is not None:
        header.insert(0, f".option seed={seed}")
    ending = body.index(".endc")
    body[ending:ending] = [f"print {probe}" for probe in probes]
    deck = folder / "bench.sp"
    deck.write_text("\n".join([title, *header, *body]) + "\n")
    return schematic_bench.run(folder, deck, ARRAYS)


def unit_capacitances(log):
    """Capacitance of one unit in F, as read from every bit, part and total of the bench."""
    names = [f"{name}_ff" for name in group_counts()] + [f"{prefix}_total_ff" for prefix, _, _ in ARRAYS.values()]
    values = measure.figures(log, names)
    units = {name: values[f"{name}_ff"] / count * 1e-15 for name, (count, _) in group_counts().items()}
    for prefix, _, counts in ARRAYS.values():
        units[f"{prefix}_total"] = values[f"{prefix}_total_ff"] / sum(counts) * 1e-15
    return units


def disagreements(units, hand):
    return [f"{name}: {value * 1e15:.5f} fF against {hand * 1e15:.5f} fF calculated"
            for name, value in units.items() if abs(value / hand - 1) > TOLERANCE]


@pytest.fixture(scope="module")
def corner_logs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("caparray_char")
    return {name: ngspice(folder / name, f"cap_{cap_corner(corner)}", corner["temp"])
            for name, corner in corners().items()}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_unit_matches_the_hand_calculation(corner, corner_logs):
    setting = corners()[corner]
    hand = capacitance.capacitance(SIDE, SIDE, cap_corner(setting), setting["temp"])
    units = unit_capacitances(corner_logs[corner])
    assert len(units) == len(group_counts()) + len(ARRAYS)
    assert not disagreements(units, hand)


def test_corners_scale_the_unit(corner_logs):
    typical, slow, fast = (unit_capacitances(corner_logs[name])["bin4_bit3"] for name in ("tt", "ss", "ff"))
    assert slow / typical == pytest.approx(1.1, abs=0.01)
    assert fast / typical == pytest.approx(0.9, abs=0.01)


def test_schematic_has_no_ratio_error_and_no_top_plate_load(corner_logs):
    for log in corner_logs.values():
        ratios = measure.figures(log, [f"{name}_ratio_pct" for name in group_counts()])
        assert max(map(abs, ratios.values())) < 1e-9
        loads = measure.figures(log, top_loads())
        assert len(loads) == 7 and set(loads.values()) == {0}


def test_one_unit_just_past_the_tolerance_is_reported():
    hand = capacitance.capacitance(SIDE, SIDE, "typ")
    units = {"bin4_bit3": hand * (1 + 0.8 * TOLERANCE), "cih_top1": hand * (1 - 0.8 * TOLERANCE)}
    assert not disagreements(units, hand)
    units = {"bin4_bit3": hand * (1 + 1.2 * TOLERANCE), "cih_top1": hand * (1 - 0.8 * TOLERANCE)}
    assert [line.split(":")[0] for line in disagreements(units, hand)] == ["bin4_bit3"]
    units = {"bin4_bit3": hand * (1 + 0.8 * TOLERANCE), "cih_top1": hand * (1 - 1.2 * TOLERANCE)}
    assert [line.split(":")[0] for line in disagreements(units, hand)] == ["cih_top1"]


@pytest.mark.parametrize("old, new, says", [
    (r"bin4_bit3_ff = \S+", "bin4_bit3_ff = nan", "not finite"),
    (r"bin4_bit3_ff = \S+", "bin4_bit3_ff = 7.99646e+0x", "not a number"),
    (r"bin4_bit3_ff = \S+\n", "", "bin4_bit3_ff was not printed"),
    (r"(cs_total_ff = \S+\n)", r"\1\1", "printed 2 times"),
    (r"cih_top2_ff = \S+\n", "", "cih_top2_ff was not printed"),
    (r"cih_top1_ff = \S+", "cih_top1_ff = inf", "not finite"),
    (r"ch1_total_ff = \S+", "ch1_total_ff = 2.99e+0z", "not a number"),
])
def test_garbled_bench_output_fails(corner_logs, old, new, says):
    log, replaced = re.subn(old, new, corner_logs["tt"])
    assert replaced == 1
    with pytest.raises(measure.MeasureError, match=says):
        unit_capacitances(log)


def test_halved_bench_output_disagrees(corner_logs):
    log = re.sub(r"bin4_bit0_ff = (\S+)", lambda match: f"bin4_bit0_ff = {float(match[1]) / 2:e}", corner_logs["tt"])
    hand = capacitance.capacitance(SIDE, SIDE, "typ")
    assert [line.split(":")[0] for line in disagreements(unit_capacitances(log), hand)] == ["bin4_bit0"]


def test_each_top_plate_of_cih_is_read_alone(corner_logs):
    """cih_top1 comes from the second run, so a halved unit of top1 alone moves only its own figure."""
    hand = capacitance.capacitance(SIDE, SIDE, "typ")
    log = re.sub(r"cih_top1_ff = (\S+)", lambda match: f"cih_top1_ff = {float(match[1]) * 0.9:e}", corner_logs["tt"])
    assert [line.split(":")[0] for line in disagreements(unit_capacitances(log), hand)] == ["cih_top1"]


# mismatch

def unit_instances():
    """Probe of every active unit's capacitor, by the bench's instance names."""
    probes = []
    for cell, (prefix, _, _) in ARRAYS.items():
        for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
            name = line.split()[0].lower() if line.strip() else ""
            if re.fullmatch(r"xc\d+_\d+", name):
                probes.append(f"@c.x{prefix}.{name}.c1[capacitance]")
    return probes


def test_every_unit_draws_its_own_mismatch(tmp_path):
    probes = unit_instances()
    assert len(probes) == sum(sum(counts) for _, _, counts in ARRAYS.values())
    log = ngspice(tmp_path / "seed_1", "cap_typ_mismatch", 27, seed=1, probes=probes)
    values = numpy.array([float(value) for value in re.findall(r"\[capacitance\] = (\S+)", log)])
    assert values.size == len(probes)
    assert numpy.unique(values).size == values.size
    spread = values.std(ddof=1) / values.mean()
    assert SIGMA_BAND[0] < spread / capacitance.unit_sigma(SIDE, SIDE) < SIGMA_BAND[1]


def test_ratio_sigma_over_fixed_seeds_matches_the_hand_sigma(tmp_path):
    names = list(group_counts())
    ratios = []
    for seed in range(1, SAMPLES + 1):
        log = ngspice(tmp_path / f"seed_{seed}", "cap_typ_mismatch", 27, seed=seed)
        figures = measure.figures(log, [f"{name}_ratio_pct" for name in names])
        ratios.append([figures[f"{name}_ratio_pct"] for name in names])
    sigmas = numpy.array(ratios).std(axis=0, ddof=1)
    for name, sigma in zip(names, sigmas):
        hand = 100 * capacitance.ratio_sigma(*group_counts()[name], SIDE, SIDE)
        assert SIGMA_BAND[0] < sigma / hand < SIGMA_BAND[1], f"{name}: {sigma:.4f} % against {hand:.4f} % calculated"


# sign-off rows

def rows():
    return schematic_bench.rows("caparray_char")


def test_rows_name_only_printed_figures(corner_logs):
    schematic_bench.assert_rows_printed("caparray_char", corner_logs["tt"])


def test_capacitance_rows_hold_the_hand_figure_at_every_corner():
    counts = {name: count for name, (count, _) in group_counts().items()}
    counts |= {f"{prefix}_total": sum(numbers) for prefix, _, numbers in ARRAYS.values()}
    checked = 0
    for row in rows()["spec"]:
        name = row["figure"].split(".", 1)[1].removesuffix("_ff")
        if row["unit"] != "fF" or name not in counts:
            continue
        for corner in corners().values():
            hand = counts[name] * capacitance.capacitance(SIDE, SIDE, cap_corner(corner), corner["temp"]) * 1e15
            assert row["min"] < hand < row["max"], f"{row['name']} at {corner['name']}: {hand:.2f} fF"
        checked += 1
    assert checked == len(counts)


def test_sigma_rows_bracket_the_hand_sigma():
    sigma_rows = [row for row in rows()["spec"] if row.get("statistic") == "sigma"]
    assert len(sigma_rows) == len(group_counts())
    for row in sigma_rows:
        assert row["samples"] == SAMPLES and row["stretch"]
        name = row["figure"].split(".", 1)[1].removesuffix("_ratio_pct")
        hand = 100 * capacitance.ratio_sigma(*group_counts()[name], SIDE, SIDE)
        assert row["min"] == pytest.approx(SIGMA_BAND[0] * hand, abs=1e-4)
        assert row["max"] == pytest.approx(SIGMA_BAND[1] * hand, abs=1e-4)
