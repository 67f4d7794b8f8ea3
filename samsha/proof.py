import argparse
import csv
import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy

from samsha import measure, model, schedule, sim

ROOT = Path(__file__).resolve().parent.parent

FS_HZ = 10e6
ALPHA = 0.9
ALPHA_O = 0.5
CS_F = 1e-12
BOUND_DB = 0.5

# largest transient step, from the convergence run in the proof study
STEP = "1n"

# one packet of 1 pC centred at 2.5 ns, inside the first sub-phase of every schedule here
PACKET_C = 1e-12
PACKET_START_NS = 2.0
PACKET_EDGE_NS = 0.1
PACKET_FLAT_NS = 0.8
PACKET_CENTRE_NS = PACKET_START_NS + PACKET_EDGE_NS + PACKET_FLAT_NS / 2

# shaper tones: whole bins of a 200-period record after 50 periods of settling
RECORD_PERIODS = 200
SETTLE_PERIODS = 50
TONE_A = 1e-6
SHAPER_READ_NS = 99.75


@dataclass
class Comparison:
    name: str
    frequencies_hz: numpy.ndarray
    bench: numpy.ndarray
    model: numpy.ndarray
    response: str

    def largest(self):
        """Largest difference in dB and the frequency where it occurs."""
        difference, index = measure.largest_difference_db(self.bench, self.model)
        return difference, float(self.frequencies_hz[index])


def _ns(value):
    return f"{value:.6g}n"


def _sources(plan):
    return [(name, schedule.source(plan, name, 0, 1)) for name in plan.signals]


def _packet():
    return {
        "packet_current": f"{PACKET_C / ((PACKET_FLAT_NS + PACKET_EDGE_NS) * 1e-9):.6g}",
        "packet_start": _ns(PACKET_START_NS),
        "packet_edge": _ns(PACKET_EDGE_NS),
        "packet_flat": _ns(PACKET_FLAT_NS),
    }


def _ratio_caps(alpha=ALPHA, alpha_o=ALPHA_O, cs=CS_F):
    """ch and cih that give alpha = CH/(CH+CS) and alpha_o = CIH/(CIH+CH+CS)."""
    ch = cs * alpha / (1 - alpha)
    cih = (ch + cs) * alpha_o / (1 - alpha_o)
    return ch, cih


# equation (3): one re-engaged history capacitor

def equation3(folder, frequencies_hz, step=STEP, main_phases=60):
    """Vn3/Vn read from the bench, from equation (3) and from the exact model."""
    plan = schedule.shaper(phases=3, staircase=False)
    ch, cih = _ratio_caps()
    node = ch + CS_F
    main_ns = plan.period_ns / 3
    deck = sim.render("proof/equation3.sp.j2", cn=node, cih=cih, sources=_sources(plan), step=step,
                      stop=_ns(main_phases * main_ns + 1), output="equation3.txt", **_packet())
    data = sim.run(deck, folder, "equation3.txt")
    offsets = numpy.arange(main_phases) * main_ns * 1e-9
    before = sim.sample(data["time"], data["v(n)"], offsets + 8.0e-9)
    after = sim.sample(data["time"], data["v(n)"], offsets + 32.0e-9)

    # the packet stays on the node, so both records settle to one value; differencing removes it and keeps the ratio
    rate = 3 * FS_HZ
    bench = (measure.dtft(numpy.diff(after, prepend=0.0), frequencies_hz, rate)
             / measure.dtft(numpy.diff(before, prepend=0.0), frequencies_hz, rate))

    capacitors, switches = model.history("n", "n", node, [cih] * 3)
    network = model.Network(capacitors=capacitors, switches=tuple(switches))
    packets = [PACKET_CENTRE_NS + index * main_ns for index in range(3)]
    exact = (model.ChargeModel(network, plan, 32.0).response(frequencies_hz, "n", "n", packets)
             / model.ChargeModel(network, plan, 8.0).response(frequencies_hz, "n", "n", packets))
    equation = model.equation3(frequencies_hz, FS_HZ, 3, [ALPHA_O] * 3)
    return (Comparison("equation (3)", numpy.asarray(frequencies_hz), bench, equation, "Vn3/Vn"),
            Comparison("exact model, equation (3) bench", numpy.asarray(frequencies_hz), bench, exact, "Vn3/Vn"))


