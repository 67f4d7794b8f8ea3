import random
import shutil
import subprocess
import sys
from pathlib import Path

import pya
import pytest

from samsha import build, kit, rules, sizing
from samsha.layout import draw, guardring

ROOT = Path(__file__).resolve().parent.parent
INNER = (0.0, 0.0, 4.0, 4.0)
GAP = (3.9, 2.0, 5.0, 2.3)


def write(layout, path):
    layout.write(str(path))
    return str(path)


def cut(cell, box, names=()):
    """Remove a box from the cell's own shapes on the named layers, or on every layer."""
    layout = cell.layout()
    window = pya.Region(pya.DBox(*box).to_itype(layout.dbu))
    indexes = [draw.layer_index(layout, name) for name in names] or layout.layer_indexes()
    for index in indexes:
        remaining = pya.Region(cell.shapes(index)) - window
        cell.shapes(index).clear()
        cell.shapes(index).insert(remaining)


def ringed(name, kind="ptap", model="nmos"):
    """A transistor at (1.5, 1.5) inside a tap ring around INNER."""
    layout = kit.new_layout()
    cell = layout.create_cell(name)
    guardring.ring(cell, kind, INNER)
    draw.place(cell, kit.pcell(layout, model, w="1u", l="0.13u", ng=1), 1.5, 1.5)
    return layout, cell


def bare(name):
    layout = kit.new_layout()
    cell = layout.create_cell(name)
    draw.place(cell, kit.pcell(layout, "nmos", w="1u", l="0.13u", ng=1), 10.0, 20.0)
    return layout, cell


def check(path, *more):
    return rules.main(["guard", path, *more])


# clean cells

@pytest.mark.parametrize("kind, name, params", sizing.cells("primitives"), ids=lambda value: str(value))
def test_primitive_cells_pass(tmp_path, capsys, kind, name, params):
    path = build.write_gds(kind, name, params, tmp_path)
    assert check(str(path)) == 0
    assert capsys.readouterr().out.strip() == "rules: clean (1 cells)"


@pytest.mark.parametrize("kind, model", [("ptap", "nmos"), ("ntap", "pmos")])
def test_both_ring_kinds_pass(tmp_path, kind, model):
    layout, cell = ringed("one", kind, model)
    assert check(write(layout, tmp_path / "one.gds")) == 0


@pytest.mark.parametrize("model, device", [("rppd", "resistor body"), ("cmim", "MIM")])
def test_passive_devices_need_a_ring(tmp_path, capsys, model, device):
    layout = kit.new_layout()
    cell = layout.create_cell("passive")
    draw.place(cell, kit.pcell(layout, model), 2.0, 2.0)
    assert check(write(layout, tmp_path / "bare.gds")) == 1
    assert f"{device} is not inside a closed tap ring" in capsys.readouterr().out
    guardring.ring(cell, "ptap", (0.0, 0.0, 12.0, 12.0))
    assert check(write(layout, tmp_path / "ringed.gds")) == 0


@pytest.mark.parametrize("kind, model", [("ntap", "nmos"), ("ptap", "pmos")])
def test_ring_of_the_wrong_kind_fails(tmp_path, capsys, kind, model):
    layout, cell = ringed("swapped", kind, model)
    if model == "pmos":
        draw.box(cell, "NWell.drawing", 1.0, 1.0, 3.0, 3.5)
    path = tmp_path / "swapped.gds"
    layout.write(str(path))
    assert check(str(path)) == 1
    assert f"{model} gate is not inside a closed tap ring" in capsys.readouterr().out


@pytest.mark.parametrize("kind, model, layer", [("ptap", "nmos", "pSD.drawing"), ("ntap", "pmos", "NWell.drawing")])
def test_ring_without_implant_is_no_tap(tmp_path, kind, model, layer):
    layout, cell = ringed("one", kind, model)
    cell.shapes(draw.layer_index(layout, layer)).clear()
    assert check(write(layout, tmp_path / "one.gds")) == 1


# broken rings

def test_ring_with_one_gap_fails(tmp_path, capsys):
    layout, cell = ringed("gap")
    cut(cell, GAP)
    assert check(write(layout, tmp_path / "gap.gds")) == 1
    assert "nmos gate is not inside a closed tap ring" in capsys.readouterr().out


@pytest.mark.parametrize("layer", ["Activ.drawing", "Metal1.drawing"])
def test_gap_on_one_layer_fails(tmp_path, layer):
    layout, cell = ringed("gap")
    cut(cell, GAP, [layer])
    assert check(write(layout, tmp_path / "gap.gds")) == 1


@pytest.mark.parametrize("layer, device", [("GatPoly.drawing", "nmos gate"), ("MIM.drawing", "MIM")])
def test_device_straddling_the_ring_fails(tmp_path, capsys, layer, device):
    layout = kit.new_layout()
    cell = layout.create_cell("straddle")
    guardring.ring(cell, "ptap", INNER)
    draw.box(cell, "Activ.drawing", 2.0, 1.0, 6.0, 3.0)
    draw.box(cell, layer, 2.5, 1.5, 5.5, 2.5)
    assert check(write(layout, tmp_path / "straddle.gds")) == 1
    assert f"{device} is only partly inside a closed tap ring" in capsys.readouterr().out


