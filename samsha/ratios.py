import argparse
import csv
import math
import multiprocessing
import os
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy
from scipy import optimize

from samsha import kit, measure, model, proof, schedule, sim

ROOT = Path(__file__).resolve().parent.parent

FS_HZ = proof.FS_HZ
UNIT_F = 1e-13
READ_NS = proof.SHAPER_READ_NS
GAIN_HZ = 50e3
STOPBAND_HZ = (3e6, 4.9e6)
ALIAS_HZ = FS_HZ + 100e3
ALIAS_REFERENCE_HZ = 100e3
NOISE_HZ = proof.NOISE_HZ
NOISE_GAIN_DB = proof.NOISE_GAIN_DB
PART_SHARES = (1 / 3, 1 / 6, 1 / 6, 1 / 3)

# the gm-cell's reference holds gm at a fixed multiple of this Cs times fs
REFERENCE_CS = 12

# switch sides on each node of one half: a history node has its phase switch and three
# incremental switches, the bus has four phase switches, the reset and three part switches
SIDES = {"history": 4, "incremental": 1, "bus": 8, "part": 1}

# grid of the sweep at the reference Cs, and a coarser one at its neighbours
CIH_SWEEP = (2, 3, 4, 5, 6)
GRID = {"ch1": tuple(range(16)), "ch": tuple(range(9)), "ch4": tuple(range(13))}
CS_NEIGHBOURS = (10, 11, 13, 14)
COARSE_GRID = {"ch1": tuple(range(0, 16, 2)), "ch": (0, 1, 2, 4), "ch4": (0, 2, 4, 6, 8)}
KEPT_HZ = (440e3, 490e3)

# choice
WINDOW_HZ = (450e3, 480e3)
PEAK_LIMIT = 1.7
NOISE_LIMIT_NV = 20.0
# the model with switch capacitance read 0.3 to 0.6 dB more than the transistor-level probe of one half,
# so smaller differences in attenuation do not rank two rows
ATTENUATION_TIE_DB = 0.25

# bandwidth code
REACH = 0.15
LARGEST_STEP = 0.10
CODES_ROW_HZ = (200e3, 1e6)

# switches whose sides the study measures, as (nMOS um, pMOS um, fingers)
SWITCHES = {
    "tg_8_16_single": (8.0, 16.0, 1),
    "tg_n4p8": (4.0, 8.0, 4),
    "tg_16_32_single": (16.0, 32.0, 1),
}
REFERENCE_SWITCH = "tg_8_16_single"
CODE_SWITCH_UM = 2.0
SIDE_LEVEL_V = 0.6
SIDE_FREQUENCY_HZ = 1e6
WIRING_STEPS_FF = (0.0, 10.0, 20.0)


class RatioError(ValueError):
    pass


@dataclass(frozen=True)
class Ratios:
    """One half in capacitor units: Cs parts, CH1, CH2 to CH4 and every CIH, with the capacitance
    of a switch side, of the wiring of a node and of the code switches on the bus."""

    parts: tuple
    ch1: float
    ch: float
    cih: float
    side: float = 0.0
    wire: float = 0.0
    code_sides: int = 0
    code_side: float = 0.0
    staircase: bool = True
    ch4: float | None = None

    @property
    def history(self):
        return (self.ch1, self.ch, self.ch, self.ch if self.ch4 is None else self.ch4)

    @property
    def cs(self):
        return sum(self.parts)

    @property
    def units(self):
        return self.cs + sum(self.history) + 12 * self.cih


def parts_of(cs):
    return tuple(cs * share for share in PART_SHARES)


def parasitic(ratios):
    """Added capacitance of every node in units."""
    nodes = {}
    for stage in range(1, 5):
        nodes[f"h{stage}"] = SIDES["history"] * ratios.side + ratios.wire
        for index in range(1, 4):
            nodes[f"h{stage}i{index}"] = SIDES["incremental"] * ratios.side + ratios.wire
    nodes["bus"] = SIDES["bus"] * ratios.side + ratios.code_sides * ratios.code_side + ratios.wire
    for index in range(1, 4):
        nodes[f"s{index}"] = SIDES["part"] * ratios.side + ratios.wire
    return nodes