# equations (7) and (11): second-order filters with three phases

# the first sub-phase of ph2, just before pih1, where equation (7) reads v2
MARKER_NS = 42.0
SECOND_ORDER_PERIODS = 400


def _engage(split):
    """Signal of each incremental capacitor of CH1 and CH2, shared by both or split by history capacitor."""
    return [[schedule.incremental_signals(index, stage if split else None) for index in (1, 2, 3)] for stage in (1, 2)]


def second_order_network(local, cs, ch, cih, split=False):
    capacitors, switches = {"cs": ("bus", cs)}, []
    for stage, signals in zip((1, 2), _engage(split)):
        if local:
            own_capacitors, own_switches = model.history(f"h{stage}", f"h{stage}", ch, [cih] * 3, signals)
        else:
            own_capacitors, own_switches = {f"ch{stage}": (f"h{stage}", ch)}, []
        capacitors.update(own_capacitors)
        switches += own_switches + [("bus", f"h{stage}", f"ph{stage}")]
    switches.append(("bus", "cm", "ph3"))
    return model.Network(capacitors=capacitors, switches=tuple(switches))


def _second_order_run(folder, local, ch, cih, plan, split, step, periods):
    deck = sim.render("proof/equation7.sp.j2", phases=3, local=local, cs=CS_F, ch=ch, cih=cih, engage=_engage(split),
                      sources=_sources(plan), step=step, stop=_ns(periods * plan.period_ns),
                      output="second_order.txt", **_packet())
    return sim.run(deck, folder, "second_order.txt")


def _second_order_read(data, plan, read_ns, periods, frequencies_hz):
    """V2/Qin of a packet bench record, read once per period at read_ns."""
    reads = numpy.arange(periods) * plan.period_ns * 1e-9 + read_ns * 1e-9
    record = sim.sample(data["time"], data["v(h2)"], reads)
    return measure.dtft(record, frequencies_hz, FS_HZ) / PACKET_C


def second_order(folder, frequencies_hz, local, step=STEP, periods=SECOND_ORDER_PERIODS):
    """V2/Qin at the first sub-phase of ph2, from the bench, the paper's equation and the exact model."""
    plan = schedule.shaper(phases=3, staircase=False)
    ch, cih = _ratio_caps()
    data = _second_order_run(folder, local, ch, cih, plan, False, step, periods)
    bench = _second_order_read(data, plan, MARKER_NS, periods, frequencies_hz)

    network = second_order_network(local, CS_F, ch, cih)
    exact = model.ChargeModel(network, plan, MARKER_NS).response(frequencies_hz, "h1", "h2", [PACKET_CENTRE_NS])
    if local:
        equation = model.equation7(frequencies_hz, FS_HZ, ALPHA, [ALPHA_O] * 3, CS_F)
        name = "equation (7)"
    else:
        equation = model.equation11(frequencies_hz, FS_HZ, ALPHA, CS_F)
        name = "equation (11)"
    frequencies_hz = numpy.asarray(frequencies_hz)
    return (Comparison(name, frequencies_hz, bench, equation, "V2/Qin"),
            Comparison(f"exact model, {name} bench", frequencies_hz, bench, exact, "V2/Qin"))


# readings of equation (7), each on the circuit of its bench

def _composite_caps(alpha=ALPHA, alpha_o=ALPHA_O, cs=CS_F):
    """ch and cih that give alpha = (CH + 3 CIH)/(CH + 3 CIH + CS) and alpha_o = CIH/(CIH + CH + CS)."""
    total = cs * alpha / (1 - alpha)
    share = alpha_o / (1 - alpha_o)
    ch = (total - 3 * share * cs) / (1 + 3 * share)
    if ch <= 0:
        raise ValueError(f"alpha = {alpha} and alpha_o = {alpha_o} leave no fixed history capacitor")
    return ch, share * (ch + cs)


ENGAGEMENTS = {
    "every main phase": lambda plan: plan,
    "own main phase": lambda plan: schedule.own_phase(plan, 2),
    "held": schedule.held_to_phase_end,
}

