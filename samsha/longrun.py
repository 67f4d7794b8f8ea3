import argparse
import csv
import math
import sys
from pathlib import Path

import numpy

from samsha import measure, model, ratios
from samsha.benchplan import LOAD_SAMPLED_FF, LOAD_STATIC_FF, LONG_TONES

CORNER = "tt"
GAIN_HZ = 50e3


def read_figures(folder, bench, corner=CORNER):
    """The figures that a bench's post script printed in a signoff sim run folder."""
    path = Path(folder) / "spec" / bench / corner / "post.log"
    try:
        text = path.read_text()
    except OSError:
        raise measure.MeasureError(f"{path} is missing, so the {bench} run did not finish") from None
    found = {}
    for line in text.splitlines():
        words = line.split(" = ")
        if len(words) == 2:
            try:
                found[words[0].strip()] = float(words[1])
            except ValueError:
                raise measure.MeasureError(f"{path}: '{line}' is not a figure") from None
    if not found:
        raise measure.MeasureError(f"{path} holds no figure")
    return found


def tone_gains(figures):
    gains = {}
    for frequency, _ in LONG_TONES:
        key = f"tone_{frequency / 1e3:g}k_db"
        if key not in figures:
            raise measure.MeasureError(f"the run printed no {key}")
        gains[frequency] = figures[key]
    return gains


def charge_model(loaded=True):
    """The exact charge model at the ratios of sizing/shaper.toml, with the benches' output load on CH4: a static
    capacitor, and a sampled one joined in ph5 and reset to the common mode in ph1."""
    chosen, _ = ratios.load_sizing()
    bare = ratios.charge_model(chosen)
    if not loaded:
        return bare
    capacitors = dict(bare.network.capacitors)
    capacitors["load_static"] = ("h4", LOAD_STATIC_FF * 1e-15)
    capacitors["load_sampled"] = ("load", LOAD_SAMPLED_FF * 1e-15)
    switches = bare.network.switches + (("h4", "load", "ph5"), ("load", bare.network.rail, "ph1"))
    network = model.Network(capacitors=capacitors, switches=switches, rail=bare.network.rail)
    return model.ChargeModel(network, bare.schedule, ratios.READ_NS)


def model_curve(frequencies_hz, loaded=True):
    """Response of the exact charge model in dB against 50 kHz."""
    values = numpy.abs(charge_model(loaded).response([GAIN_HZ, *frequencies_hz], "h1", "h4"))
    return 20 * numpy.log10(values[1:] / values[0])


def model_figures(loaded=True):
    """Bandwidth against the gain at 50 kHz, attenuation at 3 MHz and the gain in dB over gm/(Cs fs) at 12 units."""
    charge = charge_model(loaded)
    response = lambda frequency: charge.response([frequency], "h1", "h4")[0]
    low = abs(response(GAIN_HZ))
    return {
        "bw_khz": measure.corner(response, GAIN_HZ, GAIN_HZ, ratios.FS_HZ / 2 - 1e3) / 1e3,
        "atten_3m_db": 20 * math.log10(low / abs(response(3e6))),
        "gain_db": 20 * math.log10(low * ratios.REFERENCE_CS * ratios.UNIT_F * ratios.FS_HZ),
    }


def convergence(coarse, fine):
    """Differences of the step's convergence run: gain and attenuation in dB, bandwidth as a fraction."""
    return {
        "gain_db": abs(coarse["gain_db"] - fine["gain_db"]),
        "atten_3m_db": abs(coarse["atten_3m_db"] - fine["atten_3m_db"]),
        "bw": abs(coarse["bw_khz"] - fine["bw_khz"]) / fine["bw_khz"],
    }


def write(folder, doc):
    """The response table and plot of the loaded run, with the model's curve at the same load."""
    runs = {bench: read_figures(folder, bench) for bench in ("long", "long_bare")}
    frequencies = [frequency for frequency, _ in LONG_TONES]
    model = model_curve(frequencies)
    loaded = tone_gains(runs["long"])
    bare = tone_gains(runs["long_bare"])
    rows = []
    for frequency, expected in zip(frequencies, model):
        measured = loaded[frequency] - loaded[GAIN_HZ]
        rows.append([f"{frequency / 1e3:g}", f"{loaded[frequency]:.3f}", f"{bare[frequency]:.3f}", f"{measured:.3f}",
                     f"{expected:.3f}", f"{measured - expected:.3f}"])
    doc = Path(doc)
    doc.mkdir(parents=True, exist_ok=True)
    with open(doc / "shaper_response.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency (kHz)", "gain with the load (dB)", "gain without it (dB)",
                         "with the load against 50 kHz (dB)", "model with the load against 50 kHz (dB)", "difference (dB)"])
        writer.writerows(rows)
    plot(doc / "shaper_response.png", frequencies, loaded)
    return runs


def plot(path, frequencies, loaded):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fine = numpy.geomspace(20e3, 4.9e6, 200)
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.semilogx(fine / 1e3, model_curve(fine), color="0.5", label="exact charge model, same load")
    axis.semilogx([frequency / 1e3 for frequency in frequencies],
                  [loaded[frequency] - loaded[GAIN_HZ] for frequency in frequencies], "o", color="C0",
                  label="schematic at tt, long run")
    axis.axhline(-3, color="0.8", linewidth=0.8)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("gain against 50 kHz (dB)")
    axis.set_ylim(-60, 3)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m samsha.longrun")
    parser.add_argument("--run", default="build/signoff/shaper_long")
    parser.add_argument("--doc", default="doc/datasheets")
    args = parser.parse_args(argv)
    try:
        runs = write(args.run, args.doc)
        runs["long_fine"] = read_figures(args.run, "long_fine")
    except measure.MeasureError as error:
        print(f"longrun: {error}", file=sys.stderr)
        return 1
    for bench, figures in runs.items():
        print(bench, " ".join(f"{key}={figures[key]:.4g}" for key in ("gain_db", "bw_khz", "atten_3m_db", "idd_ua")))
    steps = convergence(runs["long"], runs["long_fine"])
    print("step", " ".join(f"{key}={value:.4g}" for key, value in steps.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
