import ast
from pathlib import Path

import pytest

from samsha import build, kit, netlist, sizing
from samsha.layout import draw, row, rppd, tg

LAYOUT = Path(__file__).resolve().parent.parent / "samsha" / "layout"


def labels(cell):
    found = set()
    layout = cell.layout()
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        for shape in cell.each_shape(draw.layer_index(layout, f"{metal}.text")):
            found.add(shape.text_string)
    return found


@pytest.mark.parametrize("kind, name, params", sizing.cells())
def test_every_port_is_labelled_in_the_top_cell(kind, name, params):
    _, cell = build.draw_cell(kind, name, params)
    assert labels(cell) == set(netlist.ports(kind, params))


def test_tg_sizes_are_checked():
    with pytest.raises(ValueError, match="even"):
        tg.TgSize(4.0, 8.0, 3)
    with pytest.raises(ValueError, match="1 um"):
        tg.TgSize(3.9, 8.0, 4)
    tg.TgSize(4.0, 8.0, 4)


def test_rppd_sizes_are_checked():
    with pytest.raises(ValueError, match="at least"):
        rppd.RppdSize(0.495, 9.5, 4)
    with pytest.raises(ValueError, match="at least"):
        rppd.RppdSize(0.5, 0.495, 4)
    with pytest.raises(ValueError, match="one segment"):
        rppd.RppdSize(0.5, 9.5, 0)
    with pytest.raises(ValueError, match="grid"):
        rppd.RppdSize(0.5, 9.502, 4)
    rppd.RppdSize(0.5, 0.5, 1)


@pytest.mark.parametrize("segments", [1, 2, 3])
def test_rppd_ends_are_the_free_pads(segments):
    layout = kit.new_layout()
    cell = rppd.rppd_cell(layout, "r", rppd.RppdSize(0.5, 2.0, segments))
    pitch = rppd.spacing(0.5)
    first, last = (pad for pad in draw.boxes_on(cell, "Metal1.pin") if pad[2] - pad[0] < 1.0)
    assert last[0] - first[0] == pytest.approx((segments - 1) * pitch)
    assert (first[1] == last[1]) == (segments % 2 == 0)


@pytest.mark.parametrize("arguments, match", [
    (("nmos", 8.0, 0.5, 3), "even"),
    (("nmos", 6.0, 0.5, 4), "2 um"),
    (("nmos", 8.1, 0.5, 4), "10 nm"),
    (("nmos", 4.0, 0.5, 2), "both odd"),
    (("nmos", 12.0, 0.5, 6), "both odd"),
    (("nmos", 8.0, 0.1, 4), "minimum"),
    (("hvnmos", 8.0, 0.5, 4), "neither"),
])
def test_pair_sizes_are_checked(arguments, match):
    with pytest.raises(ValueError, match=match):
        row.PairSize(*arguments)


@pytest.mark.parametrize("arguments, match", [
    (("pmos", 4.0, 1.0, 2, 1), "both odd"),
    (("pmos", 4.0, 1.0, 2, 3), "both odd"),
    (("pmos", 4.0, 1.0, 2, 0), "positive"),
    (("pmos", 4.0, 1.0, 2, 2.0), "positive"),
    (("pmos", 3.0, 1.0, 2, 4), "2 um"),
    (("pmos", 4.0, 1.0, 1, 4), "even"),
])
def test_mirror_sizes_are_checked(arguments, match):
    with pytest.raises(ValueError, match=match):
        row.MirrorSize(*arguments)


def test_drawn_sizes_are_accepted():
    row.PairSize("nmos", 8.0, 0.5, 4)
    row.PairSize("pmos", 16.0, 1.0, 8)
    row.MirrorSize("nmos", 8.0, 1.0, 4, 1)
    row.MirrorSize("pmos", 4.0, 1.0, 2, 4)


# unit order

@pytest.mark.parametrize("count_a, count_b, expected", [
    (2, 2, "ABBA"),
    (4, 4, "ABBAABBA"),
    (1, 4, "BBABB"),
    (2, 8, "BBABBBBABB"),
    (2, 0, "AA"),
])
def test_arrangement_of_the_drawn_rows(count_a, count_b, expected):
    assert "".join(row.arrangement(count_a, count_b)) == expected


