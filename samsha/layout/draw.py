import math

from samsha import kit

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def layer_index(layout, name):
    number, datatype = kit.layer(name)
    return layout.layer(number, datatype)


def box(cell, name, left, bottom, right, top):
    import pya

    shape = pya.DBox(snap(left), snap(bottom), snap(right), snap(top))
    cell.shapes(layer_index(cell.layout(), name)).insert(shape)
    return shape


def annulus(cell, name, inner, width):
    """Four boxes that close a ring of the given width around inner (left, bottom, right, top)."""
    left, bottom, right, top = inner
    box(cell, name, left - width, bottom - width, right + width, bottom)
    box(cell, name, left - width, top, right + width, top + width)
    box(cell, name, left - width, bottom, left, top)
    box(cell, name, right, bottom, right + width, top)


def cut_row(cell, name, start, end, size, pitch):
    """Square cuts of one size centred on the segment start-end, spread evenly, at least pitch apart."""
    (x0, y0), (x1, y1) = start, end
    length = math.hypot(x1 - x0, y1 - y0)
    count = int(length // pitch + 1e-9) + 1
    half = size / 2
    for index in range(count):
        fraction = 0.5 if count == 1 else index / (count - 1)
        x = snap(x0 + (x1 - x0) * fraction)
        y = snap(y0 + (y1 - y0) * fraction)
        box(cell, name, x - half, y - half, x + half, y + half)


def label(cell, metal, text, left, bottom, right, top):
    """A port: a pin box on the metal's pin purpose and a text at its centre on the text purpose."""
    import pya

    box(cell, f"{metal}.pin", left, bottom, right, top)
    x, y = snap((left + right) / 2), snap((bottom + top) / 2)
    cell.shapes(layer_index(cell.layout(), f"{metal}.text")).insert(pya.DText(text, x, y))


def boxes_on(cell, name):
    """Distinct boxes of one layer in a cell, in um, sorted by left then bottom edge."""
    found = set()
    for shape in cell.each_shape(layer_index(cell.layout(), name)):
        if shape.is_box():
            b = shape.dbox
            found.add((snap(b.left), snap(b.bottom), snap(b.right), snap(b.top)))
    return sorted(found)


def place(parent, child, x=0.0, y=0.0):
    import pya

    parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(snap(x), snap(y))))
