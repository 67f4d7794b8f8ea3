import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from samsha import measure, post  # noqa: E402
from samsha.benchplan import START_RECORD_US, START_US  # noqa: E402

# the operating point is read as the mean over the last microsecond
TAIL_US = 1.0


def figures(data):
    try:
        time = data["time"]
        columns = {name: data[name] for name in ("v(outp)", "v(outn)", "v(vdd_ramp)")}
        lines = [(data[f"v(xramp.{node})"], data[f"v(xsteady.{node})"]) for node in ("vbp", "vbn", "vgr")]
        gates = [(data[f"v(xramp.{node})"], data[f"v(xsteady.{node})"]) for node in ("gnp", "gpp", "gnn", "gpn")]
    except KeyError as error:
        raise measure.MeasureError(f"the record has no column {error.args[0]}") from None
    end = (START_US + START_RECORD_US) * 1e-6
    if time.size < 2 or time[-1] < end * (1 - 1e-9):
        raise measure.MeasureError("the run ends before the record does")
    tail = time >= end - TAIL_US * 1e-6
    common = (columns["v(outp)"] + columns["v(outn)"]) / 2 - columns["v(vdd_ramp)"] / 2
    differential = columns["v(outp)"] - columns["v(outn)"]
    return {
        "start_cm_mv": 1e3 * abs(float(numpy.mean(common[tail]))),
        "start_dm_mv": 1e3 * abs(float(numpy.mean(differential[tail]))),
        "start_bias_mv": 1e3 * max(abs(float(numpy.mean(ramp[tail] - steady[tail]))) for ramp, steady in lines),
        # the gates hold what they had when start fell, so an unsettled bias stays on them for about 100 us
        "start_gate_mv": 1e3 * max(abs(float(numpy.mean(ramp[tail] - steady[tail]))) for ramp, steady in gates),
        **post.line_figures(data, "xramp", START_US + START_RECORD_US),
    }


def main(argv=None):
    return post.main("gmcell_start", "gmcell_start.txt", figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