READINGS = (
    ("as stated", "every main phase", False),
    ("incremental capacitors engaged in their own main phase only", "own main phase", False),
    ("incremental capacitors held to the end of the main phase", "held", False),
    ("alpha of the composite history capacitor", "every main phase", True),
)


def least(differences):
    """The key whose (difference, frequency) holds the least difference, the earliest key on a tie."""
    if not differences:
        raise ValueError("no differences to choose from")
    return min(sorted(differences), key=lambda key: differences[key][0])


def equation7_readings(folder, frequencies_hz, step=STEP, periods=SECOND_ORDER_PERIODS, readings=READINGS):
    """Largest difference of equation (7) from its bench under each reading, at the marker and at the best instant.

    The frequencies must hold 50 kHz, where the signed difference at the marker is given
    too. The best instant is the middle of the stretch, of all stretches between two
    edges of the period, at which the difference up to the highest frequency is least.
    """
    frequencies_hz = numpy.asarray(frequencies_hz, dtype=float)
    low = numpy.flatnonzero(frequencies_hz == GAIN_HZ)
    if low.size != 1:
        raise ValueError(f"the frequencies must hold {GAIN_HZ:g} Hz once")
    equation = model.equation7(frequencies_hz, FS_HZ, ALPHA, [ALPHA_O] * 3, CS_F)
    results = []
    for name, engagement, composite in readings:
        plan = ENGAGEMENTS[engagement](schedule.shaper(phases=3, staircase=False))
        ch, cih = _composite_caps() if composite else _ratio_caps()
        split = schedule.incremental_signals(1, 1) in plan.signals
        data = _second_order_run(Path(folder) / f"reading{len(results)}", True, ch, cih, plan, split, step, periods)

        def difference(instant):
            bench = _second_order_read(data, plan, instant, periods, frequencies_hz)
            largest, index = measure.largest_difference_db(bench, equation)
            return largest, float(frequencies_hz[index]), bench

        marker_db, marker_hz, bench = difference(MARKER_NS)
        low_db = 20 * math.log10(abs(bench[low[0]]) / abs(equation[low[0]]))
        network = second_order_network(True, CS_F, ch, cih, split)
        exact = model.ChargeModel(network, plan, MARKER_NS).response(frequencies_hz, "h1", "h2", [PACKET_CENTRE_NS])
        instants = {(start + end) / 2: difference((start + end) / 2)[:2] for start, end, _ in plan.intervals()}
        best_ns = least(instants)
        results.append({
            "reading": name, "ch": ch, "cih": cih,
            "marker_db": marker_db, "marker_hz": marker_hz, "low_db": low_db,
            "exact_db": measure.largest_difference_db(bench, exact)[0],
            "best_ns": best_ns, "best_db": instants[best_ns][0], "best_hz": instants[best_ns][1],
        })
    return results


# first-order filter

def first_order(folder, ratio, step=STEP):
    """-3 dB frequency of the first-order bench at Cs/CH = ratio, with the estimate and the exact filter."""
    plan = schedule.first_order()
    ch = CS_F / ratio
    alpha = ch / (ch + CS_F)
    periods = int(math.ceil(math.log(1e-9) / math.log(alpha))) + 10
    read_ns = 75.0
    deck = sim.render("proof/first_order.sp.j2", cs=CS_F, ch=ch, sources=_sources(plan), step=step,
                      stop=_ns(periods * plan.period_ns), output="first_order.txt", **_packet())
    data = sim.run(deck, folder, "first_order.txt")
    reads = numpy.arange(periods) * plan.period_ns * 1e-9 + read_ns * 1e-9
    record = sim.sample(data["time"], data["v(h)"], reads)

    exact = model.first_order_corner(alpha, FS_HZ)
    bench = measure.corner(lambda frequency: measure.dtft(record, frequency, FS_HZ)[0], 0.0, 1.0, FS_HZ / 2)
    network = model.Network(capacitors={"ch": ("h", ch), "cs": ("s", CS_F)},
                            switches=(("s", "h", "ph1"), ("s", "cm", "ph2")))
    charge = model.ChargeModel(network, plan, read_ns)
    modelled = measure.corner(lambda frequency: charge.response(frequency, "h", "h", [PACKET_CENTRE_NS])[0],
                              0.0, 1.0, FS_HZ / 2)
    return {
        "ratio": ratio,
        "alpha": alpha,
        "estimate_hz": model.first_order_estimate(CS_F, ch, FS_HZ),
        "exact_hz": exact,
        "model_hz": modelled,
        "bench_hz": bench,
        "record": record,
    }


