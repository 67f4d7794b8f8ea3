import math
import os
import sys
from pathlib import Path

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
