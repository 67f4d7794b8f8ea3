import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from samsha import build, centroid, netlist, rules, sizing
from samsha.layout import caparray, draw

ROOT = Path(__file__).resolve().parent.parent
ARRAYS = [entry for entry in sizing.cells() if entry[0] == "caparray"]


# placement plan

def assert_centred(placed, counts):
    rows, columns = centroid.shape(sum(counts))
    assert sorted(placed) == [(row, column) for row in range(rows) for column in range(columns)]
    assert Counter(placed.values()) == {index: count for index, count in enumerate(counts)}
    for index, count in enumerate(counts):
        cells = [cell for cell, group in placed.items() if group == index]
        assert 2 * sum(row for row, _ in cells) == count * (rows - 1)
        assert 2 * sum(column for _, column in cells) == count * (columns - 1)


@pytest.mark.parametrize("counts", [[1, 2, 4, 8], [4, 2, 2, 4], [1, 2], [1, 2, 4], [3, 4, 8], [2, 2], [8, 4, 2, 1],
                                    [1, 2, 4, 4, 2, 2], [3], [5, 5, 5], [3, 3, 3], [7, 7, 7], [3, 3, 1], [1, 3, 5],
                                    [5, 5, 5, 5, 5], [4, 4, 4], [6, 6, 6]])
def test_every_group_is_centred(counts):
    assert_centred(centroid.plan(counts), counts)


def test_three_odd_groups_of_the_hand_plan_are_centred():
    rows = ["AABCB", "CBCAC", "BCABA"]
    placed = {(row, column): "ABC".index(kind) for row, line in enumerate(rows) for column, kind in enumerate(line)}
    assert_centred(placed, [5, 5, 5])


def test_single_unit_takes_the_centre():
    placed = centroid.plan([1, 2, 4, 4, 2, 2])
    assert placed[(1, 2)] == 0
    placed = centroid.plan([3, 1, 3])
    assert placed[(0, 3)] == 1


def test_largest_group_spans_the_array():
    placed = centroid.plan([1, 2, 4, 8])
    rows, columns = centroid.shape(15)
    msb = [cell for cell, group in placed.items() if group == 3]
    assert {row for row, _ in msb} == set(range(rows))
    assert {column for _, column in msb} == set(range(columns))


@pytest.mark.parametrize("counts", [[1, 1, 2], [1, 3, 4], [1, 3], [0, 2], []])
def test_groups_without_a_common_centroid_fail(counts):
    with pytest.raises(ValueError):
        centroid.plan(counts)


@pytest.mark.parametrize("counts, says", [
    ([3, 3], "the 2 x 3 grid has no centre cell"),
    ([5, 5, 2], "the 3 x 4 grid has no centre cell"),
    ([1, 1, 1], "group 1 holds one unit and the centre cell is taken by group 0"),
    ([5, 1, 1, 2], "group 2 holds one unit"),
    ([3, 3, 3, 3, 3], "the 3 x 5 grid has no free cells for the odd groups 3 and 4"),
])
def test_odd_groups_that_cannot_be_placed_are_named(counts, says):
    with pytest.raises(ValueError, match=says):
        centroid.plan(counts)


def test_counts_are_bits_then_fixed_groups():
    assert centroid.counts(4) == [1, 2, 4, 8]
    assert centroid.counts(0, [4, 2, 2, 4]) == [4, 2, 2, 4]
    assert centroid.counts(2, [3]) == [1, 2, 3]
    for bits, fixed in ((0, []), (2, [0]), (1, [-1])):
        with pytest.raises(ValueError):
            centroid.counts(bits, fixed)


def test_grid_is_as_square_as_the_count_allows():
    assert centroid.shape(15) == (3, 5)
    assert centroid.shape(12) == (3, 4)
    assert centroid.shape(16) == (4, 4)
    assert centroid.shape(7) == (1, 7)
    assert centroid.dummy_count([1, 2, 4, 8]) == 20
    assert centroid.dummy_count([4, 2, 2, 4]) == 18


# sizes

@pytest.mark.parametrize("unit, match", [(1.13, "MIM"), (75.01, "MIM"), (8.115, "10 nm")])
def test_unit_outside_the_rules_fails(unit, match):
    with pytest.raises(ValueError, match=match):
        caparray.CapArraySize(unit, 4)


def test_unit_at_the_rules_is_drawn():
    caparray.CapArraySize(1.14, 2)
    caparray.CapArraySize(75.0, 2)


# groups from the shaper's sizing

def shaper_copy(tmp_path, old=None, new=None):
    """A copy of both sizing files, with one text of sizing/shaper.toml replaced."""
    copy = tmp_path / "root"
    shutil.copytree(ROOT / "sizing", copy / "sizing")
    if old is not None:
        path = copy / "sizing" / "shaper.toml"
        text, replaced = re.subn(old, new, path.read_text(), count=1, flags=re.MULTILINE)
        assert replaced == 1
        path.write_text(text)
    return copy