# the shaper, N = 5

def _bin(frequency_hz):
    """The DFT bin of the once-per-period record on which a tone lands, folded below half the record."""
    width = FS_HZ / RECORD_PERIODS
    index = int(round(frequency_hz / width))
    if not math.isclose(index * width, frequency_hz, rel_tol=1e-9):
        raise ValueError(f"{frequency_hz} Hz is not a whole bin of {width} Hz")
    index %= RECORD_PERIODS
    return min(index, RECORD_PERIODS - index)


def settling(cs, ch, cih, staircase=True, reset_parts=False, parasitic=None):
    """Periods after which the slowest pole of the filter has fallen by 180 dB, and never fewer than SETTLE_PERIODS."""
    charge = shaper_charge(cs, ch, cih, staircase, reset_parts, parasitic)
    radius = max(abs(numpy.linalg.eigvals(charge.transition())))
    return max(SETTLE_PERIODS, int(math.ceil(math.log(1e-9) / math.log(radius))))


def shaper_deck(plan, cs, ch, cih, current, stop, reset_parts=False, parasitic=None, step=STEP):
    return sim.render("proof/shaper.sp.j2", phases=5, cs=cs, history=model.stage_values(ch, 4), cih=cih, sources=_sources(plan),
                      reset_parts=reset_parts, parasitic=sorted((parasitic or {}).items()), current=current,
                      step=step, stop=stop, output="shaper.txt")


def shaper_bench(folder, tones_hz, cs, ch, cih, staircase=True, reset_parts=False, step=STEP, parasitic=None):
    """Once-per-period response of CH4 to a sum of current tones into CH1, in V/A, with the DC response first.

    ch is one value or one a stage, and parasitic maps a node to its added capacitance.
    The tones must land on distinct bins after sampling.
    """
    plan = schedule.shaper(staircase=staircase, reset_parts=reset_parts)
    bins = [_bin(frequency) for frequency in tones_hz]
    if len(set(bins) | {0}) != len(bins) + 1:
        raise ValueError("two tones land on one bin")
    current = f"{TONE_A:g}" + "".join(f"+{TONE_A:g}*sin(2*pi*{frequency:.9g}*time)" for frequency in tones_hz)
    settle = settling(cs, ch, cih, staircase, reset_parts, parasitic)
    periods = settle + RECORD_PERIODS
    deck = shaper_deck(plan, cs, ch, cih, current, _ns(periods * plan.period_ns), reset_parts, parasitic, step)
    data = sim.run(deck, folder, "shaper.txt")
    reads = (numpy.arange(settle, periods) * plan.period_ns + SHAPER_READ_NS) * 1e-9
    record = sim.sample(data["time"], data["v(h4)"], reads)
    amplitudes = measure.tones(record, [0] + bins) / TONE_A
    return amplitudes


def shaper_charge(cs, ch, cih, staircase=True, reset_parts=False, parasitic=None):
    """The exact model of one shaper half, read on CH4 at the end of phase 5."""
    plan = schedule.shaper(staircase=staircase, reset_parts=reset_parts)
    network = model.shaper_network(cs, ch, [cih] * 3, reset_parts=reset_parts, parasitic=parasitic)
    return model.ChargeModel(network, plan, SHAPER_READ_NS)


def shaper_model(tones_hz, cs, ch, cih, staircase=True, reset_parts=False, parasitic=None):
    return shaper_charge(cs, ch, cih, staircase, reset_parts, parasitic).response(tones_hz, "h1", "h4")