def charge_model(ratios):
    # the always-connected part may be empty at the lowest code, the switched ones never
    if len(ratios.parts) != 4 or min(ratios.parts[:3]) <= 0 or ratios.parts[3] < 0:
        raise RatioError(f"Cs needs three positive switched parts and a fourth of zero or more, not {ratios.parts}")
    if min(*ratios.history, ratios.side, ratios.wire) < 0 or ratios.cih <= 0:
        raise RatioError(f"{ratios} holds a negative capacitance or no CIH")
    return _network_model(ratios, [ratios.cih * UNIT_F] * 3)


def _network_model(ratios, incremental):
    plan = schedule.shaper(staircase=ratios.staircase)
    network = model.shaper_network(
        ratios.cs * UNIT_F, [value * UNIT_F for value in ratios.history], incremental,
        parts=[part / ratios.cs for part in ratios.parts],
        parasitic={node: value * UNIT_F for node, value in parasitic(ratios).items()})
    return model.ChargeModel(network, plan, READ_NS)


def figures(ratios):
    """Figures of one half from the exact charge model.

    Gain and CH1 are given over gm/(Cs fs) with the reference Cs, and the noise is input-referred
    for the gm that gives NOISE_GAIN_DB there.
    """
    charge = charge_model(ratios)
    response = lambda frequency: charge.response([frequency], "h1", "h4")[0]
    scale = REFERENCE_CS * UNIT_F * FS_HZ
    low = abs(response(GAIN_HZ))
    stopband = [20 * math.log10(low / abs(response(frequency))) for frequency in STOPBAND_HZ]
    _, h1 = charge.waveform(GAIN_HZ, "h1", "h1")
    transconductance = 10 ** (NOISE_GAIN_DB / 20) * scale
    density = charge.noise([NOISE_HZ], "h4")[0]
    return {
        "bandwidth_hz": measure.corner(response, GAIN_HZ, GAIN_HZ, FS_HZ / 2 - 1e3),
        "gain_db": 20 * math.log10(low * scale),
        "attenuation_3m_db": stopband[0],
        "attenuation_4m9_db": stopband[1],
        "alias_db": 20 * math.log10(abs(response(ALIAS_REFERENCE_HZ)) / abs(response(ALIAS_HZ))),
        "noise_nv": 1e9 * math.sqrt(density) / (transconductance * abs(response(NOISE_HZ))),
        "ch1_read": abs(h1[0]) * scale,
        "ch1_peak": float(numpy.max(numpy.abs(h1))) * scale,
        "units": ratios.units,
    }


# sweep

def grid(side, cs=REFERENCE_CS, values=GRID, cih_values=CIH_SWEEP, wire=0.0):
    return [Ratios(parts_of(cs), ch1, ch, cih, side, wire, ch4=ch4)
            for cih in cih_values for ch1 in values["ch1"] for ch in values["ch"] for ch4 in values["ch4"]]


def _row(ratios):
    return {"cs": ratios.cs, "ch1": ratios.ch1, "ch": ratios.ch, "ch4": ratios.history[3], "cih": ratios.cih,
            **figures(ratios)}


def sweep(points, jobs=1):
    if jobs <= 1:
        return [_row(point) for point in points]
    # the matrices are small, so each worker runs one BLAS thread to avoid oversubscribing the cores
    for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[name] = "1"
    with ProcessPoolExecutor(jobs, mp_context=multiprocessing.get_context("spawn")) as pool:
        return list(pool.map(_row, points, chunksize=16))


def choose(rows, window_hz=WINDOW_HZ, peak_limit=PEAK_LIMIT, noise_limit=NOISE_LIMIT_NV, cs=REFERENCE_CS,
           tie_db=ATTENUATION_TIE_DB):
    """The row of least CH1 peak among those within tie_db of the greatest attenuation at 3 MHz.

    Only rows inside the bandwidth window, with CH1 and the noise under their limits, count.
    Further ties go to more attenuation at 4.9 MHz, then to fewer units.
    """
    keys = ("cs", "bandwidth_hz", "ch1_peak", "noise_nv", "attenuation_3m_db", "attenuation_4m9_db", "units")
    for row in rows:
        missing = [key for key in keys if key not in row]
        if missing:
            raise RatioError(f"a row lacks {', '.join(missing)}")
        if not all(math.isfinite(row[key]) for key in keys):
            raise RatioError(f"row {row} holds a figure that is not finite")
    eligible = [row for row in rows if row["cs"] == cs and window_hz[0] <= row["bandwidth_hz"] <= window_hz[1]
                and row["ch1_peak"] <= peak_limit and row["noise_nv"] <= noise_limit]
    if not eligible:
        raise RatioError(f"no row of Cs {cs} lies within {window_hz} Hz with CH1 under {peak_limit} "
                         f"and noise under {noise_limit} nV/rtHz")
    greatest = max(row["attenuation_3m_db"] for row in eligible)
    close = [row for row in eligible if row["attenuation_3m_db"] >= greatest - tie_db]
    return min(close, key=lambda row: (round(row["ch1_peak"], 9), -round(row["attenuation_4m9_db"], 9), row["units"]))


