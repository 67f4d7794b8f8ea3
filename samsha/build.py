import argparse
import sys
from pathlib import Path

import pya

from samsha import kit, sizing
from samsha.layout import caparray, guardring, row, rppd, tg


def draw_cell(kind, name, params):
    layout = kit.new_layout()
    if kind == "tg":
        cell = tg.tg_cell(layout, name, tg.TgSize(params["wn"], params["wp"], params["fingers"]))
    elif kind == "guardring":
        cell = guardring.guardring_cell(layout, name, params["kind"], params["inner_width"], params["inner_height"])
    elif kind == "caparray":
        size = caparray.CapArraySize(params["unit"], params["bits"], tuple(params["fixed"]))
        cell = caparray.caparray_cell(layout, name, size)
    elif kind == "rppd":
        cell = rppd.rppd_cell(layout, name, rppd.RppdSize(params["width"], params["length"], params["segments"]))
    elif kind == "pair":
        size = row.PairSize(params["model"], params["width"], params["length"], params["fingers"])
        cell = row.pair_cell(layout, name, size)
    elif kind == "mirror":
        size = row.MirrorSize(params["model"], params["width"], params["length"], params["fingers"], params["ratio"])
        cell = row.mirror_cell(layout, name, size)
    else:
        raise ValueError(f"no generator for cell kind '{kind}'")
    return layout, cell


def write_gds(kind, name, params, folder):
    layout, cell = draw_cell(kind, name, params)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"

    # no build time in the headers, so that two builds of one source are byte-equal
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m samsha.build")
    parser.add_argument("view", choices=["gds", "list"])
    parser.add_argument("--sizing", default="primitives")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    chosen = [entry for entry in sizing.cells(args.sizing) if not args.cells or entry[1] in args.cells]
    if args.cells and len(chosen) != len(set(args.cells)):
        parser.error("unknown cell among " + " ".join(args.cells))
    for kind, name, params in chosen:
        if args.view == "list":
            print(name)
        else:
            print(write_gds(kind, name, params, Path(args.out)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
