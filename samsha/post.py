import math
import os
import sys
from pathlib import Path

import numpy

from samsha import measure
from samsha.benchplan import PERIOD_NS, S_CM_BAND_MV, S_LINE_BAND_MV, START_US

START_LINES = ("vgr", "vbp", "vbn", "vcmfb")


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


def line_move_mv(data, cell, end_us, lines=("vbn", "vbp", "vcmfb"), released_us=START_US):
    """How far the bias lines of cell move from the fall of start at released_us to end_us, in mV."""
    columns = {line: column(data, f"v({cell}.{line})") for line in lines}
    return 1e3 * measure.line_movement(column(data, "time"), columns, released_us * 1e-6, end_us * 1e-6,
                                       PERIOD_NS * 1e-9)


def line_figures(data, cell, end_us, released_us=START_US):
    """The movement of vbn and vbp together, and of vcmfb apart, from the fall of start to end_us, in mV."""
    return {"line_move_mv": line_move_mv(data, cell, end_us, ("vbn", "vbp"), released_us),
            "vcmfb_move_mv": line_move_mv(data, cell, end_us, ("vcmfb",), released_us)}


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


def start_figures(data, cell, nodes, released_us):
    """The start of cell from the record's beginning to released_us, when its start falls: the time from which its
    reference, bias lines and common modes stay within their bands of their values then, and how far each stands
    from those values at the start S of the other benches, in us and mV.

    nodes maps a name to the (p, n) nodes of each common mode.
    """
    time = column(data, "time")
    columns = {line: column(data, f"v({cell}.{line})") for line in START_LINES}
    bands = {line: S_LINE_BAND_MV * 1e-3 for line in START_LINES}
    for name, (high, low) in nodes.items():
        columns[name] = (column(data, f"v({high})") + column(data, f"v({low})")) / 2
        bands[name] = S_CM_BAND_MV * 1e-3
    period = PERIOD_NS * 1e-9
    start = measure.start_time(time, columns, released_us * 1e-6, period, bands)
    apart = {}
    for name, values in columns.items():
        at_s, at_release = measure.period_means(time, values, [START_US * 1e-6, released_us * 1e-6], period)
        apart[name] = abs(at_s - at_release)
    return {
        "s_us": 1e6 * start,
        "line_at_s_mv": 1e3 * max(apart[line] for line in START_LINES),
        "cm_at_s_mv": 1e3 * max(apart[name] for name in nodes),
    }