def shaper(folder, tones_hz, cs, ch, cih, staircase=True, reset_parts=False, step=STEP, name="exact model, shaper bench",
           parasitic=None):
    """The exact model against the ideal shaper bench, with the DC gain over 1/(Cs fs)."""
    bench = shaper_bench(folder, tones_hz, cs, ch, cih, staircase, reset_parts, step, parasitic)
    exact = shaper_model(numpy.concatenate([[0.0], tones_hz]), cs, ch, cih, staircase, reset_parts, parasitic)
    comparison = Comparison(name, numpy.asarray(tones_hz, dtype=float), bench[1:], exact[1:], "VCH4/Iin")
    return comparison, float(abs(bench[0].real) * cs * FS_HZ)


def rejection(folder, aliases_hz, reference_hz, cs, ch, cih, staircase=True, reset_parts=False, step=STEP,
              parasitic=None):
    """Rejection of each alias tone against the reference tone, in dB, as (bench, exact model) pairs."""
    folder = Path(folder)
    options = (staircase, reset_parts)
    reference = abs(shaper_bench(folder / "reference", [reference_hz], cs, ch, cih, *options, step, parasitic)[1])
    exact_reference = abs(shaper_model([reference_hz], cs, ch, cih, *options, parasitic)[0])
    results = {}
    for index, frequency in enumerate(aliases_hz):
        tone = abs(shaper_bench(folder / f"alias{index}", [frequency], cs, ch, cih, *options, step, parasitic)[1])
        exact = abs(shaper_model([frequency], cs, ch, cih, *options, parasitic)[0])
        results[frequency] = (20 * math.log10(reference / tone), 20 * math.log10(exact_reference / exact))
    return results


# figures of the shaper

GAIN_HZ = 50e3
ATTENUATION_HZ = 3e6


def shaper_figures(cs, ch, cih, staircase=True, reset_parts=False, parasitic=None):
    """Gain at 50 kHz over gm/(Cs fs), -3 dB frequency against DC and against 50 kHz, and attenuation at 3 MHz."""
    # a vanishing CH keeps the model's every capacitor positive
    if not numpy.ndim(ch):
        ch = max(ch, 1e-6 * cs)
    charge = shaper_charge(cs, ch, cih, staircase, reset_parts, parasitic)
    response = lambda frequency: charge.response([frequency], "h1", "h4")[0]
    low, high = abs(response(GAIN_HZ)), abs(response(ATTENUATION_HZ))
    return {
        "gain_db": 20 * math.log10(low * cs * FS_HZ),
        "bandwidth_hz": measure.corner(response, 0.0, 1e3, FS_HZ / 2 - 1e3),
        "bandwidth_50k_hz": measure.corner(response, GAIN_HZ, GAIN_HZ, FS_HZ / 2 - 1e3),
        "attenuation_db": 20 * math.log10(low / high),
    }


def equation10_corner(cs, ch, cih):
    """-3 dB frequency of equation (10) at the alphas of one set of capacitors."""
    alpha, _, alpha_o, _ = model.alphas(ch, cs, [cih] * 3)
    response = lambda frequency: model.equation10([frequency], FS_HZ, alpha, alpha_o, cs)[0]
    return measure.corner(response, 0.0, 1e3, FS_HZ / 2 - 1e3)


# noise of the staircase connections

NOISE_HZ = 200e3
NOISE_GAIN_DB = 11.5
KELVIN = 300.0


def kt_c_noise(cs, ch, cih, staircase=True, reset_parts=False, gain_db=NOISE_GAIN_DB, frequency_hz=NOISE_HZ,
               parasitic=None):
    """Input-referred kT/C density at one frequency in V/rtHz, for gm = 10^(gain_db/20) Cs fs."""
    charge = shaper_charge(cs, ch, cih, staircase, reset_parts, parasitic)
    transconductance = 10 ** (gain_db / 20) * cs * FS_HZ
    density = charge.noise([frequency_hz], "h4", KELVIN)[0]
    gain = transconductance * abs(charge.response([frequency_hz], "h1", "h4")[0])
    return math.sqrt(density) / gain


CONNECTIONS = (
    ("constant Cs", False, False),
    ("staircase, open parts float", True, False),
    ("staircase, open parts reset", True, True),
)


# the study

def _commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