@pytest.mark.parametrize("count_a", range(0, 9))
@pytest.mark.parametrize("count_b", range(1, 9))
def test_both_centroids_lie_at_the_centre(count_a, count_b):
    if count_a % 2 and count_b % 2:
        with pytest.raises(ValueError, match="both odd"):
            row.arrangement(count_a, count_b)
        return
    order = row.arrangement(count_a, count_b)
    assert order == order[::-1]
    assert order.count("A") == count_a and order.count("B") == count_b
    centre = (len(order) - 1) / 2
    for device, count in (("A", count_a), ("B", count_b)):
        if count:
            assert row.centroid(order, device) == centre


def test_empty_row_is_refused():
    with pytest.raises(ValueError, match="cannot arrange"):
        row.arrangement(0, 0)


def test_unknown_kind_fails():
    with pytest.raises(ValueError, match="nocell"):
        build.draw_cell("nocell", "x", {})


# import graph

def layout_imports(path):
    """Names of the samsha.layout modules that one file imports, at any depth in the file."""
    tree = ast.parse(path.read_bytes(), filename=str(path))
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found.update(alias.name.split(".")[2] for alias in node.names if alias.name.startswith("samsha.layout."))
        elif isinstance(node, ast.ImportFrom):
            module = node.module or ""
            if (node.level, module) in ((0, "samsha.layout"), (1, "")):
                found.update(alias.name for alias in node.names)
            elif node.level == 0 and module.startswith("samsha.layout."):
                found.add(module.split(".")[2])
            elif node.level == 1:
                found.add(module.split(".")[0])
    return found


def find_cycle(graph):
    """First circle in {module: set(imports)}, as a list that starts and ends on the same module, or None."""
    path = []
    done = set()

    def visit(module):
        if module in path:
            return path[path.index(module):] + [module]
        if module in done:
            return None
        path.append(module)
        for target in sorted(graph.get(module, ())):
            cycle = visit(target)
            if cycle:
                return cycle
        path.pop()
        done.add(module)
        return None

    for module in sorted(graph):
        cycle = visit(module)
        if cycle:
            return cycle
    return None


def test_layout_modules_import_no_circle():
    graph = {path.stem: layout_imports(path) for path in sorted(LAYOUT.glob("*.py"))}
    assert {"draw", "guardring", "mos", "tg"} <= set(graph)
    graph = {module: imports & set(graph) for module, imports in graph.items()}
    cycle = find_cycle(graph)
    assert cycle is None, "samsha/layout modules import each other in a circle: " + " -> ".join(cycle)


def test_every_import_form_is_read(tmp_path):
    path = tmp_path / "sample.py"
    path.write_text(
        "import os\n"
        "import samsha.layout.alpha\n"
        "from samsha import kit\n"
        "from samsha.layout.beta import thing\n"
        "from samsha.layout import gamma, delta as renamed\n"
        "from . import zeta\n"
        "from .eta import other\n"
        "\n"
        "def late():\n"
        "    from samsha.layout import epsilon\n"
    )
    assert layout_imports(path) == {"alpha", "beta", "gamma", "delta", "epsilon", "zeta", "eta"}


def test_unparsable_module_fails(tmp_path):
    path = tmp_path / "broken.py"
    path.write_text("from samsha.layout import (draw\n")
    with pytest.raises(SyntaxError):
        layout_imports(path)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_two_module_circle_in_either_order(order):
    imports = {"a": {"b"}, "b": {"a"}}
    graph = {module: imports[module] for module in order}
    assert list(graph) == list(order)
    assert find_cycle(graph) == ["a", "b", "a"]


def test_three_module_circle():
    assert find_cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]


def test_self_import():
    assert find_cycle({"a": {"a"}, "b": set()}) == ["a", "a"]


def test_graph_without_circle():
    assert find_cycle({"a": {"b", "c"}, "b": {"c", "os"}, "c": set()}) is None
