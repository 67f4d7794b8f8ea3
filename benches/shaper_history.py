import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from samsha import measure, post, schedule, settling  # noqa: E402
from samsha.benchplan import PERIOD_NS  # noqa: E402

NODES = ("h2", "h3")
BEFORE_NS = 0.1
AFTER_NS = 0.6


def figures(data):
    """For CH2 and CH3, which hold no drawn capacitor: the largest step at an edge of the last period and the
    mean offset from the network's level over that period."""
    time = post.column(data, "time")
    periods = int(numpy.floor(time[-1] / (PERIOD_NS * 1e-9) + 1e-9)) if time.size else 0
    if periods < 2:
        raise measure.MeasureError("the record holds less than two periods")
    origin = (periods - 1) * PERIOD_NS * 1e-9
    level = float(numpy.interp(origin, time, post.column(data, "v(vcm)")))
    inside = (time >= origin) & (time <= origin + PERIOD_NS * 1e-9)
    values = {}
    for node in NODES:
        trace = post.column(data, settling.probe(node))
        steps = []
        for edge in schedule.shaper().edges():
            before = numpy.interp(origin + (edge - BEFORE_NS) * 1e-9, time, trace)
            after = numpy.interp(origin + (edge + AFTER_NS) * 1e-9, time, trace)
            steps.append(abs(after - before))
        values[f"{node}_step_mv"] = 1e3 * max(steps)
        span = time[inside][-1] - time[inside][0]
        values[f"{node}_offset_mv"] = 1e3 * (numpy.trapezoid(trace[inside], time[inside]) / span - level)
    return values


def main(argv=None):
    return post.main("shaper_history", "shaper_history.txt", figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
