import argparse
import tomllib
from pathlib import Path

from samsha import kit, measure, sim, sizing

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "primitives.limits.toml"

WIDTHS_UM = (4, 8, 12, 16, 20, 32)
LEVELS_V = (0.3, 0.54, 0.64, 0.8)
CORNERS = ("tt", "ss")
DEVICES = ("n", "p")

# widest pMOS finger that a tg may draw, from the study at tt and ss
FINGER_LIMIT_UM = 12.0

# a finger conducts fully while each um of it carries this share of the best of the narrower fingers
KEPT_SHARE = 0.9


class FingerError(RuntimeError):
    pass


def corners(names=CORNERS, path=LIMITS):
    with Path(path).open("rb") as handle:
        table = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    missing = [name for name in names if name not in table]
    if missing:
        raise FingerError(f"{path} has no corner {', '.join(missing)}")
    return [table[name] for name in names]


def tag(volts):
    return f"{round(volts * 1000)}mv"


def deck(corner, widths=WIDTHS_UM, levels=LEVELS_V):
    if any(int(width) != width or width <= 0 for width in widths):
        raise FingerError(f"finger widths must be whole um, not {widths}")
    return sim.render("tg_finger.sp.j2", corner=corner["name"], section=f"mos_{corner['process']}",
                      temp=corner["temp"], vdd=corner["vdd"], widths=[int(width) for width in widths],
                      levels=[{"volts": volts, "tag": tag(volts)} for volts in levels])


def simulate(corner, folder, widths=WIDTHS_UM, levels=LEVELS_V):
    """Conduction in uS of every device, width and level at one corner, keyed by (device, width, level)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit_file().read_text())
    environment = {"PDK": kit.KIT_NAME, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    log = sim.run_log(deck(corner, widths, levels), folder, environment)
    keys = [(device, int(width), volts) for volts in levels for width in widths for device in DEVICES]
    values = measure.figures(log, [f"{device}_{width}_{tag(volts)}_us" for device, width, volts in keys])
    return {key: values[f"{key[0]}_{key[1]}_{tag(key[2])}_us"] for key in keys}


def widest_full(conduction, device, widths=WIDTHS_UM, levels=LEVELS_V, share=KEPT_SHARE):
    """The widest finger before the first that carries less than share of the best conduction per um
    of the narrower fingers at any level."""
    widths = sorted(widths)
    widest = widths[0]
    for index, width in enumerate(widths[1:], start=1):
        for volts in levels:
            best = max(conduction[(device, narrower, volts)] / narrower for narrower in widths[:index])
            if conduction[(device, width, volts)] / width < share * best:
                return widest
        widest = width
    return widest


def drawn_fingers():
    """(cell, pMOS finger width in um) of every tg of the primitive library."""
    return [(name, params["wp"] / params["fingers"]) for kind, name, params in sizing.cells() if kind == "tg"]


def table(conduction, corner, widths=WIDTHS_UM, levels=LEVELS_V):
    lines = [f"corner {corner['name']} ({corner['vdd']} V, {corner['temp']} C), conduction in nA per mV"]
    lines.append("device  width " + " ".join(f"{volts:>8.2f} V" for volts in levels))
    for device in DEVICES:
        for width in widths:
            row = " ".join(f"{conduction[(device, width, volts)]:10.4g}" for volts in levels)
            lines.append(f"{device}MOS  {width:5d} {row}")
    for device in DEVICES:
        lines.append(f"{device}MOS conducts fully up to {widest_full(conduction, device, widths, levels)} um a finger")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m samsha.fingers")
    parser.add_argument("--build", default="build/fingers", help="run folders, one for each corner")
    parser.add_argument("--corners", default=",".join(CORNERS))
    arguments = parser.parse_args(argv)
    try:
        for corner in corners(arguments.corners.split(",")):
            conduction = simulate(corner, Path(arguments.build) / corner["name"])
            print(table(conduction, corner))
            print()
    except (FingerError, sim.SimulationError, measure.MeasureError, kit.KitError) as error:
        parser.exit(1, f"fingers: {error}\n")
    for cell, finger in drawn_fingers():
        print(f"{cell}: pMOS fingers of {finger:g} um")


if __name__ == "__main__":
    main()
