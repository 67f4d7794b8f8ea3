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


def primitive(name):
    """Sizes, layout and top cell of one cell of sizing/primitives.toml, drawn in memory."""
    kind, _, params = next(entry for entry in sizing.cells("primitives") if entry[1] == name)
    return (params, *build.draw_cell(kind, name, params))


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


@pytest.mark.parametrize("name, model", [
    ("pair_n8", "nmos"), ("pair_p16", "pmos"), ("mirror_n1x1", "nmos"), ("mirror_p1x4", "pmos"),
])
def test_row_ring_with_one_gap_fails(tmp_path, capsys, name, model):
    params, layout, cell = primitive(name)
    outer = cell.dbbox()
    middle = outer.center().y

    # the window reaches past the NWell that overhangs an ntap ring
    cut(cell, (outer.right - guardring.ring_width() - 0.5, middle - 0.15, outer.right + 0.1, middle + 0.15))
    assert check(write(layout, tmp_path / "gap.gds")) == 1

    # every finger fails, the dummies included
    lines = capsys.readouterr().out.splitlines()
    gates = params["fingers"] * (1 + params.get("ratio", 1)) + 2
    assert lines[-1] == f"rules: {gates} failures in 1 cells"
    assert all(f"{model} gate is not inside a closed tap ring" in line for line in lines[:-1])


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


@pytest.mark.parametrize("name", [name for kind, name, _ in sizing.cells("primitives") if kind == "rppd"])
def test_resistor_whose_ring_has_a_gap_fails(tmp_path, capsys, name):
    params, layout, cell = primitive(name)
    extent = cell.dbbox()
    middle = (extent.bottom + extent.top) / 2
    cut(cell, (extent.left - 0.1, middle, extent.left + guardring.ring_width() + 0.1, middle + 0.3))
    assert check(write(layout, tmp_path / "gap.gds")) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == f"rules: {params['segments']} failures in 1 cells"
    assert all("resistor body is not inside a closed tap ring" in line for line in lines[:-1])


# unreadable input

@pytest.mark.parametrize("name", rules.CHECKS)
def test_missing_file_cannot_be_read(tmp_path, capsys, name):
    assert rules.main([name, str(tmp_path / "absent.gds")]) == 2
    assert "file is missing" in capsys.readouterr().out


@pytest.mark.parametrize("name", rules.CHECKS)
@pytest.mark.parametrize("content", [b"", random.Random(1).randbytes(4096)], ids=["empty", "random"])
def test_garbled_file_cannot_be_read(tmp_path, content, name):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    assert rules.main([name, str(path)]) == 2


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


# capacitor arrays

# A pitch of at most twice the side keeps neighbouring units within one side of each other, so that
# they chain into one array, and this one leaves the Metal5 plates, 0.6 um wider than the MIM, apart.
# No unit can then move by half a pitch without meeting its neighbour (see the case of an active unit
# moved by half a pitch), so the tolerance is tried by moves of 5 nm around a centroid placed half a
# pitch off centre, and by a corner dummy moved by one pitch.
SIDE = 4.0
PITCH = 6.0
CLEAN = ["DDDDDD", "D0110D", "D1001D", "DDDDDD"]
DEEP = ["DDDDDDDD", "DDDDDDDD", "DD0110DD", "DD1001DD", "DDDDDDDD", "DDDDDDDD"]
# four bits, every group mirrored through the centre
BITS = ["DDDDDD", "D3213D", "D2330D", "D0332D", "D3123D", "DDDDDD"]


def place_of(rows, row, column, origin=(0.0, 0.0), pitch=(PITCH, PITCH)):
    """Centre of a map's unit before any move; the map's first row is the top row."""
    return origin[0] + column * pitch[0], origin[1] + (len(rows) - 1 - row) * pitch[1]


