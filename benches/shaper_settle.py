import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from samsha import measure, post, settling  # noqa: E402

# the last pis sub-phase: every part of Cs rejoins the bus at 16 ns, and CH1 holds its third incremental capacitor
PIS_WINDOW_NS = 16.0
PIS_GROUP = {"bus", "h1", "i13"}


def voltages(data):
    found = {}
    for node in settling.nodes() + ["vcm"]:
        found[node] = post.column(data, settling.probe(node))
    return found


def figures(data, rows=None):
    rows = settling.residuals(post.column(data, "time"), voltages(data)) if rows is None else rows
    closing = [row for row in rows if row["closing"]]
    opening = [row for row in rows if not row["closing"]]
    if not closing or not opening:
        raise measure.MeasureError("the record holds no closing window or no opening one")
    worst, kick = settling.slowest(closing), settling.slowest(opening)
    pis = [row for row in closing if row["start_ns"] == PIS_WINDOW_NS and set(row["nodes"]) == PIS_GROUP]
    if len(pis) != 1:
        raise measure.MeasureError("the record holds no window of the last pis sub-phase")
    return {
        "settle_tc": worst["time_constants"],
        "settle_start_ns": worst["start_ns"],
        "settle_spread_mv": worst["spread_mv"],
        "pis_tc": pis[0]["time_constants"],
        "kick_tc": kick["time_constants"],
        "kick_start_ns": kick["start_ns"],
        "windows": float(len(rows)),
    }


def write_windows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["start (ns)", "end (ns)", "nodes", "begins as a switch closes", "residual", "time constants",
                         "spread (mV)"])
        for row in sorted(rows, key=lambda row: row["time_constants"]):
            writer.writerow([f"{row['start_ns']:g}", f"{row['end_ns']:g}", " ".join(row["nodes"]),
                             "yes" if row["closing"] else "no", f"{row['residual']:.3g}",
                             f"{row['time_constants']:.2f}", f"{row['spread_mv']:.1f}"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))

    def read(data):
        rows = settling.residuals(post.column(data, "time"), voltages(data))
        write_windows(folder / "shaper_settle_windows.csv", rows)
        return figures(data, rows)

    return post.main("shaper_settle", "shaper_settle.txt", read, [str(folder)])


if __name__ == "__main__":
    sys.exit(main())