def _write_csv(path, header, rows):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def study(out, doc, sizing):
    out, doc = Path(out), Path(doc)
    doc.mkdir(parents=True, exist_ok=True)
    frequencies = numpy.unique(numpy.concatenate([numpy.geomspace(10e3, 1e6, 41), [50e3, 100e3, 500e3]]))
    # a 100 fF unit puts Cs at 1.2 pF; only the noise depends on it
    from samsha import ratios

    chosen, _ = ratios.load_sizing(sizing)
    cs, ch, cih, added = ratios.bench_network(ratios.nominal_bench_ratios(chosen))
    sampled = sampled_capacitance(cs, added)
    tones = [FS_HZ / RECORD_PERIODS * index for index in range(1, 21)] + [ATTENUATION_HZ]
    print(f"proof study at {_commit()}")

    # the paper's equations and the exact model against the benches
    comparisons = list(equation3(out / "equation3", frequencies))
    comparisons += second_order(out / "equation7", frequencies, True)
    comparisons += second_order(out / "equation11", frequencies, False)
    shaper_comparison, dc_gain = shaper(out / "shaper", tones, cs, ch, cih, parasitic=added)
    comparisons.append(shaper_comparison)
    alpha_ch, alpha_cih = _ratio_caps()
    comparisons.append(shaper(out / "shaper_alpha", tones[:-1], CS_F, alpha_ch, alpha_cih,
                              name="exact model, shaper bench at alpha = 0.9")[0])
    rows = []
    for comparison in comparisons:
        inside = comparison.frequencies_hz <= 1e6
        difference, index = measure.largest_difference_db(comparison.bench[inside], comparison.model[inside])
        where = comparison.frequencies_hz[inside][index]
        verdict = "within" if difference <= BOUND_DB else "miss"
        rows.append((comparison.name, comparison.response, f"{difference:.4f}", f"{where / 1e3:.1f}", verdict))
    _write_csv(doc / "comparisons.csv", ["comparison", "response", "largest difference up to 1 MHz (dB)",
                                         "at (kHz)", "against 0.5 dB"], rows)
    detail = []
    for comparison in comparisons[:6]:
        # charge responses are given over 1/Cs
        scale = CS_F if comparison.response == "V2/Qin" else 1.0
        for frequency, bench, other in zip(comparison.frequencies_hz, comparison.bench, comparison.model):
            if frequency in (50e3, 100e3, 500e3, 1e6):
                detail.append((comparison.name, f"{frequency / 1e3:.0f}", f"{20 * math.log10(abs(bench) * scale):.3f}",
                               f"{20 * math.log10(abs(other) * scale):.3f}"))
    _write_csv(doc / "points.csv", ["comparison", "frequency (kHz)", "bench (dB)", "model or equation (dB)"], detail)

    # equation (7) under other readings of the paper
    readings = equation7_readings(out / "equation7_readings", frequencies)
    _write_csv(doc / "equation7_readings.csv",
               ["reading", "CH (pF)", "CIH (pF)", "at 42 ns (dB)", "at (kHz)", "bench over equation at 50 kHz (dB)",
                "exact model at 42 ns (dB)", "best read instant (ns)", "there (dB)", "at (kHz)"],
               [(row["reading"], f"{row['ch'] * 1e12:.2f}", f"{row['cih'] * 1e12:.2f}", f"{row['marker_db']:.2f}",
                 f"{row['marker_hz'] / 1e3:.0f}", f"{row['low_db']:+.2f}", f"{row['exact_db']:.3f}",
                 f"{row['best_ns']:.2f}", f"{row['best_db']:.2f}", f"{row['best_hz'] / 1e3:.0f}") for row in readings])

    # the first-order estimate
    first_rows = []
    for ratio in (0.02, 0.05, 1 / 9, 0.2, 0.5, 1.0, 2.0):
        result = first_order(out / "first_order" / f"{ratio:.4f}", ratio)
        if ratio == 1 / 9:
            first_record = result["record"]
        error = (result["estimate_hz"] - result["bench_hz"]) / result["bench_hz"]
        first_rows.append((f"{ratio:.4f}", f"{result['alpha']:.4f}", f"{result['estimate_hz'] / 1e3:.1f}",
                           f"{result['exact_hz'] / 1e3:.1f}", f"{result['model_hz'] / 1e3:.1f}",
                           f"{result['bench_hz'] / 1e3:.1f}", f"{100 * error:.1f}"))
    _write_csv(doc / "first_order.csv", ["Cs/CH", "alpha", "estimate (kHz)", "exact filter (kHz)",
                                         "exact model (kHz)", "bench (kHz)", "estimate error (%)"], first_rows)

    # each testbench again at a tenth of the largest step
    fine = "0.1n"
    reruns = (
        ("equation (3) bench", comparisons[0].bench,
         lambda folder: equation3(folder, frequencies, fine)[0].bench),
        ("equation (7) bench", comparisons[2].bench,
         lambda folder: second_order(folder, frequencies, True, fine)[0].bench),
        ("equation (11) bench", comparisons[4].bench,
         lambda folder: second_order(folder, frequencies, False, fine)[0].bench),
        ("first-order bench", measure.dtft(first_record, frequencies, FS_HZ),
         lambda folder: measure.dtft(first_order(folder, 1 / 9, fine)["record"], frequencies, FS_HZ)),
        ("shaper bench", shaper_comparison.bench,
         lambda folder: shaper_bench(folder, tones, cs, ch, cih, step=fine, parasitic=added)[1:]),
    )
    convergence = []
    for label, coarse, rerun in reruns:
        folder = out / "convergence" / label.replace(" ", "_").replace("(", "").replace(")", "")
        difference, _ = measure.largest_difference_db(coarse, rerun(folder))
        convergence.append((label, STEP, fine, f"{difference:.4f}"))
    _write_csv(doc / "convergence.csv", ["bench", "largest step", "check step", "largest difference (dB)"], convergence)

    # the chosen ratios, and the Cs-doubled fault
    doubled_bench = shaper_bench(out / "doubled", tones, 2 * cs, ch, cih, parasitic=added)
    doubled = shaper_figures(2 * cs, ch, cih, parasitic=added)
    nominal = shaper_figures(cs, ch, cih, parasitic=added)
    nominal_dc = dc_gain / (cs * FS_HZ)
    checks = [
        ("DC gain over gm/(C fs), C the whole sampled capacitance, bench (dB)",
         f"{20 * math.log10(dc_gain * sampled / cs):.4f}"),
        ("DC gain over gm/(Cs fs), bench (dB)", f"{20 * math.log10(dc_gain):.4f}"),
        ("bandwidth, nominal, exact model (kHz)", f"{nominal['bandwidth_hz'] / 1e3:.1f}"),
        ("bandwidth, nominal, bench tones (kHz)",
         f"{measure.corner_from_points(tones[:-1], shaper_comparison.bench[:-1], nominal_dc) / 1e3:.1f}"),
        ("bandwidth, Cs doubled, exact model (kHz)", f"{doubled['bandwidth_hz'] / 1e3:.1f}"),
        ("bandwidth, Cs doubled, bench tones (kHz)",
         f"{measure.corner_from_points(tones[:-1], doubled_bench[1:-1], abs(doubled_bench[0])) / 1e3:.1f}"),
    ]
    former = (12 * ratios.UNIT_F, 5 * ratios.UNIT_F, 3 * ratios.UNIT_F)
    for label, values in (("former ratios", former), ("first sizing of the plan", (1.0, 0.9, 1.9)),
                          ("first sizing of the plan without CH", (1.0, 0.0, 1.9))):
        checks.append((f"bandwidth, {label}, equation (10) (kHz)", f"{equation10_corner(*values) / 1e3:.1f}"))
        figures = shaper_figures(*values)
        checks.append((f"bandwidth, {label}, exact model (kHz)", f"{figures['bandwidth_hz'] / 1e3:.1f}"))
        checks.append((f"bandwidth against 50 kHz, {label}, exact model (kHz)",
                       f"{figures['bandwidth_50k_hz'] / 1e3:.1f}"))
    _write_csv(doc / "shaper_checks.csv", ["figure", "value"], checks)

    # the staircase
    staircase_rows = []
    for label, stepped, reset in CONNECTIONS:
        folder = out / "staircase" / label.replace(" ", "_").replace(",", "")
        rejections = rejection(folder, (FS_HZ + 100e3, FS_HZ - 100e3), 100e3, cs, ch, cih, stepped, reset,
                               parasitic=added)
        figures = shaper_figures(cs, ch, cih, stepped, reset, parasitic=added)
        noise = kt_c_noise(cs, ch, cih, stepped, reset, parasitic=added)
        upper, lower = rejections[FS_HZ + 100e3], rejections[FS_HZ - 100e3]
        staircase_rows.append((label, f"{upper[1]:.2f}", f"{upper[0]:.2f}", f"{lower[1]:.2f}", f"{lower[0]:.2f}",
                               f"{figures['gain_db']:.2f}", f"{figures['bandwidth_hz'] / 1e3:.1f}",
                               f"{noise * 1e9:.2f}"))
    _write_csv(doc / "staircase.csv", ["connection", "fs + 100 kHz, model (dB)", "fs + 100 kHz, bench (dB)",
                                       "fs - 100 kHz, model (dB)", "fs - 100 kHz, bench (dB)",
                                       "gain at 50 kHz (dB)", "bandwidth (kHz)", "kT/C at 200 kHz (nV/rtHz)"],
               staircase_rows)

    plots(doc, comparisons, cs, ch, cih, added)
    print(f"wrote {doc}")