def caparray(cell, rows, moves=None, sides=None, origin=(0.0, 0.0), labels=True, pitch=(PITCH, PITCH), switched="bottom"):
    """Draw a MIM array from a map: D a dummy, a digit 0 to 5 a unit of that group, a space no unit.

    Every unit is a MIM box on its Metal5 plate with a Vmim under a TopMetal1 pad. An active pad
    reaches up to a TopMetal1 strap above its row, and the straps join in the gap right of the first
    active column. An active unit drops through Via4 to a Metal4 stub and through Via3 to its
    group's Metal3 track in its row, and a group's tracks join on a Metal2 bus left of the array.
    A dummy's pad reaches left of the MIM to a TopVia1 on its own plate. moves shifts units by
    (dx, dy) and sides resizes them, both keyed by (row, column). pitch is the x and y pitch; the
    strap and joint positions hold for a pitch of PITCH or more.

    With switched "top" the groups are told apart by the top plate: an active pad reaches right to a
    TopVia1 on a Metal5 island in the gap, which drops to its group's track, every bottom plate drops
    to the track of group 6 (label b), and there are no straps.
    """
    moves, sides = moves or {}, sides or {}
    tracks, actives = {}, []
    for row, line in enumerate(rows):
        for column, kind in enumerate(line):
            if kind == " ":
                continue
            x0, y0 = place_of(rows, row, column, origin, pitch)
            dx, dy = moves.get((row, column), (0.0, 0.0))
            x, y, h = x0 + dx, y0 + dy, sides.get((row, column), SIDE) / 2
            draw.box(cell, "MIM.drawing", x - h, y - h, x + h, y + h)
            draw.box(cell, "Metal5.drawing", x - h - 0.6, y - h - 0.6, x + h + 0.6, y + h + 0.6)
            draw.box(cell, "Vmim.drawing", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            draw.box(cell, "TopMetal1.drawing", x - h + 0.22, y - h + 0.22, x + h - 0.22, y + h - 0.22)
            if kind == "D":
                draw.box(cell, "TopVia1.drawing", x - h - 0.5, y - 0.21, x - h - 0.08, y + 0.21)
                draw.box(cell, "TopMetal1.drawing", x - h - 0.55, y - 0.3, x - h + 0.3, y + 0.3)
                continue
            group = int(kind)
            drops = [(x, group)] if switched == "bottom" else [(x, 6), (x + 3.0, group)]
            for stub, net in drops:
                track = y0 - 1.6 + 0.5 * net
                draw.box(cell, "Metal4.drawing", stub - 0.2, y - 1.8, stub + 0.2, y + 1.8)
                draw.box(cell, "Via3.drawing", stub - 0.1, track + 0.025, stub + 0.1, track + 0.225)
                reach = tracks.setdefault(net, {}).setdefault(track, stub)
                tracks[net][track] = max(reach, stub)
            draw.box(cell, "Via4.drawing", x - 0.1, y + 1.3, x + 0.1, y + 1.5)
            if switched == "top":
                draw.box(cell, "TopMetal1.drawing", x + h - 0.3, y - 0.3, x + 3.2, y + 0.3)
                draw.box(cell, "Metal5.drawing", x + 2.8, y - 0.5, x + 3.2, y + 0.5)
                draw.box(cell, "TopVia1.drawing", x + 2.85, y - 0.15, x + 3.15, y + 0.15)
                draw.box(cell, "Via4.drawing", x + 2.9, y - 0.4, x + 3.1, y - 0.2)
                continue
            actives.append((x0, y0))
            draw.box(cell, "TopMetal1.drawing", x - 0.4, y, x + 0.4, y0 + SIDE / 2 + 1.4)

    for group, rows_of_group in sorted(tracks.items()):
        bus = origin[0] - SIDE / 2 - 3.5 - 0.8 * group
        for track, reach in rows_of_group.items():
            draw.box(cell, "Metal3.drawing", bus - 0.3, track, reach + 0.2, track + 0.25)
            draw.box(cell, "Via2.drawing", bus - 0.25, track + 0.05, bus - 0.05, track + 0.2)
        draw.box(cell, "Metal2.drawing", bus - 0.3, min(rows_of_group), bus, max(rows_of_group) + 0.25)
        if labels:
            first = min(rows_of_group)
            draw.label(cell, "Metal3", "b" if group == 6 else f"c{group}", bus - 0.3, first, bus, first + 0.25)

    if actives:
        left = min(x for x, _ in actives) - 0.4
        right = max(x for x, _ in actives) + 0.4
        straps = sorted({y + SIDE / 2 + 0.6 for _, y in actives})
        for strap in straps:
            draw.box(cell, "TopMetal1.drawing", left, strap, right, strap + 0.8)
        joint = min(x for x, _ in actives) + SIDE / 2 + 0.3
        draw.box(cell, "TopMetal1.drawing", joint, straps[0], joint + 0.8, straps[-1] + 0.8)
        if labels:
            draw.label(cell, "TopMetal1", "top", joint, straps[0], joint + 0.8, straps[0] + 0.8)


def caplayout(rows, **options):
    layout = kit.new_layout()
    cell = layout.create_cell("caparray")
    caparray(cell, rows, **options)
    return layout, cell


def array_check(path, *more):
    return rules.main(["array", path, *more])


def transpose(rows):
    return ["".join(line[column] for line in rows) for column in range(len(rows[0]))]


def mirror(rows):
    return [line[::-1] for line in rows]


# clean arrays

@pytest.mark.parametrize("rows", [CLEAN, BITS, transpose(BITS), ["DDD", "D0D", "DDD"]],
                         ids=["clean", "bits", "transposed", "one"])
def test_common_centroid_array_passes(tmp_path, capsys, rows):
    layout, _ = caplayout(rows)
    assert array_check(write(layout, tmp_path / "array.gds")) == 0
    assert capsys.readouterr().out.strip() == "rules: clean (1 cells)"


def test_separate_arrays_are_judged_each_on_its_own(tmp_path):
    layout = kit.new_layout()
    cell = layout.create_cell("caparray")
    caparray(cell, CLEAN)
    caparray(cell, BITS, origin=(80.0, 0.0))
    assert array_check(write(layout, tmp_path / "two.gds")) == 0


# centroid tolerance

HALF = ["DDDDDD", "D1011D", "DDDDDD"]  # group 0 half a pitch left of centre, group 1 a sixth right


def half_pitch_case(axis, side):
    """HALF drawn along axis with group 0 on side of the centre; (map, group 0's place, outward unit step)."""
    rows = mirror(HALF) if side == "right" else HALF
    rows = transpose(rows) if axis == "y" else rows
    where = next((r, c) for r, line in enumerate(rows) for c, kind in enumerate(line) if kind == "0")
    x, y = place_of(rows, *where)
    centre_x, centre_y = (len(rows[0]) - 1) * PITCH / 2, (len(rows) - 1) * PITCH / 2
    outward = (1 if x > centre_x else -1 if x < centre_x else 0, 1 if y > centre_y else -1 if y < centre_y else 0)
    return rows, where, outward


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("step, expected", [(-0.005, 0), (0.0, 0), (0.005, 1)], ids=["under", "equal", "over"])
@pytest.mark.parametrize("switched", ["bottom", "top"])
def test_group_off_by_half_a_pitch(tmp_path, capsys, axis, side, step, expected, switched):
    """Group 0 sits half a pitch off centre; its unit moved 5 nm outward fails, inward passes, equality passes,
    whether the groups are told apart by the bottom plate or by the top plate."""
    rows, where, (ox, oy) = half_pitch_case(axis, side)
    layout, _ = caplayout(rows, moves={where: (ox * step, oy * step)}, switched=switched)
    assert array_check(write(layout, tmp_path / "half.gds")) == expected
    out = capsys.readouterr().out
    if expected:
        off = PITCH / 2 + step
        shown = (f"{ox * off:.4f}", "0.0000") if axis == "x" else ("0.0000", f"{oy * off:.4f}")
        assert f"centroid of group c0 is off the array's centre by ({shown[0]}, {shown[1]}) um" in out
        assert "more than half a pitch (3.0000, 3.0000) um" in out
        assert out.splitlines()[-1] == "rules: 1 failures in 1 cells"


@pytest.mark.parametrize("step, expected", [(-0.005, 0), (0.0, 0), (0.005, 1)], ids=["under", "equal", "over"])
@pytest.mark.parametrize("corner", [(0, 0), (0, 7), (5, 0), (5, 7)],
                         ids=["top left", "top right", "bottom left", "bottom right"])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_corner_dummy_moves_the_centre(tmp_path, capsys, axis, corner, step, expected):
    """A corner dummy moved outward by one pitch moves the array's centre, from its least or its greatest
    unit centre, by half a pitch, which every group's centroid then misses by exactly that. The ring is two
    dummies deep, so that the moved corner leaves no active unit without its eight neighbours."""
    row, column = corner
    outward = (-1 if column == 0 else 1, 1 if row == 0 else -1)
    distance = PITCH + 2 * step
    move = (outward[0] * distance, 0.0) if axis == "x" else (0.0, outward[1] * distance)
    layout, _ = caplayout(DEEP, moves={corner: move})
    assert array_check(write(layout, tmp_path / "corner.gds")) == expected
    lines = capsys.readouterr().out.splitlines()
    if expected:
        assert len(lines) == 3 and all("off the array's centre" in line for line in lines[:2])


@pytest.mark.parametrize("sign", [1, -1], ids=["right", "left"])
@pytest.mark.parametrize("step, expected", [(PITCH / 2 - 0.005, 0), (PITCH / 2, 0), (PITCH / 2 + 0.005, 1)],
                         ids=["under", "equal", "over"])
def test_active_unit_moved_by_half_a_pitch(tmp_path, sign, step, expected, request):
    """The one unit of group 0, at the centre, moved by about half a pitch.

    Under the rule this cannot pass: a unit more than a quarter pitch from its place misses every one of its
    neighbours and is on the boundary, and at a pitch under twice the side, which chaining into one
    array needs, it meets its neighbour's MIM before it has moved half a pitch.
    """
    if expected == 0:
        request.applymarker(pytest.mark.xfail(strict=True, reason=(
            "rules 4 and 5 leave no room to move an active unit by half a pitch: past a quarter pitch it "
            "misses its neighbours and is on the boundary, and below a pitch of twice the side it overlaps "
            "its neighbour")))
    layout, _ = caplayout(["DDDDD", "D101D", "DDDDD"], moves={(1, 2): (sign * step, 0.0)})
    assert array_check(write(layout, tmp_path / "moved.gds")) == expected


@pytest.mark.parametrize("switched", ["bottom", "top"])
@pytest.mark.parametrize("rows", [["DDDDDD", "D1000D", "DDDDDD"], CLEAN], ids=["one off", "clean"])
def test_swapped_groups_get_the_same_verdict(tmp_path, capsys, rows, switched):
    swapped = [line.replace("0", "x").replace("1", "0").replace("x", "1") for line in rows]
    verdicts = []
    for name, drawn in (("given", rows), ("swapped", swapped)):
        layout, _ = caplayout(drawn, switched=switched)
        code = array_check(write(layout, tmp_path / f"{name}.gds"))
        verdicts.append((code, capsys.readouterr().out))
    (code, out), (swapped_code, swapped_out) = verdicts
    assert code == swapped_code
    assert out.replace("c0", "cx").replace("c1", "c0").replace("cx", "c1") == swapped_out


def test_group_is_named_by_place_without_label(tmp_path, capsys):
    layout, _ = caplayout(["DDDDDD", "D1000D", "DDDDDD"], labels=False)
    assert array_check(write(layout, tmp_path / "bare.gds")) == 1
    out = capsys.readouterr().out
    assert "centroid of group at (6.000, 6.000) is off the array's centre by (-9.0000, 0.0000) um" in out


def test_bits_grouped_by_bottom_plate(tmp_path, capsys):
    """Every active unit shares the top net, so only the bottom plate tells the most significant bit,
    which here fills the left half and sits a full pitch off centre."""
    rows = ["DDDDDD", "D3322D", "D3311D", "D3300D", "D3322D", "DDDDDD"]
    layout, _ = caplayout(rows)
    assert array_check(write(layout, tmp_path / "msb.gds")) == 1
    out = capsys.readouterr().out
    assert "centroid of group c3 is off the array's centre by (-6.0000, 0.0000) um" in out


# top-switched arrays

# three groups of five, every centroid at the centre by mirrored pairs and a mirrored pair of triples
THREE = ["DDDDDDD", "D00121D", "D21202D", "D12010D", "DDDDDDD"]


def test_three_groups_of_the_plan_are_exactly_centred():
    inner = [line[1:-1] for line in THREE[1:-1]]
    for group in "012":
        cells = [(row, column) for row, line in enumerate(inner) for column, kind in enumerate(line) if kind == group]
        assert len(cells) == 5
        assert sum(row - 1 for row, _ in cells) == 0 and sum(column - 2 for _, column in cells) == 0


@pytest.mark.parametrize("rows", [THREE, CLEAN, BITS], ids=["three", "clean", "bits"])
def test_top_switched_array_passes(tmp_path, capsys, rows):
    layout, _ = caplayout(rows, switched="top")
    assert array_check(write(layout, tmp_path / "top.gds")) == 0
    assert capsys.readouterr().out.strip() == "rules: clean (1 cells)"


def test_groups_of_a_top_switched_array_are_told_by_the_top_plate(tmp_path, capsys):
    """Every active unit shares the bottom plate, so only the top plate tells the groups apart, and the
    group in the left half sits a full pitch off centre."""
    rows = ["DDDDDD", "D3322D", "D3311D", "D3300D", "D3322D", "DDDDDD"]
    layout, _ = caplayout(rows, switched="top")
    assert array_check(write(layout, tmp_path / "left.gds")) == 1
    out = capsys.readouterr().out
    assert "centroid of group c3 is off the array's centre by (-6.0000, 0.0000) um" in out
    assert "group b " not in out


def test_top_switched_group_one_unit_off(tmp_path, capsys):
    """The plan of three groups of five with a unit of group 1 and one of group 2 swapped across the array:
    both move off centre by four fifths of a pitch and one fifth of a row."""
    rows = ["DDDDDDD", "D00121D", "D21201D", "D22010D", "DDDDDDD"]
    layout, _ = caplayout(rows, switched="top")
    assert array_check(write(layout, tmp_path / "swap.gds")) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "rules: 2 failures in 1 cells"
    assert any("centroid of group c1 " in line for line in lines)
    assert any("centroid of group c2 " in line for line in lines)


def test_top_switched_group_is_named_by_place_without_label(tmp_path, capsys):
    layout, _ = caplayout(["DDDDDD", "D1000D", "DDDDDD"], labels=False, switched="top")
    assert array_check(write(layout, tmp_path / "bare.gds")) == 1
    assert "centroid of group at (6.000, 6.000) is off the array's centre by (-9.0000, 0.0000) um" in capsys.readouterr().out


def test_broken_top_strap_keeps_the_bottom_grouping(tmp_path, capsys):
    """Units with their own bottom plates are grouped by them even where a cut strap splits their top plate,
    which LVS reports, so a group stays one group."""
    layout, cell = caplayout(["DDDDDD", "D1001D", "DDDDDD"])
    cut(cell, (8.9, 8.0, 9.1, 9.0), ["TopMetal1.drawing"])
    assert array_check(write(layout, tmp_path / "cut.gds")) == 0


def test_drawn_top_switched_array_passes(tmp_path, capsys):
    params, layout, cell = primitive("caparray_cih")
    assert params["switched"] == "top"
    assert array_check(write(layout, tmp_path / "caparray_cih.gds")) == 0
    assert capsys.readouterr().out.strip() == "rules: clean (1 cells)"


# dummy ring

def test_active_unit_on_the_boundary_fails(tmp_path, capsys):
    layout, _ = caplayout(["DDDDD", "D010D", "DD0DD"])
    assert array_check(write(layout, tmp_path / "edge.gds")) == 1
    assert capsys.readouterr().out.splitlines() == [
        "caparray: (12.000, 0.000): unit on the array's boundary is not a dummy",
        "rules: 1 failures in 1 cells",
    ]


def test_ring_with_a_dummy_missing_fails(tmp_path, capsys):
    layout, _ = caplayout(["DD DD", "D010D", "DDDDD"])
    assert array_check(write(layout, tmp_path / "gap.gds")) == 1
    assert "caparray: (12.000, 6.000): unit on the array's boundary is not a dummy" in capsys.readouterr().out


def test_ring_without_a_corner_fails(tmp_path, capsys):
    """The corner dummies count too, so a missing corner leaves the active unit next to it on the boundary."""
    layout, _ = caplayout([" DDDD", "D010D", "DDDDD"])
    assert array_check(write(layout, tmp_path / "corner.gds")) == 1
    assert "caparray: (6.000, 6.000): unit on the array's boundary is not a dummy" in capsys.readouterr().out


# broken units

@pytest.mark.parametrize("side", [3.5, 4.5])
def test_units_of_unequal_size_fail(tmp_path, capsys, side):
    layout, _ = caplayout(CLEAN, sides={(1, 1): side})
    assert array_check(write(layout, tmp_path / "sizes.gds")) == 1
    out = capsys.readouterr().out
    assert "units of unequal size in one array" in out
    assert f"{side:.3f} x {side:.3f} um (1)" in out and "4.000 x 4.000 um (23)" in out


def test_unit_that_is_not_a_rectangle_fails(tmp_path, capsys):
    layout, cell = caplayout(CLEAN)
    draw.box(cell, "MIM.drawing", 2.0, 16.0, 3.0, 17.0)
    assert array_check(write(layout, tmp_path / "ell.gds")) == 1
    assert "MIM unit is not a rectangle" in capsys.readouterr().out


def test_unit_without_metal5_fails(tmp_path, capsys):
    layout, cell = caplayout(CLEAN)
    cut(cell, (3.4, 8.4, 8.6, 13.6), ["Metal5.drawing"])
    assert array_check(write(layout, tmp_path / "plate.gds")) == 1
    assert capsys.readouterr().out.splitlines() == [
        "caparray: (6.000, 12.000): unit has no Metal5 under its centre",
        "rules: 1 failures in 1 cells",
    ]


def test_array_of_dummies_fails(tmp_path, capsys):
    layout, _ = caplayout(["DDD", "DDD", "DDD"])
    assert array_check(write(layout, tmp_path / "dummies.gds")) == 1
    assert "caparray: (6.000, 6.000): array holds no active unit" in capsys.readouterr().out


# rule arithmetic

@pytest.mark.parametrize("values, expected", [
    ([0, 6, 12, 19, 26], 6), ([0, 7, 14, 20, 26], 6), ([26, 19, 12, 6, 0], 6),
    ([0, 7, 7, 14, 20, 20], 7), ([0, 6, 13, 20, 20], 7), ([3, 3, 3], 0), ([], 0),
])
def test_pitch_is_the_most_common_step_the_smaller_on_a_tie(values, expected):
    assert rules.pitch(values) == expected


@pytest.mark.parametrize("total, expected", [(4, True), (16, True), (3, False), (17, False)])
def test_centred_takes_equality_on_either_side(total, expected):
    # two values around the centre 5 of 0 and 10 with half a step of 3 pass for means 2 to 8
    assert rules.centred(total, 2, 0, 10, 6) is expected


# unreadable input and exit codes

def test_cell_without_mim_cannot_be_judged(tmp_path, capsys):
    layout = kit.new_layout()
    draw.box(layout.create_cell("plates"), "Metal5.drawing", 0.0, 0.0, 5.0, 5.0)
    assert array_check(write(layout, tmp_path / "plates.gds")) == 2
    assert "plates holds no MIM" in capsys.readouterr().out


def test_array_command_line_exit_codes(tmp_path):
    clean = write(caplayout(CLEAN)[0], tmp_path / "clean.gds")
    failing = write(caplayout(["DDDDD", "D010D", "DD0DD"])[0], tmp_path / "failing.gds")
    for path, expected in ((clean, 0), (failing, 1)):
        result = subprocess.run([sys.executable, "-m", "samsha.rules", "array", path], cwd=ROOT,
                                text=True, capture_output=True, timeout=60)
        assert result.returncode == expected, result.stdout + result.stderr


@pytest.mark.parametrize("over, expected", [(0.0, 0), (0.005, 1)], ids=["quarter", "over"])
@pytest.mark.parametrize("dummy, direction", [
    ((0, 2), (0, 1)), ((4, 2), (0, -1)), ((2, 0), (-1, 0)), ((2, 4), (1, 0)), ((0, 2), (-1, 0)), ((2, 4), (0, 1)),
], ids=["up", "down", "left", "right", "top sideways", "right sideways"])
def test_neighbour_within_a_quarter_pitch(tmp_path, capsys, dummy, direction, over, expected):
    """A ring dummy beside an active unit counts as its neighbour up to a quarter of each axis's pitch
    from its place, the pitches here being 6 um in x and 8 um in y."""
    pitch = (PITCH, PITCH + 2.0)
    dx, dy = direction
    move = (dx * (pitch[0] / 4 + over), dy * (pitch[1] / 4 + over))
    layout, _ = caplayout(["DDDDD", "D000D", "D000D", "D000D", "DDDDD"], moves={dummy: move}, pitch=pitch)
    assert array_check(write(layout, tmp_path / "near.gds")) == expected
    if expected:
        assert "unit on the array's boundary is not a dummy" in capsys.readouterr().out
