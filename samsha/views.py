import argparse
import re
import sys
from pathlib import Path

from samsha import sizing

PIN_PITCH = 20
BODY_WIDTH = 120
DIRECTIONS = {"en": "in", "enb": "in", "g": "in", "ga": "in", "gb": "in", "inp": "in", "inn": "in", "start": "in",
              "ph2": "in", "ph2b": "in", "ph4": "in", "ph4b": "in", "outp": "out", "outn": "out", "vcm": "out"}
RIGHT_SIDE = {"b", "s", "vdd", "vss", "ring"}


def ports_of(spice_text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", spice_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"no .subckt {name} in the schematic")
    return match.group(1).split()


def symbol(ports, source):
    """xschem symbol with supplies on the right; pins keep the subcircuit's order, which @pinlist follows."""
    left = [port for port in ports if port not in RIGHT_SIDE]
    right = [port for port in ports if port in RIGHT_SIDE]
    rows = max(len(left), len(right))
    half_width = BODY_WIDTH // 2
    top = -(rows * PIN_PITCH) // 2 - 10
    bottom = top + rows * PIN_PITCH + 20

    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        f'generator="samsha.views from {source}"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"B 4 {-half_width} {top} {half_width} {bottom} {{}}",
    ]
    for port in ports:
        side, group = (1, right) if port in RIGHT_SIDE else (-1, left)
        y = top + 20 + group.index(port) * PIN_PITCH
        edge = side * half_width
        tip = side * (half_width + 20)
        direction = DIRECTIONS.get(port, "inout")
        lines.append(f"L 4 {min(edge, tip)} {y} {max(edge, tip)} {y} {{}}")
        lines.append(f"B 5 {tip - 2.5} {y - 2.5} {tip + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
        anchor = 0 if side < 0 else 1
        lines.append(f"T {{{port}}} {edge - side * 5} {y - 6} 0 {anchor} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {-half_width} {top - 20} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} {-half_width} {bottom + 5} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m samsha.views")
    parser.add_argument("--sizing", default="primitives")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--out", default="build/xschem")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for _, name, _ in sizing.cells(args.sizing):
        source = Path(args.cells) / f"{name}.spice"
        ports = ports_of(source.read_text(), name)
        path = out / f"{name}.sym"
        path.write_text(symbol(ports, source.as_posix()))
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