def sampled_capacitance(cs, parasitic):
    """Cs with the capacitance added on the bus and on the parts, all of which the reset empties."""
    return cs + sum(value for node, value in (parasitic or {}).items() if node == "bus" or node.startswith("s"))


def plots(doc, comparisons, cs, ch, cih, parasitic=None):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 3, figsize=(10, 3.2), constrained_layout=True)
    for axis, (equation, exact) in zip(axes, (comparisons[0:2], comparisons[2:4], comparisons[4:6])):
        frequency = equation.frequencies_hz / 1e3
        scale = CS_F if equation.response == "V2/Qin" else 1.0
        axis.semilogx(frequency, 20 * numpy.log10(abs(equation.bench) * scale), "k.", label="bench")
        axis.semilogx(frequency, 20 * numpy.log10(abs(equation.model) * scale), "C0-", label=equation.name)
        axis.semilogx(frequency, 20 * numpy.log10(abs(exact.model) * scale), "C1--", label="exact model")
        axis.set_xlabel("frequency (kHz)")
        title = f"{equation.response} over 1/Cs" if scale != 1.0 else equation.response
        axis.set_title(f"{equation.name}, {title}", fontsize=9)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("magnitude (dB)")
    figure.savefig(doc / "equations.png", dpi=80)
    pyplot.close(figure)

    ratios = numpy.geomspace(0.01, 3.0, 200)
    errors = []
    for ratio in ratios:
        alpha = 1 / (1 + ratio)
        exact = model.first_order_corner(alpha, FS_HZ)
        errors.append(numpy.nan if exact is None else 100 * (ratio * FS_HZ / (2 * math.pi) - exact) / exact)
    figure, axis = pyplot.subplots(figsize=(5, 3.2), constrained_layout=True)
    axis.semilogx(ratios, errors, "C0-")
    axis.set_xlabel("Cs/CH")
    axis.set_ylabel("estimate error (%)")
    axis.grid(True, which="both", linewidth=0.3)
    figure.savefig(doc / "first_order.png", dpi=80)
    pyplot.close(figure)

    frequency = numpy.geomspace(10e3, 25e6, 400)
    figure, axis = pyplot.subplots(figsize=(6, 3.4), constrained_layout=True)
    for label, stepped, reset in CONNECTIONS:
        response = shaper_model(frequency, cs, ch, cih, stepped, reset, parasitic)
        axis.semilogx(frequency / 1e3, 20 * numpy.log10(abs(response) * cs * FS_HZ), label=label)
    axis.set_xlabel("input frequency (kHz)")
    axis.set_ylabel("gain over gm/(Cs fs) (dB)")
    axis.set_ylim(-70, 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.savefig(doc / "staircase.png", dpi=80)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m samsha.proof")
    parser.add_argument("--out", default="build/proof", help="run folders")
    parser.add_argument("--doc", default="doc/proof", help="tables and plots")
    parser.add_argument("--sizing", default="sizing/shaper.toml", help="the ratios, written by python -m samsha.ratios")
    arguments = parser.parse_args(argv)
    study(arguments.out, arguments.doc, arguments.sizing)


if __name__ == "__main__":
    main()
