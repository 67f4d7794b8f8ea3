import argparse
import sys
import traceback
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


# command line

CHECKS = {"guard": guard}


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