def arrays_of(root):
    return {name: params for kind, name, params in sizing.cells(root=root) if kind == "caparray"}


def test_shaper_arrays_follow_the_shaper_sizing():
    shaper = sizing.load("shaper")
    units, code = shaper["units"], shaper["code"]
    scale = units["cs_parts"][3] // code["nominal"]
    arrays = arrays_of(ROOT)
    assert arrays["caparray_cs"]["groups"] == [scale * 2**bit for bit in range(code["bits"])] + units["cs_parts"][:3]
    assert arrays["caparray_cs"]["groups"] == [1, 2, 4, 4, 2, 2]
    assert arrays["caparray_ch1"]["groups"] == [units["ch1"]]
    assert arrays["caparray_ch4"]["groups"] == [units["ch4"]]
    assert arrays["caparray_cih"]["groups"] == [units["cih"]] * 3
    assert arrays["caparray_bin4"]["groups"] == [1, 2, 4, 8]
    assert [params["switched"] for params in arrays.values()] == ["bottom", "bottom", "bottom", "bottom", "top"]


def test_a_patch_of_cs_parts_changes_what_is_drawn(tmp_path):
    root = shaper_copy(tmp_path, r"^cs_parts = .*$", "cs_parts = [4, 2, 2, 8]")
    params = arrays_of(root)["caparray_cs"]
    assert params["groups"] == [2, 4, 8, 4, 2, 2]
    _, cell = build.draw_cell("caparray", "caparray_cs", params)
    units = [instance for instance in cell.each_inst() if instance.cell.name.startswith("cmim")]
    assert len(units) == 22 + centroid.dummy_count(params["groups"])
    assert netlist.ports("caparray", params) == ["top"] + [f"bot{index}" for index in range(6)] + ["vss"]


@pytest.mark.parametrize("old, new, says", [
    (r"^cs_parts = .*$", "cs_parts = [4, 2, 2, 6]", r"cs_parts\[3\] of sizing/shaper.toml \(6\) is not a whole multiple"),
    (r"^cs_parts = .*$", "cs_parts = [4, 2, 2, 2]", r"cs_parts\[3\] of sizing/shaper.toml \(2\) is not a whole multiple"),
    (r"^nominal = .*$", "nominal = 3", r"cs_parts\[3\] of sizing/shaper.toml \(4\) is not a whole multiple"),
    (r"^cs_parts = .*$", "cs_parts = [4, 2, 2]", "must list four parts"),
    (r"^cs_parts = .*$", "cs_parts = [4, 2.5, 2, 4]", r"cs_parts\[1\] of sizing/shaper.toml must be a whole count"),
    (r"^cs_parts = .*$", "", "gives no cs_parts"),
    (r"^ch4 = .*$", "ch4 = 0", r"\[units\] ch4 of sizing/shaper.toml must be a whole count"),
    (r"^cih = .*$", 'cih = "5"', r"\[units\] cih of sizing/shaper.toml must be a whole count"),
    (r"^nominal = .*$", "", "gives no nominal"),
    (r"^fixed = 0$", "fixed = 1", "is not the whole fourth part of Cs"),
    (r'^target = "part4"$', 'target = "ch"', "is not the whole fourth part of Cs"),
])
def test_garbled_shaper_sizing_fails(tmp_path, old, new, says):
    root = shaper_copy(tmp_path, old, new)
    with pytest.raises(sizing.SizingError, match=says):
        sizing.cells(root=root)


def test_missing_shaper_sizing_fails(tmp_path):
    root = shaper_copy(tmp_path)
    (root / "sizing" / "shaper.toml").unlink()
    with pytest.raises(FileNotFoundError):
        sizing.cells(root=root)


def test_unknown_shaper_array_fails():
    with pytest.raises(sizing.SizingError, match="no shaper array named 'ch2'"):
        sizing.shaper_groups("ch2", sizing.load("shaper"))


def test_ports_follow_the_switched_plate():
    arrays = arrays_of(ROOT)
    assert netlist.ports("caparray", arrays["caparray_cs"]) == ["top", "bot0", "bot1", "bot2", "bot3", "bot4", "bot5", "vss"]
    assert netlist.ports("caparray", arrays["caparray_ch1"]) == ["top", "bot0", "vss"]
    assert netlist.ports("caparray", arrays["caparray_ch4"]) == ["top", "bot0", "vss"]
    assert netlist.ports("caparray", arrays["caparray_cih"]) == ["top0", "top1", "top2", "bot", "vss"]
    assert netlist.ports("caparray", arrays["caparray_bin4"]) == ["top", "bot0", "bot1", "bot2", "bot3", "vss"]


