import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from samsha import measure, post, settling  # noqa: E402
from samsha.benchplan import OPENBIT_STOP_US  # noqa: E402

UNIT_FF = 100.0


def figures(data, bits=3):
    """Lowest and highest bottom plate of the open bits, and the largest charge that one open bit takes from the
    bus, its unit count times its largest voltage, which stays zero while the bottom plate follows the bus."""
    time = post.column(data, "time")
    if time.size < 2 or time[-1] < OPENBIT_STOP_US * 1e-6 * (1 - 1e-9):
        raise measure.MeasureError("the run ends before the record does")
    bus = post.column(data, settling.probe("bus"))
    lowest, highest, charge, apart = [], [], [], []
    for bit in range(bits):
        plate = post.column(data, settling.probe(f"c{bit}"))
        lowest.append(float(plate.min()))
        highest.append(float(plate.max()))
        apart.append(float(numpy.abs(plate - bus).max()))
        charge.append(2**bit * UNIT_FF * apart[-1])
    return {
        "plate_low_mv": 1e3 * min(lowest),
        "plate_high_mv": 1e3 * max(highest),
        "plate_from_bus_mv": 1e3 * max(apart),
        "charge_fc": max(charge),
    }


def main(argv=None):
    return post.main("shaper_openbit", "shaper_openbit.txt", figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