# bandwidth code

@dataclass(frozen=True)
class Code:
    name: str
    target: str
    bits: int
    fixed: float
    nominal: int
    arrays: int

    @property
    def transistors(self):
        # two switches a bit in every array of both halves
        return 2 * self.bits * self.arrays * 2

    def units(self, code):
        return self.fixed + code


def coded(ratios, code, value):
    """The ratios with the code's target at value units."""
    if code.target == "part4":
        return replace(ratios, parts=ratios.parts[:3] + (value,), code_sides=code.bits)
    if code.target == "ch":
        return replace(ratios, ch=value)
    if code.target == "every_ch":
        return replace(ratios, ch1=value, ch=value)
    if code.target == "ch4":
        return replace(ratios, ch4=value)
    raise RatioError(f"no code target {code.target}")


def code_reach(bandwidths_hz, nominal):
    """Largest step between neighbouring codes, over the smaller of the two, and the reach down and up from nominal."""
    values = numpy.asarray(bandwidths_hz, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise RatioError("a code needs two codes or more")
    if not numpy.all(numpy.isfinite(values)) or numpy.any(values <= 0):
        raise RatioError("every bandwidth of a code must be positive and finite")
    if not 0 <= nominal < values.size:
        raise RatioError(f"nominal code {nominal} is outside 0 to {values.size - 1}")
    steps = [measure.relative_difference(first, second) for first, second in zip(values, values[1:])]
    return max(steps), 1 - values.min() / values[nominal], values.max() / values[nominal] - 1


def code_meets(bandwidths_hz, nominal, reach=REACH, largest_step=LARGEST_STEP):
    # rounded so that a reach of exactly the limit is not lost to the last bit of a quotient
    step, down, up = (round(value, 9) for value in code_reach(bandwidths_hz, nominal))
    return bool(step < largest_step and down >= reach and up >= reach)


def code_table(ratios, code):
    rows = []
    for value in range(2**code.bits):
        point = coded(ratios, code, code.units(value))
        rows.append({"code": value, "units": code.units(value), **figures(point)})
    return rows


# switch sides

def side_deck(corner, device, width, fingers, level=SIDE_LEVEL_V, ramp=None):
    return sim.render("ratios/switch_side.sp.j2", corner=corner["name"], section=f"mos_{corner['process']}",
                      temp=corner["temp"], vdd=corner["vdd"], level=level, device=device, width=width,
                      fingers=fingers, frequency=f"{SIDE_FREQUENCY_HZ:g}", ramp=ramp)


def side_capacitance(folder, corner, device, width, fingers, ramp=None):
    """Capacitance of one side of an open device at mid-rail, from ac and, with ramp in volts, from a ramp."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit_file().read_text())
    environment = {"PDK": kit.KIT_NAME, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    log = sim.run_log(side_deck(corner, device, width, fingers, ramp=ramp), folder, environment)
    names = ["side_f"] + (["ramp_f"] if ramp else [])
    values = measure.figures(log, names)
    for name, value in values.items():
        if not 0 < value < 1e-12:
            raise RatioError(f"{folder}: {name} = {value} F is not a switch side's capacitance")
    return values


def switch_sides(folder, corner, switches=SWITCHES):
    """Capacitance of one side of every transmission gate, nMOS and pMOS together, in farads."""
    sides = {}
    for name, (wn, wp, fingers) in switches.items():
        nmos = side_capacitance(Path(folder) / f"{name}_n", corner, "sg13_lv_nmos", wn, fingers)["side_f"]
        pmos = side_capacitance(Path(folder) / f"{name}_p", corner, "sg13_lv_pmos", wp, fingers)["side_f"]
        sides[name] = nmos + pmos
    sides["code"] = side_capacitance(Path(folder) / "code", corner, "sg13_lv_nmos", CODE_SWITCH_UM, 1)["side_f"]
    return sides


# the paper's comparison at equal bandwidth

def equal_bandwidth(target_hz, share, staircase=True, cs=REFERENCE_CS):
    """Ratios with every stage alike whose bandwidth is target_hz, with share of the history in the CIH."""
    if not 0 <= share < 1:
        raise RatioError(f"a CIH share of {share} leaves no CH")

    def ratios(total):
        return Ratios(parts_of(cs), (1 - share) * total, (1 - share) * total, share * total / 3 if share else 0.0,
                      staircase=staircase)

    def error(total):
        return _bandwidth(ratios(total)) - target_hz

    return ratios(optimize.brentq(error, 0.5, 400.0, xtol=1e-6))


def _bandwidth(ratios):
    charge = filter_model(ratios)
    response = lambda frequency: charge.response([frequency], "h1", "h4")[0]
    return measure.corner(response, GAIN_HZ, GAIN_HZ, FS_HZ / 2 - 1e3)


def filter_model(ratios):
    """The model of the conventional filter for ratios without CIH, and of the proposed filter otherwise."""
    return _network_model(ratios, []) if ratios.cih == 0 else charge_model(ratios)


def stopband(ratios, frequencies_hz):
    charge = filter_model(ratios)
    response = charge.response(numpy.concatenate([[GAIN_HZ], frequencies_hz]), "h1", "h4")
    return 20 * numpy.log10(abs(response[0]) / abs(response[1:]))


# second simulations

def bench_network(ratios):
    """Farads of the ideal-switch bench: Cs, CH per stage, CIH and the added capacitance of every node."""
    return (ratios.cs * UNIT_F, [value * UNIT_F for value in ratios.history], ratios.cih * UNIT_F,
            {node: value * UNIT_F for node, value in parasitic(ratios).items() if value > 0})


def ch1_peak_bench(folder, ratios, current_a=1e-6):
    """Largest CH1 voltage within the last period of the ideal-switch bench for a DC current, and the model's, in V/A."""
    if ratios.parts != parts_of(ratios.cs) or not ratios.staircase:
        raise RatioError("the ideal-switch bench draws Cs in parts of 1/3, 1/6, 1/6 and 1/3 with the staircase")
    cs, history, cih, nodes = bench_network(ratios)
    plan = schedule.shaper()
    periods = proof.settling(cs, history, cih, parasitic=nodes)
    deck = proof.shaper_deck(plan, cs, history, cih, f"{current_a:g}", proof._ns(periods * plan.period_ns),
                             parasitic=nodes)
    data = sim.run(deck, folder, "shaper.txt")
    time, voltage = numpy.asarray(data["time"]), numpy.asarray(data["v(h1)"])
    last = time >= (periods - 1) * plan.period_ns * 1e-9
    if numpy.count_nonzero(last) < 20:
        raise RatioError(f"{folder}: the last period holds {numpy.count_nonzero(last)} points")
    _, modelled = charge_model(ratios).waveform(0.0, "h1", "h1")
    return float(numpy.max(numpy.abs(voltage[last]))) / current_a, float(numpy.max(numpy.abs(modelled)))


def ideal_bench(folder, ratios, tones_hz):
    cs, history, cih, nodes = bench_network(ratios)
    return proof.shaper(folder, tones_hz, cs, history, cih, parasitic=nodes, name="exact model, chosen ratios")


# sizing file

def load_sizing(path=ROOT / "sizing" / "shaper.toml"):
    """The nominal ratios of the sizing file, with the capacitance that its switches add."""
    try:
        with Path(path).open("rb") as handle:
            sizing = tomllib.load(handle)
        units, added = sizing["units"], sizing["parasitic"]
        parts = tuple(float(part) for part in units["cs_parts"])
        ratios = Ratios(parts, float(units["ch1"]), float(units["ch"]), float(units["cih"]),
                        side=float(added["side_ff"]) * 1e-15 / UNIT_F,
                        code_sides=int(sizing["code"]["bits"]) if sizing["code"]["target"] == "part4" else 0,
                        code_side=float(added["code_side_ff"]) * 1e-15 / UNIT_F, ch4=float(units["ch4"]))
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise RatioError(f"{path}: {error}") from None
    if sum(parts) != units["cs"]:
        raise RatioError(f"{path}: the Cs parts {parts} do not add up to {units['cs']}")
    return ratios, sizing


def _figure_lines(label, extra, row):
    lines = ["", f"[model.{label}]"] + [f"{key} = {value}" for key, value in extra]
    lines += [
        f"bandwidth_khz = {row['bandwidth_hz'] / 1e3:.1f}",
        f"gain_db = {row['gain_db']:.3f}",
        f"attenuation_3mhz_db = {row['attenuation_3m_db']:.2f}",
        f"attenuation_4m9hz_db = {row['attenuation_4m9_db']:.2f}",
        f"alias_db = {row['alias_db']:.2f}",
        f"kt_c_nv = {row['noise_nv']:.2f}",
        f"ch1_peak = {row['ch1_peak']:.3f}",
    ]
    return lines


def write_sizing(path, chosen, code, code_rows, sides):
    lines = [
        "# Capacitor ratios of the shaper, in cap_cmim units of about 100 fF. Written by python -m samsha.ratios from",
        "# the exact charge model with the switch capacitance measured on the kit's models at tt. Figures are per",
        "# half, with the gain and CH1 over gm/(Cs fs) at 12 units and the bandwidth against the gain at 50 kHz.",
        "",
        "[units]",
        f"cs = {chosen.cs:g}",
        f"cs_parts = [{', '.join(f'{part:g}' for part in chosen.parts)}]",
        f"ch1 = {chosen.ch1:g}",
        f"ch = {chosen.ch:g}",
        f"ch4 = {chosen.history[3]:g}",
        f"cih = {chosen.cih:g}",
        "",
        "# the code switches bits of 1, 2 and 4 units under the always-connected part of Cs",
        "[code]",
        f'target = "{code.target}"',
        f"fixed = {code.fixed:g}",
        f"bits = {code.bits}",
        f"nominal = {code.nominal}",
        f"transistors = {code.transistors}",
        "",
        "[parasitic]",
        f'switch = "{REFERENCE_SWITCH}"',
        f"side_ff = {sides[REFERENCE_SWITCH] * 1e15:.2f}",
        f"code_side_ff = {sides['code'] * 1e15:.2f}",
    ]
    by_code = {row["code"]: row for row in code_rows}
    lines += _figure_lines("nominal", [("code", code.nominal)], by_code[code.nominal])
    for label, value in (("code_low", 0), ("code_high", 2**code.bits - 1)):
        lines += _figure_lines(label, [("code", value)], by_code[value])
    Path(path).write_text("\n".join(lines) + "\n")


# the study

PAPER_BANDWIDTH_HZ = 0.046 * FS_HZ
PAPER_SHARES = (0.0, 0.2, 0.4, 0.6, 0.8, 0.9, 0.95)
PLAN_CH, PLAN_CIH = 5, 3
PART4_CODE = Code("Cs, always-connected part", "part4", bits=3, fixed=0, nominal=4, arrays=1)
PLAN_CODE = Code("CH1 to CH4, the plan's code", "every_ch", bits=4, fixed=0, nominal=PLAN_CH, arrays=4)
BENCH_TONES = [FS_HZ / proof.RECORD_PERIODS * index for index in range(1, 21)] + [3e6]


def _write_csv(path, header, rows):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


SWEEP_HEADER = ["Cs", "CH1", "CH2, CH3", "CH4", "CIH", "bandwidth (kHz)", "gain (dB)", "attenuation at 3 MHz (dB)",
                "attenuation at 4.9 MHz (dB)", "alias rejection (dB)", "kT/C (nV/rtHz)", "CH1 at read", "CH1 peak",
                "units a half"]


def _sweep_line(row):
    return (f"{row['cs']:g}", f"{row['ch1']:g}", f"{row['ch']:g}", f"{row['ch4']:g}", f"{row['cih']:g}",
            f"{row['bandwidth_hz'] / 1e3:.1f}", f"{row['gain_db']:.2f}", f"{row['attenuation_3m_db']:.2f}",
            f"{row['attenuation_4m9_db']:.2f}", f"{row['alias_db']:.2f}", f"{row['noise_nv']:.1f}",
            f"{row['ch1_read']:.2f}", f"{row['ch1_peak']:.2f}", f"{row['units']:g}")


def _best(rows, **limits):
    try:
        return choose(rows, **limits)
    except RatioError:
        return None


def study(out, doc, proof_doc, sizing, jobs):
    out, doc, proof_doc = Path(out), Path(doc), Path(proof_doc)
    doc.mkdir(parents=True, exist_ok=True)
    proof_doc.mkdir(parents=True, exist_ok=True)
    print(f"ratio study at {proof._commit()}")
    tt = {"name": "tt", "process": "tt", "temp": 27, "vdd": 1.2}

    # switch capacitance
    sides = switch_sides(out / "sides", tt)
    _write_csv(doc / "sides.csv", ["switch", "nMOS (um)", "pMOS (um)", "fingers", "one side at vdd/2 (fF)"],
               [(name, f"{wn:g}", f"{wp:g}", fingers, f"{sides[name] * 1e15:.2f}")
                for name, (wn, wp, fingers) in SWITCHES.items()]
               + [("code switch", f"{CODE_SWITCH_UM:g}", "", 1, f"{sides['code'] * 1e15:.2f}")])
    ramp = side_capacitance(out / "sides" / "ramp", tt, "sg13_lv_nmos", SWITCHES[REFERENCE_SWITCH][0],
                            SWITCHES[REFERENCE_SWITCH][2], ramp=0.01)
    side = sides[REFERENCE_SWITCH] / UNIT_F
    code_side = sides["code"] / UNIT_F

    # sweep
    rows = sweep(grid(side), jobs)
    _write_csv(doc / "sweep.csv", SWEEP_HEADER,
               [_sweep_line(row) for row in rows if KEPT_HZ[0] <= row["bandwidth_hz"] <= KEPT_HZ[1]])
    neighbours = {cs: sweep(grid(side, cs, COARSE_GRID), jobs) for cs in CS_NEIGHBOURS}
    neighbours[REFERENCE_CS] = rows
    best_rows = []
    for cs in sorted(neighbours):
        for cih in CIH_SWEEP:
            own = [row for row in neighbours[cs] if row["cih"] == cih]
            for label, limits in (("CH1 peak and kT/C", {}), ("CH1 peak only", {"noise_limit": math.inf})):
                best = _best(own, cs=cs, **limits)
                if best:
                    best_rows.append((label,) + _sweep_line(best))
                else:
                    best_rows.append((label, f"{cs:g}", "", "", "", f"{cih:g}") + ("none",) + ("",) * 8)
    _write_csv(doc / "best.csv", ["limits"] + SWEEP_HEADER, best_rows)
    chosen_row = choose(rows)
    chosen = Ratios(parts_of(REFERENCE_CS), chosen_row["ch1"], chosen_row["ch"], chosen_row["cih"], side,
                    ch4=chosen_row["ch4"])

    # points of the former plan, of the review and of the transistor-level probe
    points = []
    for label, (ch1, ch, ch4, cih) in (("plan's ratios", (5, 5, 5, 3)), ("CH 2, CIH 4", (2, 2, 2, 4)),
                                       ("CH1 5, no CH2 to CH4, CIH 5", (5, 0, 0, 5)),
                                       ("chosen", (chosen.ch1, chosen.ch, chosen.history[3], chosen.cih))):
        for added in (0.0, side):
            if added == 0 and 0 in (ch1, ch, ch4):
                continue
            row = _row(Ratios(parts_of(REFERENCE_CS), ch1, ch, cih, added, ch4=ch4))
            points.append((label, "switches" if added else "none") + _sweep_line(row))
    _write_csv(doc / "points.csv", ["point", "added capacitance"] + SWEEP_HEADER, points)

    # bandwidth code
    summary, code_lines = [], []
    plan = Ratios(parts_of(REFERENCE_CS), PLAN_CH, PLAN_CH, PLAN_CIH, side)
    ch4_code = Code("CH4", "ch4", bits=3, fixed=0, nominal=int(chosen.history[3]), arrays=1)
    for code, base in ((PART4_CODE, replace(chosen, code_side=code_side)), (ch4_code, chosen), (PLAN_CODE, plan)):
        table = code_table(base, code)
        bandwidths = [row["bandwidth_hz"] for row in table]
        step, down, up = code_reach(bandwidths, code.nominal)
        low, high = min(bandwidths), max(bandwidths)
        summary.append((code.name, code.bits, code.transistors, f"{bandwidths[code.nominal] / 1e3:.1f}",
                        f"{low / 1e3:.1f}", f"{high / 1e3:.1f}", f"{100 * step:.1f}", f"{100 * down:.1f}",
                        f"{100 * up:.1f}", "yes" if code_meets(bandwidths, code.nominal) else "no",
                        "yes" if low <= CODES_ROW_HZ[0] and high >= CODES_ROW_HZ[1] else "no"))
        for row in table:
            code_lines.append((code.name, row["code"], f"{row['units']:g}", f"{row['bandwidth_hz'] / 1e3:.1f}",
                               f"{row['gain_db']:.2f}", f"{row['attenuation_3m_db']:.2f}",
                               f"{row['attenuation_4m9_db']:.2f}", f"{row['alias_db']:.2f}", f"{row['noise_nv']:.1f}"))
        if code.target == "part4":
            chosen_code, chosen_table = code, table
    _write_csv(doc / "code_summary.csv", ["code", "bits", "transistors", "nominal (kHz)", "lowest (kHz)",
                                          "highest (kHz)", "largest step (%)", "reach down (%)", "reach up (%)",
                                          "15 % both ways in steps under 10 %", "200 kHz to 1 MHz"], summary)
    _write_csv(doc / "codes.csv", ["code", "setting", "units", "bandwidth (kHz)", "gain (dB)",
                                   "attenuation at 3 MHz (dB)", "attenuation at 4.9 MHz (dB)", "alias rejection (dB)",
                                   "kT/C (nV/rtHz)"], code_lines)

    # re-centring after extraction and with other switches
    nominal = replace(coded(chosen, chosen_code, chosen_code.units(chosen_code.nominal)), code_side=code_side)
    target_hz = chosen_table[chosen_code.nominal]["bandwidth_hz"]
    recentred = []
    cases = [(f"{REFERENCE_SWITCH}, wiring {wiring:g} fF a node", side, wiring * 1e-15 / UNIT_F)
             for wiring in WIRING_STEPS_FF]
    cases += [(f"{name}, no wiring", sides[name] / UNIT_F, 0.0) for name in SWITCHES if name != REFERENCE_SWITCH]
    for label, added, wiring in cases:
        table = code_table(replace(nominal, side=added, wire=wiring), chosen_code)
        at_nominal = table[chosen_code.nominal]
        best = min(table, key=lambda row: (abs(row["bandwidth_hz"] - target_hz), row["code"]))
        recentred.append((label, f"{at_nominal['bandwidth_hz'] / 1e3:.1f}", f"{at_nominal['attenuation_3m_db']:.2f}",
                          best["code"], f"{best['bandwidth_hz'] / 1e3:.1f}", f"{best['attenuation_3m_db']:.2f}",
                          f"{best['gain_db']:.2f}"))
    _write_csv(doc / "recentring.csv", ["case", "bandwidth at the nominal code (kHz)", "attenuation there (dB)",
                                        "code nearest the nominal bandwidth", "bandwidth (kHz)",
                                        "attenuation at 3 MHz (dB)", "gain (dB)"], recentred)

    # the ideal-switch bench at the chosen point
    comparison, dc_gain = ideal_bench(out / "bench", nominal_bench_ratios(chosen), BENCH_TONES)
    inside = comparison.frequencies_hz <= 1e6
    difference, index = measure.largest_difference_db(comparison.bench[inside], comparison.model[inside])
    stop_difference = measure.largest_difference_db(comparison.bench[~inside], comparison.model[~inside])[0]
    peak_bench, peak_model = ch1_peak_bench(out / "peak", nominal_bench_ratios(chosen))
    _write_csv(doc / "bench.csv", ["figure", "value"], [
        ("largest difference up to 1 MHz (dB)", f"{difference:.4f}"),
        ("at (kHz)", f"{comparison.frequencies_hz[inside][index] / 1e3:.0f}"),
        ("difference at 3 MHz (dB)", f"{stop_difference:.4f}"),
        ("DC gain over gm/(Cs fs) with the bench's own Cs, bench (dB)", f"{20 * math.log10(dc_gain):.3f}"),
        ("CH1 peak for a DC current, bench (kOhm)", f"{peak_bench / 1e3:.2f}"),
        ("CH1 peak for a DC current, model (kOhm)", f"{peak_model / 1e3:.2f}"),
        ("switch side, ac (fF)", f"{ramp['side_f'] * 1e15:.3f}"),
        ("switch side, ramp (fF)", f"{ramp['ramp_f'] * 1e15:.3f}"),
    ])

    # the paper's comparison at equal bandwidth
    frequencies = numpy.array([3e6, 4.9e6, ALIAS_HZ])
    comparison_rows, curves = [], []
    conventional = equal_bandwidth(PAPER_BANDWIDTH_HZ, 0.0, staircase=False)
    for label, ratios in [("conventional, constant Cs", conventional)] + [
            (f"proposed, CIH share {share:g}", equal_bandwidth(PAPER_BANDWIDTH_HZ, share)) for share in PAPER_SHARES]:
        attenuation = stopband(ratios, frequencies)
        reference = stopband(ratios, [ALIAS_REFERENCE_HZ])[0]
        comparison_rows.append((label, f"{ratios.ch:.2f}", f"{ratios.cih:.2f}", f"{_bandwidth(ratios) / 1e3:.1f}",
                                f"{attenuation[0]:.2f}", f"{attenuation[1]:.2f}", f"{attenuation[2] - reference:.2f}"))
        curves.append((label, ratios))
    _write_csv(proof_doc / "conventional.csv", ["filter", "CH (units)", "CIH (units each)", "bandwidth (kHz)",
                                                "attenuation at 3 MHz (dB)", "attenuation at 4.9 MHz (dB)",
                                                "alias rejection at fs + 100 kHz (dB)"], comparison_rows)

    write_sizing(sizing, chosen, chosen_code, chosen_table, sides)
    plots(doc, proof_doc, rows, chosen_row, curves)
    print(f"wrote {doc}, {proof_doc / 'conventional.csv'} and {sizing}")


def nominal_bench_ratios(chosen):
    """The chosen ratios as the ideal-switch bench draws them, without the code switches."""
    return replace(chosen, code_sides=0, code_side=0.0)


def plots(doc, proof_doc, rows, chosen, curves):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6, 3.8), constrained_layout=True)
    for index, cih in enumerate(CIH_SWEEP):
        own = [row for row in rows if row["cih"] == cih and row["ch1_peak"] <= PEAK_LIMIT
               and row["noise_nv"] <= NOISE_LIMIT_NV and 300e3 <= row["bandwidth_hz"] <= 700e3]
        axis.plot([row["bandwidth_hz"] / 1e3 for row in own], [row["attenuation_3m_db"] for row in own], ".",
                  color=f"C{index}", markersize=2, label=f"CIH {cih} units")
    axis.plot(chosen["bandwidth_hz"] / 1e3, chosen["attenuation_3m_db"], "k*", markersize=10, label="chosen")
    axis.axvspan(*(value / 1e3 for value in WINDOW_HZ), color="0.9")
    axis.set_xlabel("bandwidth (kHz)")
    axis.set_ylabel("attenuation at 3 MHz (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, markerscale=4)
    figure.savefig(doc / "attenuation.png", dpi=80)
    pyplot.close(figure)

    frequency = numpy.geomspace(10e3, 25e6, 300)
    figure, axis = pyplot.subplots(figsize=(6, 3.4), constrained_layout=True)
    for label, ratios in curves:
        if label.startswith("proposed") and not label.endswith((" 0", " 0.4", " 0.8", " 0.95")):
            continue
        charge = filter_model(ratios)
        response = charge.response(frequency, "h1", "h4")
        low = abs(charge.response([GAIN_HZ], "h1", "h4")[0])
        axis.semilogx(frequency / 1e3, 20 * numpy.log10(abs(response) / low), label=label)
    axis.set_xlabel("input frequency (kHz)")
    axis.set_ylabel("gain against 50 kHz (dB)")
    axis.set_ylim(-80, 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.savefig(proof_doc / "conventional.png", dpi=80)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m samsha.ratios")
    parser.add_argument("--out", default="build/ratios", help="run folders")
    parser.add_argument("--doc", default="doc/ratios", help="tables and plots of the study")
    parser.add_argument("--proof-doc", default="doc/proof", help="tables and plots of the proof study")
    parser.add_argument("--sizing", default="sizing/shaper.toml")
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1), help="model processes")
    arguments = parser.parse_args(argv)
    study(arguments.out, arguments.doc, arguments.proof_doc, arguments.sizing, arguments.jobs)


if __name__ == "__main__":
    main()
