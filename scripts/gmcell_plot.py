import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from samsha import measure  # noqa: E402
from samsha.benchplan import PERIOD_NS, RECORD_START_US, RECORD_US, SAMPLE_NS  # noqa: E402

# periods shown around the peak of CH1 in the lower panel
ZOOM_PERIODS = 4


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python scripts/gmcell_plot.py")
    parser.add_argument("record", help="gmcell_thd.txt of one run of the thd bench")
    parser.add_argument("--title", default="")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    data = measure.waveform(args.record)
    time = data["time"]
    first, last = RECORD_START_US * 1e-6, (RECORD_START_US + RECORD_US) * 1e-6
    inside = (time >= first) & (time <= last)
    periods = int(round(RECORD_US * 1e3 / PERIOD_NS))
    instants = first + (numpy.arange(periods) * PERIOD_NS + SAMPLE_NS) * 1e-9

    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(8, 6.5))
    for side, colour in (("hp", "tab:blue"), ("hn", "tab:orange")):
        values = data[f"v({side})"]
        whole.plot(time[inside] * 1e6, values[inside], colour, linewidth=0.6, label=f"CH1, {side[1]} half")
        whole.plot(instants * 1e6, numpy.interp(instants, time, values), ".", color=colour, markersize=2.5,
                   label=f"read at the end of ph1, {side[1]} half")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("V")
    whole.legend(fontsize=7, loc="upper right")
    whole.set_title(args.title, fontsize=9)

    peak = time[inside][numpy.argmax(data["v(hp)"][inside])]
    start = numpy.floor(peak / (PERIOD_NS * 1e-9)) * PERIOD_NS * 1e-9 - (ZOOM_PERIODS // 2) * PERIOD_NS * 1e-9
    near = (time >= start) & (time <= start + ZOOM_PERIODS * PERIOD_NS * 1e-9)
    zoom.plot((time[near] - start) * 1e9, data["v(hp)"][near], "tab:blue", label="CH1, p half")
    current = zoom.twinx()
    current.plot((time[near] - start) * 1e9, data["i(vsensep)"][near] * 1e6, "tab:green", linewidth=0.7,
                 label="gm-cell output current, p half")
    zoom.set_xlabel(f"time from {start * 1e6:.2f} us (ns)")
    zoom.set_ylabel("V")
    current.set_ylabel("uA")
    zoom.legend(fontsize=7, loc="upper left")
    current.legend(fontsize=7, loc="lower left")

    figure.tight_layout()
    figure.savefig(args.out, dpi=110)
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