@pytest.mark.parametrize("overhang, expected", [(0.0, 0), (0.005, 1)])
def test_device_at_the_ring_edge(tmp_path, overhang, expected):
    layout = kit.new_layout()
    cell = layout.create_cell("edge")
    guardring.ring(cell, "ptap", INNER)
    draw.box(cell, "MIM.drawing", 1.0, 1.0, 4.0 + overhang, 3.0)
    assert check(write(layout, tmp_path / "edge.gds")) == expected


def test_ring_around_some_fingers_fails(tmp_path, capsys):
    layout = kit.new_layout()
    cell = layout.create_cell("fingers")
    guardring.ring(cell, "ptap", INNER)
    draw.place(cell, kit.pcell(layout, "nmos", w="4u", l="0.13u", ng=4), 2.8, 1.0)
    assert check(write(layout, tmp_path / "fingers.gds")) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "rules: 2 failures in 1 cells"
    assert all("nmos gate" in line for line in lines[:-1])


def test_device_without_ring_fails_with_cell_and_place(tmp_path, capsys):
    layout, cell = bare("lonely")
    gate = (pya.Region(cell.begin_shapes_rec(draw.layer_index(layout, "GatPoly.drawing")))
            & pya.Region(cell.begin_shapes_rec(draw.layer_index(layout, "Activ.drawing"))))
    centre = gate.bbox().to_dtype(layout.dbu).center()
    assert check(write(layout, tmp_path / "lonely.gds")) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        f"lonely: ({centre.x:.3f}, {centre.y:.3f}): nmos gate is not inside a closed tap ring (ptap)",
        "rules: 1 failures in 1 cells",
    ]
    assert 10.0 < centre.x < 11.0 and 20.0 < centre.y < 21.0


def test_one_ring_does_not_cover_a_second_device(tmp_path, capsys):
    layout, cell = ringed("two")
    draw.place(cell, kit.pcell(layout, "pmos", w="1u", l="0.13u", ng=1), 8.0, 1.5)
    assert check(write(layout, tmp_path / "two.gds")) == 1
    assert "pmos gate is not inside" in capsys.readouterr().out


# unreadable input

def test_missing_file_cannot_be_read(tmp_path, capsys):
    assert check(str(tmp_path / "absent.gds")) == 2
    assert "file is missing" in capsys.readouterr().out


@pytest.mark.parametrize("content", [b"", random.Random(1).randbytes(4096)], ids=["empty", "random"])
def test_garbled_file_cannot_be_read(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    assert check(str(path)) == 2


def test_layout_without_cells_cannot_be_read(tmp_path, capsys):
    assert check(write(pya.Layout(), tmp_path / "empty.gds")) == 2
    assert "no top cell" in capsys.readouterr().out


def test_cell_without_device_cannot_be_read(tmp_path, capsys):
    layout = kit.new_layout()
    guardring.ring(layout.create_cell("ring"), "ptap", INNER)
    assert check(write(layout, tmp_path / "ring.gds")) == 2
    assert "ring holds no device" in capsys.readouterr().out


def test_two_top_cells_need_a_name(tmp_path):
    layout, _ = ringed("one")
    bare_cell = layout.create_cell("lonely")
    draw.place(bare_cell, kit.pcell(layout, "nmos", w="1u", l="0.13u", ng=1))
    path = write(layout, tmp_path / "two.gds")
    assert check(path) == 2
    assert check(path, "--cell", "one") == 0
    assert check(path, "--cell", "lonely") == 1
    assert check(path, "--cell", "nothing") == 2


# several files

@pytest.mark.parametrize("reverse", [False, True])
def test_exit_code_is_the_worst_file(tmp_path, reverse):
    clean = write(ringed("one")[0], tmp_path / "clean.gds")
    failing = write(bare("lonely")[0], tmp_path / "failing.gds")
    missing = str(tmp_path / "absent.gds")
    for pair, expected in (([clean, failing], 1), ([failing, missing], 2), ([clean, missing], 2)):
        files = pair[::-1] if reverse else pair
        assert rules.main(["guard", *files]) == expected


# planted bug

def test_fault_patch_is_caught(tmp_path):
    copy = tmp_path / "repo"
    for name in ("samsha", "sizing", "tests/faults"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    patch = (copy / "tests/faults/tg_no_guardring.patch").read_text()
    subprocess.run(["patch", "-p1"], cwd=copy, input=patch, text=True, check=True, capture_output=True)

    def run(*args):
        return subprocess.run([sys.executable, "-m", *args], cwd=copy, text=True, capture_output=True, timeout=60)

    assert run("samsha.build", "gds", "tg_n4p8", "--out", "gds").returncode == 0
    result = run("samsha.rules", "guard", "gds/tg_n4p8.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "tg_n4p8: (" in result.stdout and "nmos gate is not inside" in result.stdout
    assert "pmos gate" not in result.stdout
