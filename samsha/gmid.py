import argparse
import csv
import tomllib
from pathlib import Path

import numpy

from samsha import kit, sim, sizing

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "primitives.limits.toml"

SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
STEP = "1m"
OUTPUT = "gmid.txt"
SWEEP = "v(gn)"

# drain current column and the sign of Vgs
DEVICES = {"nmos": ("i(vdn)", 1.0), "pmos": ("i(vdp)", -1.0)}

# the 4 um long pmos unit carries only 4.1 uA/um at ss and 6.6 uA/um at tt with its gate at 0 V, so its rows
# stop at 3 uA/um
DENSITIES_UA_UM = {
    "nmos": (0.03, 0.1, 0.3, 1, 3, 10),
    "pmos": (0.03, 0.1, 0.3, 1, 3),
}

HEADER = ("corner", "device", "density_ua_um", "gm_id_per_v", "vgs_v")
COMMENT = "# written by python -m samsha.gmid from sizing/gmcell.toml and the kit's models"


class GmidError(RuntimeError):
    pass


# inputs

def units():
    return sizing.load("gmcell")["gmcell"]["gmcell"]["unit"]


def corners(path=LIMITS):
    with Path(path).open("rb") as handle:
        table = tomllib.load(handle).get("corner", [])
    if not table:
        raise GmidError(f"{path} holds no [[corner]] table")
    for corner in table:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise GmidError(f"{path}: a corner lacks {', '.join(missing)}")
        if corner["process"] not in SECTIONS:
            raise GmidError(f"{path}: corner {corner['name']} has process {corner['process']}, not tt, ss or ff")
    return table


# simulation

def deck(corner, unit):
    return sim.render("gmid.sp.j2", corner=corner["name"], section=SECTIONS[corner["process"]], temp=corner["temp"],
                      vdd=corner["vdd"], nmos=unit["nmos"], pmos=unit["pmos"], step=STEP, output=OUTPUT)


def simulate(corner, unit, folder):
    """Sweep both unit fingers at one corner in folder, with the kit's models and one thread."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit_file().read_text())
    environment = {"PDK": kit.KIT_NAME, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    return sim.run(deck(corner, unit), folder, OUTPUT, environment)


# curves

def column(data, name):
    if name not in data:
        raise GmidError(f"the sweep has no column {name}, only {', '.join(data) or 'none'}")
    try:
        values = numpy.asarray(data[name], dtype=float)
    except (TypeError, ValueError):
        raise GmidError(f"column {name} is not numeric") from None
    if values.ndim != 1:
        raise GmidError(f"column {name} is not one list of values")
    if not numpy.all(numpy.isfinite(values)):
        raise GmidError(f"column {name} holds a value that is not finite")
    return values


def curve(vgs, current, width_um, densities):
    """(density, gm/Id, |Vgs|) at each density in uA/um, interpolated in log density along one sweep."""
    vgs = numpy.asarray(vgs, dtype=float)
    current = numpy.abs(numpy.asarray(current, dtype=float))
    if vgs.ndim != 1 or vgs.shape != current.shape or vgs.size < 3:
        raise GmidError("the sweep needs three or more points, each with one Vgs and one current")
    if not (numpy.all(numpy.isfinite(vgs)) and numpy.all(numpy.isfinite(current))):
        raise GmidError("the sweep holds a value that is not finite")
    if numpy.any(numpy.diff(vgs) <= 0):
        raise GmidError("Vgs does not rise along the sweep")

    density = current / width_um * 1e6
    gm = numpy.gradient(current, vgs)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        gm_id = gm / current

    # the span from the last point at or below the lowest density to the first at or above the highest
    low, high = min(densities), max(densities)
    reach = f"the swept range of {density.min():.4g} to {density.max():.4g} uA/um"
    below = numpy.flatnonzero(density <= low)
    if below.size == 0:
        raise GmidError(f"{low:g} uA/um lies below {reach}")
    start = below[-1]
    above = numpy.flatnonzero(density[start:] >= high)
    if above.size == 0:
        raise GmidError(f"{high:g} uA/um lies above {reach}")
    span = slice(start, start + above[0] + 1)

    # leakage can make the current fall near Vgs = 0, so only the span is checked
    where = f"between {vgs[span][0]:.4g} V and {vgs[span][-1]:.4g} V"
    if numpy.any(density[span] <= 0) or numpy.any(numpy.diff(density[span]) <= 0):
        raise GmidError(f"the current does not rise steadily {where}")
    if not numpy.all(numpy.isfinite(gm_id[span])):
        raise GmidError(f"gm/Id is not finite {where}")

    logs = numpy.log(density[span])
    targets = numpy.log(numpy.asarray(densities, dtype=float))
    return list(zip(densities, numpy.interp(targets, logs, gm_id[span]), numpy.interp(targets, logs, vgs[span])))


def corner_rows(corner, unit, data):
    rows = []
    for device, (name, sign) in DEVICES.items():
        try:
            points = curve(column(data, SWEEP), column(data, name), unit[device]["width"], DENSITIES_UA_UM[device])
        except GmidError as error:
            raise GmidError(f"corner {corner['name']}, {device}: {error}") from None
        rows += [(corner["name"], device, f"{density:g}", f"{gm_id:.2f}", f"{sign * voltage:.4f}")
                 for density, gm_id, voltage in points]
    return rows


# table

def table(build, corner_list=None, unit=None):
    unit = unit or units()
    rows = []
    for corner in corner_list or corners():
        data = simulate(corner, unit, Path(build) / corner["name"])
        rows += corner_rows(corner, unit, data)
    return rows


def write(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(COMMENT + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(HEADER)
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m samsha.gmid")
    parser.add_argument("--out", default="doc/datasheets/gmid.csv", help="table of gm/Id against current density")
    parser.add_argument("--build", default="build/gmid", help="run folders, one for each corner")
    arguments = parser.parse_args(argv)
    try:
        rows = table(arguments.build)
    except (GmidError, sim.SimulationError, kit.KitError) as error:
        parser.exit(1, f"gmid: {error}\n")
    write(arguments.out, rows)


if __name__ == "__main__":
    main()
