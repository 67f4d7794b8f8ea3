import math
import os
import sys
from pathlib import Path

from samsha import measure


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
