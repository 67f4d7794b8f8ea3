import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from samsha import measure, post  # noqa: E402
from samsha.benchplan import COST_STOP_US, START_US  # noqa: E402


def figures(data):
    """Supply current over the last microsecond and the bias lines' movement after start, so that a timed run
    is also seen to have started."""
    time = post.column(data, "time")
    if time.size < 2 or time[-1] < COST_STOP_US * 1e-6 * (1 - 1e-9):
        raise measure.MeasureError("the run ends before the record does")
    inside = time >= (COST_STOP_US - 1.0) * 1e-6
    if COST_STOP_US - 1.0 < START_US:
        raise measure.MeasureError("the current is read while start is high")
    return {"idd_ua": post.supply_current_ua(data, inside), **post.line_figures(data, "xdut.xgm", COST_STOP_US)}


def main(argv=None):
    return post.main("shaper_cost", "shaper_cost.txt", figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