def test_switched_plate_is_checked():
    with pytest.raises(ValueError, match="switched plate 'middle'"):
        caparray.CapArraySize(8.11, 0, (5, 5, 5), "middle")
    assert caparray.switched_plate("caparray_cih") == "top"
    assert caparray.switched_plate("caparray_cs") == "bottom"
    assert caparray.switched_plate("not_in_the_sizing") == "bottom"


# drawn cells

@pytest.mark.parametrize("kind, name, params", ARRAYS)
def test_every_unit_and_dummy_is_drawn(kind, name, params):
    _, cell = build.draw_cell(kind, name, params)
    counts = netlist.groups(params)
    side = params["unit"]
    units = []
    for instance in cell.each_inst():
        if instance.cell.name.startswith("cmim"):
            units.append(instance)
    assert len(units) == sum(counts) + centroid.dummy_count(counts)
    mims = draw.boxes_on(units[0].cell, "MIM.drawing")
    assert mims == [(0.0, 0.0, side, side)]


@pytest.mark.parametrize("kind, name, params", ARRAYS)
def test_schematic_counts_follow_the_sizing(kind, name, params):
    text = netlist.subcircuit(kind, name, params)
    counts = netlist.groups(params)
    for index, count in enumerate(counts):
        plates = f" top{index} bot " if params["switched"] == "top" else f" top bot{index} "
        assert sum(1 for line in text.splitlines() if line.startswith(f"XC{index}_") and plates in line) == count
    assert f"m={centroid.dummy_count(counts)}" in text


@pytest.mark.parametrize("kind, name, params", ARRAYS)
def test_committed_schematic_is_the_written_one(kind, name, params):
    assert (ROOT / "cells" / f"{name}.spice").read_text() == netlist.subcircuit(kind, name, params)


# own layout rule on the drawn arrays and on the planted bugs

def built(tmp_path, patch_name=None, cell="caparray_bin4"):
    """A copy of the package, patched if asked, and the GDS of one array built from it."""
    copy = tmp_path / "repo"
    for name in ("samsha", "sizing", "tests/faults"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    if patch_name:
        patch = (copy / "tests/faults" / patch_name).read_text()
        subprocess.run(["patch", "-p1"], cwd=copy, input=patch, text=True, check=True, capture_output=True)
    result = run(copy, "samsha.build", "gds", cell, "--out", "gds")
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def run(folder, *args):
    return subprocess.run([sys.executable, "-m", *args], cwd=folder, text=True, capture_output=True, timeout=120)


@pytest.mark.parametrize("kind, name, params", ARRAYS)
def test_drawn_arrays_pass_the_rule(tmp_path, kind, name, params):
    layout, cell = build.draw_cell(kind, name, params)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    assert rules.main(["array", str(path)]) == 0
    assert rules.main(["guard", str(path)]) == 0


def test_msb_off_centre_fails_the_rule(tmp_path):
    copy = built(tmp_path, "caparray_msb_off_centre.patch")
    result = run(copy, "samsha.rules", "array", "gds/caparray_bin4.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    failures = [line for line in result.stdout.splitlines() if line.startswith("caparray_bin4: (")]
    assert failures and all("centroid of group bot" in line for line in failures)
    assert "centroid of group bot3 " in result.stdout


def test_array_without_dummies_fails_the_rule(tmp_path):
    copy = built(tmp_path, "caparray_no_dummies.patch")
    result = run(copy, "samsha.rules", "array", "gds/caparray_bin4.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    boundary = [line for line in result.stdout.splitlines() if "boundary is not a dummy" in line]
    assert len(boundary) == 12


def test_cih_group_off_centre_fails_the_rule(tmp_path):
    copy = built(tmp_path, "caparray_cih_group_off_centre.patch", "caparray_cih")
    result = run(copy, "samsha.rules", "array", "gds/caparray_cih.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    failures = [line for line in result.stdout.splitlines() if line.startswith("caparray_cih: (")]
    assert failures and all("centroid of group top" in line for line in failures)
    assert "centroid of group top1 " in result.stdout
    assert "bot" not in result.stdout


def test_cih_is_told_apart_by_its_top_plates(tmp_path):
    """The drawn caparray_cih passes, and its three groups are the top plates over one bottom plate."""
    copy = built(tmp_path, cell="caparray_cih")
    assert run(copy, "samsha.rules", "array", "gds/caparray_cih.gds").returncode == 0
    layout, cell = rules.load(copy / "gds" / "caparray_cih.gds")
    l2n, conductors = rules.extract(cell)
    plates = Counter()
    for polygon in rules.region(cell, "MIM.drawing").merged().each():
        centre = polygon.bbox().center()
        top, bottom = (l2n.probe_net(conductors[layer], centre).name for layer in ("MIM", "Metal5"))
        plates[top, bottom] += 1
    assert plates == {("top0", "bot"): 5, ("top1", "bot"): 5, ("top2", "bot"): 5, ("vss", "vss"): 20}
