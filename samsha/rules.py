import argparse
import sys
import traceback
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import pya

from samsha import kit


class LayoutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Failure:
    cell: str
    x: float
    y: float
    reason: str

    def __str__(self):
        return f"{self.cell}: ({self.x:.3f}, {self.y:.3f}): {self.reason}"


def load(path, cell_name=None):
    """(layout, cell) of a GDS file, cell being the one named or the single top cell.

    The cell lives only as long as its layout, so callers must keep both.
    """
    path = Path(path)
    if not path.is_file():
        raise LayoutError("file is missing")
    layout = pya.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"not a readable layout ({str(error).strip()})") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError("no top cell")
    if len(tops) > 1:
        raise LayoutError(f"{len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def region(cell, name):
    """Flattened shapes of one layer under cell."""
    index = cell.layout().layer(*kit.layer(name))
    return pya.Region(cell.begin_shapes_rec(index))


# guard ring

def devices(cell):
    """(kind, shapes, ring kinds that may guard them) for every device layer."""
    gates = region(cell, "GatPoly.drawing") & region(cell, "Activ.drawing")
    well = region(cell, "NWell.drawing")
    return [
        ("nmos gate", gates.not_overlapping(well), ("ptap",)),
        ("pmos gate", gates.overlapping(well), ("ntap",)),
        ("MIM", region(cell, "MIM.drawing").merged(), ("ptap", "ntap")),
        ("resistor body", region(cell, "PolyRes.drawing").merged(), ("ptap", "ntap")),
    ]


def ring_holes(cell):
    """(ring kind, hole) for every closed tap ring.

    A ptap is Activ in pSD outside NWell, an ntap is Activ in NWell without pSD. Only Activ that is also
    covered by Metal1 and holds a contact counts, so a ring broken on either layer has no hole.
    """
    active = region(cell, "Activ.drawing") & region(cell, "Metal1.drawing")
    well = region(cell, "NWell.drawing")
    implant = region(cell, "pSD.drawing")
    contacts = region(cell, "Cont.drawing")
    holes = []
    for kind, taps in (("ptap", (active & implant) - well), ("ntap", (active & well) - implant)):
        for ring in taps.merged().interacting(contacts).each():
            holes += [(kind, pya.Region(pya.Polygon(list(ring.each_point_hole(n))))) for n in range(ring.holes())]
    return holes


def guard(cell):
    """Every MOS gate, MIM and resistor body must lie entirely in the hole of a closed tap ring.

    An nMOS gate needs a ptap ring and a pMOS gate an ntap ring, because a ring of the other kind
    does not tie the body it surrounds.
    """
    all_holes = ring_holes(cell)
    dbu = cell.layout().dbu
    failures = []
    found = 0
    for kind, shapes, guards in devices(cell):
        holes = [hole for ring_kind, hole in all_holes if ring_kind in guards]
        for polygon in sorted(shapes.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
            found += 1
            device = pya.Region(polygon)
            if any(not device.inside(hole).is_empty() for hole in holes):
                continue
            partly = any(not device.overlapping(hole).is_empty() for hole in holes)
            centre = polygon.bbox().to_dtype(dbu).center()
            where = "only partly inside" if partly else "not inside"
            ring = " or ".join(guards)
            failures.append(Failure(cell.name, centre.x, centre.y, f"{kind} is {where} a closed tap ring ({ring})"))
    if not found:
        raise LayoutError(f"{cell.name} holds no device")
    return failures


# capacitor array

# the conductors from the MIM top plate down to Metal1, each connected to the next
STACK = ("MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5", "Via4", "Metal4",
         "Via3", "Metal3", "Via2", "Metal2", "Via1", "Metal1")
METALS = ("TopMetal1", "Metal5", "Metal4", "Metal3", "Metal2", "Metal1")


@dataclass(frozen=True)
class Unit:
    """A MIM unit: its box in database units, the nets of its plates and their labels.

    x and y are twice the centre, so that they are integers. bottom is None when no Metal5 lies
    under the centre, and a name is empty when its net has no label.
    """
    box: pya.Box
    top: int
    bottom: int | None
    name: str
    top_name: str = ""

    @property
    def x(self):
        return self.box.left + self.box.right

    @property
    def y(self):
        return self.box.bottom + self.box.top

    @property
    def dummy(self):
        return self.bottom == self.top


def extract(cell):
    """(netlist extractor, conductor regions) of the flattened cell, with every metal's text labels attached."""
    layout = cell.layout()
    l2n = pya.LayoutToNetlist(cell.name, layout.dbu)
    conductors = {name: region(cell, f"{name}.drawing") for name in STACK}
    for name, shapes in conductors.items():
        l2n.register(shapes, name)
        l2n.connect(shapes)
    for upper, lower in zip(STACK, STACK[1:]):
        l2n.connect(conductors[upper], conductors[lower])
    for metal in METALS:
        texts = pya.Texts(cell.begin_shapes_rec(layout.layer(*kit.layer(f"{metal}.text"))))
        l2n.register(texts, f"{metal}.text")
        l2n.connect(conductors[metal], texts)
        conductors[f"{metal}.text"] = texts
    l2n.extract_netlist()
    return l2n, conductors


def pitch(values):
    """The most common step between consecutive distinct values, the smaller on a tie; 0 for one value."""
    distinct = sorted(set(values))
    steps = Counter(high - low for low, high in zip(distinct, distinct[1:]))
    if not steps:
        return 0
    return min(steps, key=lambda step: (-steps[step], step))


def centred(total, count, low, high, step):
    """Whether count values summing to total have their mean within half a step of the midpoint of low and high.

    2|total - count*c| <= count*step with 2c = low + high, in integers, so equality is exact and passes.
    """
    return abs(2 * total - count * (low + high)) <= count * step


def arrays(units):
    """Units chained into arrays: two units join when the gap between their boxes is at most the larger
    unit's width in x and its height in y."""
    parent = list(range(len(units)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for i, a in enumerate(units):
        for j in range(i + 1, len(units)):
            b = units[j].box
            gap_x = max(a.box.left, b.left) - min(a.box.right, b.right)
            gap_y = max(a.box.bottom, b.bottom) - min(a.box.top, b.top)
            if gap_x <= max(a.box.width(), b.width()) and gap_y <= max(a.box.height(), b.height()):
                parent[root(j)] = root(i)
    groups = {}
    for index, unit in enumerate(units):
        groups.setdefault(root(index), []).append(unit)
    return list(groups.values())


def judge(cell, units, dbu):
    """Failures of one array: unequal units, active units on its boundary, group centroids off its centre."""
    failures = []

    def fail(x, y, reason):
        failures.append(Failure(cell.name, x * dbu / 2, y * dbu / 2, reason))

    xs, ys = [unit.x for unit in units], [unit.y for unit in units]
    step_x, step_y = pitch(xs), pitch(ys)
    low_x, high_x, low_y, high_y = min(xs), max(xs), min(ys), max(ys)
    centre = ((low_x + high_x) / 2, (low_y + high_y) / 2)

    sizes = Counter((unit.box.width(), unit.box.height()) for unit in units)
    if len(sizes) > 1:
        listed = ", ".join(f"{w * dbu:.3f} x {h * dbu:.3f} um ({sizes[w, h]})" for w, h in sorted(sizes))
        fail(*centre, f"units of unequal size in one array: {listed}")

    def present(unit, across, up):
        # a pitch of zero means one coordinate in that axis, so no neighbour along it
        if (across and not step_x) or (up and not step_y):
            return False
        dx, dy = across * step_x, up * step_y
        return any(4 * abs(other.x - unit.x - dx) <= step_x and 4 * abs(other.y - unit.y - dy) <= step_y
                   for other in units)

    directions = [(across, up) for across in (-1, 0, 1) for up in (-1, 0, 1) if (across, up) != (0, 0)]
    for unit in units:
        if unit.bottom is None:
            fail(unit.x, unit.y, "unit has no Metal5 under its centre")
        if unit.dummy:
            continue
        if not all(present(unit, across, up) for across, up in directions):
            fail(unit.x, unit.y, "unit on the array's boundary is not a dummy")

    # a top-switched array shares one bottom plate, so only there do the top plates tell the groups apart
    active = [unit for unit in units if not unit.dummy and unit.bottom is not None]
    if len({unit.top for unit in active}) > 1 and len({unit.bottom for unit in active}) == 1:
        def key(unit):
            return unit.top, unit.top_name
    else:
        def key(unit):
            return unit.bottom, unit.name

    groups = {}
    names = {}
    for unit in active:
        net, name = key(unit)
        groups.setdefault(net, []).append(unit)
        names[net] = name
    if not groups:
        fail(*centre, "array holds no active unit")
    for net, members in groups.items():
        n = len(members)
        total_x, total_y = sum(unit.x for unit in members), sum(unit.y for unit in members)
        if centred(total_x, n, low_x, high_x, step_x) and centred(total_y, n, low_y, high_y, step_y):
            continue
        first = min(members, key=lambda unit: (unit.x, unit.y))
        name = names[net] or f"at ({first.x * dbu / 2:.3f}, {first.y * dbu / 2:.3f})"
        off_x = (2 * total_x - n * (low_x + high_x)) * dbu / (4 * n)
        off_y = (2 * total_y - n * (low_y + high_y)) * dbu / (4 * n)
        fail(total_x / n, total_y / n,
             f"centroid of group {name} is off the array's centre by ({off_x:.4f}, {off_y:.4f}) um, "
             f"more than half a pitch ({step_x * dbu / 4:.4f}, {step_y * dbu / 4:.4f}) um")
    return failures


def array(cell):
    """Every MIM array must be ringed by dummies and hold its groups' centroids at its centre.

    A unit is a merged MIM rectangle. Its top net is the net of the MIM, its bottom net the net of
    the Metal5 under its centre, and it is a dummy when the two are one net. Units chain into an
    array when their boxes lie within one unit side of each other. In each axis the pitch is the
    most common step between distinct unit centres, the smaller on a tie, and a neighbour is
    present when a unit centre lies within a quarter pitch of the expected place in both axes. A
    unit that misses any of its eight neighbours, corners included, is on the boundary and must be a dummy. Active
    units are grouped by bottom net, or by top net in an array whose active units share one bottom net,
    and every group's centroid must lie within half a pitch of the array's centre, the midpoint of its
    smallest and greatest unit centre, in each axis.
    """
    dbu = cell.layout().dbu
    mim = region(cell, "MIM.drawing").merged()
    if mim.is_empty():
        raise LayoutError(f"{cell.name} holds no MIM")
    l2n, conductors = extract(cell)
    failures = []
    units = []
    for polygon in sorted(mim.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        box = polygon.bbox()
        if not polygon.is_box():
            centre = box.to_dtype(dbu).center()
            failures.append(Failure(cell.name, centre.x, centre.y, "MIM unit is not a rectangle"))
            continue
        top = l2n.probe_net(conductors["MIM"], box.center())
        bottom = l2n.probe_net(conductors["Metal5"], box.center())
        name = bottom.name if bottom is not None else ""
        units.append(Unit(box, top.cluster_id, None if bottom is None else bottom.cluster_id, name, top.name or ""))
    for members in arrays(units):
        failures += judge(cell, members, dbu)
    return sorted(failures, key=lambda failure: (failure.x, failure.y, failure.reason))


# command line

CHECKS = {"guard": guard, "array": array}


def run(check, files, cell_name=None):
    """Print the failures of every file; return 0 clean, 1 rule failure, 2 when a file can't be read."""
    failures = cells = unreadable = 0
    for path in files:
        try:
            layout, cell = load(path, cell_name)
            found = check(cell)
        except RuntimeError as error:
            print(f"{path}: {error}")
            unreadable += 1
            continue
        cells += 1
        failures += len(found)
        for failure in found:
            print(failure)

    if unreadable:
        print(f"rules: {failures} failures in {cells} cells, {unreadable} files unreadable")
        return 2
    if failures:
        print(f"rules: {failures} failures in {cells} cells")
        return 1
    print(f"rules: clean ({cells} cells)")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m samsha.rules")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, check in CHECKS.items():
        command = commands.add_parser(name)
        command.add_argument("files", nargs="+")
        command.add_argument("--cell", help="cell to check instead of the single top cell")
        command.set_defaults(check=check)
    args = parser.parse_args(argv)
    return run(args.check, args.files, args.cell)


if __name__ == "__main__":
    # a crash is a check that did not run, never a rule failure
    try:
        sys.exit(main())
    except Exception:
        traceback.print_exc()
        sys.exit(2)
