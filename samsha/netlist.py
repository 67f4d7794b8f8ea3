import argparse
import sys
from pathlib import Path

from samsha import centroid, gmcell, shaper, sizing

PORTS = {
    "tg": ["a", "b", "en", "enb", "vdd", "vss"],
    "guardring": ["ring", "d", "g", "s"],
    "pair": ["da", "db", "ga", "gb", "s", "b"],
    "mirror": ["iin", "iout", "s", "b"],
    "rppd": ["p", "n", "b"],
    "gmcell": gmcell.PORTS,
    "shaper": shaper.PORTS,
}

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def groups(params):
    """Unit counts of an array's groups, as sizing.cells resolved them."""
    return list(params["groups"])


def ports(kind, params):
    if kind == "caparray":
        count = len(groups(params))
        if params["switched"] == "top":
            return [f"top{index}" for index in range(count)] + ["bot", "vss"]
        return ["top"] + [f"bot{index}" for index in range(count)] + ["vss"]
    return PORTS[kind]


def _um(value):
    return f"{value:g}u"


def subcircuit(kind, name, params):
    if kind == "gmcell":
        return gmcell.subcircuit(name, params)
    if kind == "shaper":
        return shaper.subcircuit(name, params)
    source = "sizing/primitives.toml and sizing/shaper.toml" if "shaper" in params else "sizing/primitives.toml"
    lines = [f"* {name}: written by samsha.netlist from {source}", f".subckt {name} {' '.join(ports(kind, params))}"]
    if kind == "tg":
        fingers = params["fingers"]
        lines.append(f"XMN a en b vss sg13_lv_nmos w={_um(params['wn'])} l=0.13u ng={fingers} m=1")
        lines.append(f"XMP a enb b vdd sg13_lv_pmos w={_um(params['wp'])} l=0.13u ng={fingers} m=1")
    elif kind == "guardring":
        lines.append("XMT d g s ring sg13_lv_nmos w=1u l=0.13u ng=1 m=1")
    elif kind == "pair":
        # the dummy fingers have drain, gate and source on s, so LVS drops them and they are left out here
        model, size = MODELS[params["model"]], f"w={_um(params['width'])} l={_um(params['length'])} ng={params['fingers']} m=1"
        lines.append(f"XMA da ga s b {model} {size}")
        lines.append(f"XMB db gb s b {model} {size}")
    elif kind == "mirror":
        model, length, ratio = MODELS[params["model"]], _um(params["length"]), params["ratio"]
        lines.append(f"XMR iin iin s b {model} w={_um(params['width'])} l={length} ng={params['fingers']} m=1")
        lines.append(f"XMO iout iin s b {model} w={_um(params['width'] * ratio)} l={length} ng={params['fingers'] * ratio} m=1")
    elif kind == "rppd":
        # one instance a segment, so that mismatch draws each on its own as in the extraction
        count = params["segments"]
        nodes = ["p"] + [f"n{index}" for index in range(1, count)] + ["n"]
        for index in range(count):
            lines.append(f"XR{index} {nodes[index]} {nodes[index + 1]} b rppd w={_um(params['width'])} l={_um(params['length'])} b=0 m=1")
    elif kind == "caparray":
        # one instance a unit, so that mismatch draws each unit on its own
        side = _um(params["unit"])
        top_switched = params["switched"] == "top"
        for index, count in enumerate(groups(params)):
            plates = f"top{index} bot" if top_switched else f"top bot{index}"
            for unit in range(count):
                lines.append(f"XC{index}_{unit} {plates} cap_cmim w={side} l={side}")
        lines.append(f"XCD vss vss cap_cmim w={side} l={side} m={centroid.dummy_count(groups(params))}")
    else:
        raise ValueError(f"no schematic for cell kind '{kind}'")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m samsha.netlist")
    parser.add_argument("--sizing", default="primitives")
    parser.add_argument("--out", default="cells")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for kind, name, params in sizing.cells(args.sizing):
        path = folder / f"{name}.spice"
        path.write_text(subcircuit(kind, name, params))
        print(path)
        if kind == "shaper":
            path = folder / f"{name}_network.spice"
            path.write_text(shaper.network_netlist(f"{name}_network", params))
            print(path)
            path = folder / f"{name}_load.spice"
            path.write_text(shaper.load_netlist(f"{name}_load", params))
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
