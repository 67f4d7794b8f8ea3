import pytest

from samsha import build, netlist, sizing
from samsha.layout import draw, tg


def labels(cell):
    found = set()
    layout = cell.layout()
    for metal in ("Metal1", "Metal2"):
        for shape in cell.each_shape(draw.layer_index(layout, f"{metal}.text")):
            found.add(shape.text_string)
    return found


@pytest.mark.parametrize("kind, name, params", sizing.cells())
def test_every_port_is_labelled_in_the_top_cell(kind, name, params):
    _, cell = build.draw_cell(kind, name, params)
    assert labels(cell) == set(netlist.PORTS[kind])


def test_tg_sizes_are_checked():
    with pytest.raises(ValueError, match="even"):
        tg.TgSize(4.0, 8.0, 3)
    with pytest.raises(ValueError, match="1 um"):
        tg.TgSize(3.9, 8.0, 4)
    tg.TgSize(4.0, 8.0, 4)


def test_unknown_kind_fails():
    with pytest.raises(ValueError, match="nocell"):
        build.draw_cell("nocell", "x", {})
