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

@pytest.mark.parametrize("counts", [[1, 2, 4, 8], [4, 2, 2, 4], [1, 2], [1, 2, 4], [3, 4, 8], [2, 2], [8, 4, 2, 1]])
def test_every_group_is_centred(counts):
    placed = centroid.plan(counts)
    rows, columns = centroid.shape(sum(counts))
    assert sorted(placed) == [(row, column) for row in range(rows) for column in range(columns)]
    assert Counter(placed.values()) == {index: count for index, count in enumerate(counts)}
    for index, count in enumerate(counts):
        cells = [cell for cell, group in placed.items() if group == index]
        assert 2 * sum(row for row, _ in cells) == count * (rows - 1)
        assert 2 * sum(column for _, column in cells) == count * (columns - 1)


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
        assert sum(1 for line in text.splitlines() if line.startswith(f"XC{index}_") and f" bot{index} " in line) == count
    assert f"m={centroid.dummy_count(counts)}" in text


# own layout rule on the drawn arrays and on the planted bugs

def built(tmp_path, patch_name=None):
    """A copy of the package, patched if asked, and the GDS of caparray_ch4 built from it."""
    copy = tmp_path / "repo"
    for name in ("samsha", "sizing", "tests/faults"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    if patch_name:
        patch = (copy / "tests/faults" / patch_name).read_text()
        subprocess.run(["patch", "-p1"], cwd=copy, input=patch, text=True, check=True, capture_output=True)
    result = run(copy, "samsha.build", "gds", "caparray_ch4", "--out", "gds")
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
    result = run(copy, "samsha.rules", "array", "gds/caparray_ch4.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    failures = [line for line in result.stdout.splitlines() if line.startswith("caparray_ch4: (")]
    assert failures and all("centroid of group bot" in line for line in failures)
    assert "centroid of group bot3 " in result.stdout


def test_array_without_dummies_fails_the_rule(tmp_path):
    copy = built(tmp_path, "caparray_no_dummies.patch")
    result = run(copy, "samsha.rules", "array", "gds/caparray_ch4.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    boundary = [line for line in result.stdout.splitlines() if "boundary is not a dummy" in line]
    assert len(boundary) == 12
