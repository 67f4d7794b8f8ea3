import math
import os
import sys
from pathlib import Path

import numpy

from samsha import measure
from samsha.benchplan import PERIOD_NS, START_US


def print_figures(name, values):
    """Print each figure as "name = number" for signoff, refusing one that is not finite."""
    for key, value in values.items():
        if not math.isfinite(value):
            print(f"{name}: {key} is not finite", file=sys.stderr)
            return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


def main(name, record, figures, argv):
    """Read record from the folder given first in argv, or from $SIGNOFF_DIR, and print its figures."""
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(measure.waveform(folder / record))
    except (measure.MeasureError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return print_figures(name, values)


def column(data, name):
    try:
        return data[name]
    except KeyError:
        raise measure.MeasureError(f"the record has no column {name}") from None


def line_move_mv(data, cell, end_us, lines=("vbn", "vbp", "vcmfb")):
    """How far the bias lines of cell move from the fall of start to end_us, in mV."""
    columns = {line: column(data, f"v({cell}.{line})") for line in lines}
    return 1e3 * measure.line_movement(column(data, "time"), columns, START_US * 1e-6, end_us * 1e-6,
                                       PERIOD_NS * 1e-9)


def line_figures(data, cell, end_us):
    """The movement of vbn and vbp together, and of vcmfb apart, from the fall of start to end_us, in mV."""
    return {"line_move_mv": line_move_mv(data, cell, end_us, lines=("vbn", "vbp")),
            "vcmfb_move_mv": line_move_mv(data, cell, end_us, lines=("vcmfb",))}


def saturation_margin_mv(data, inside, sides):
    """The least margin of the signal inverters' drain-source voltage over its saturation voltage, in mV.

    sides holds (output node, nMOS, pMOS) for each half, and inside picks the samples of the record.
    """
    supply = column(data, "v(vdd_dut)")[inside]
    margins = []
    for node, nmos, pmos in sides:
        swing = column(data, f"v({node})")[inside]
        saturation_n = numpy.abs(column(data, f"@n.xdut.{nmos}.nsg13_lv_nmos[vdss]")[inside])
        saturation_p = numpy.abs(column(data, f"@n.xdut.{pmos}.nsg13_lv_pmos[vdss]")[inside])
        margins.append(numpy.min(swing - saturation_n))
        margins.append(numpy.min(supply - swing - saturation_p))
    return 1e3 * min(margins)


def supply_current_ua(data, inside):
    """The mean current that the cell draws from vdut over the samples that inside picks, in uA."""
    time = column(data, "time")[inside]
    return -1e6 * numpy.trapezoid(column(data, "i(vdut)")[inside], time) / (time[-1] - time[0])
