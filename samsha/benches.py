import argparse
import math
import sys
from pathlib import Path

from samsha import capacitance, schedule, settling, sim, sizing
from samsha.benchplan import (FS_HZ, GM_RECORD_US, LOAD_SAMPLED_FF, LOAD_STATIC_FF, LONG_FINE_STEP_NS, LONG_LEAD_US, LONG_STEP_NS,
                              LONG_RECORD_US, LONG_TONES, COST_STOP_US, HISTORY_LEVELS_V, HISTORY_STOP_US,
                              OPENBIT_JUMP_PERIOD_NS, OPENBIT_JUMP_V, OPENBIT_STOP_US, OPENBIT_SWING_V, OPENBIT_TONE_HZ,
                              SETTLE_DRIVE_HZ, SETTLE_DRIVE_UA, SETTLE_STEP_NS, SETTLE_STOP_US, LOAD_RECORD_US, LOAD_TONE_HZ,
                              LONG_START_US, RAMP_US, RECORD_START_US, RECORD_US, SETTLE_TONE_HZ, SETTLE_TONE_MVPP,
                              SETTLE_WINDOW_US, SETTLE_WINDOWS, START_US, STEP_NS, TONE_HZ,
                              TONE_MVPP, TWOSTART_WINDOW_US)

ROOT = Path(__file__).resolve().parent.parent

CELL_SIGNALS = ("ph2", "ph4")
SHAPER_SIGNALS = ("ph1", "ph2", "ph3", "ph4", "ph5", "pis1", "pis2", "pis3", "pih1", "pih2", "pih3")

# the reference and the bias lines, whose settling sets the start
START_NODES = ("vgr", "vbp", "vbn", "vcmfb")

# signal gates that the two-start bench compares between its two cells
GATES = ("gnp", "gpp", "gnn", "gpn")

# signal inverters whose drain-source saturation voltage the thd bench records
SATURATION = ("xmnp", "xmpp", "xmnn", "xmpn")


def sources(plan, names):
    """(name, spec) of each signal and of its complement, named with a trailing b."""
    pairs = []
    for name in names:
        pairs.append((name, schedule.source(plan, name, 0, "{vdd}")))
        pairs.append((f"{name}b", schedule.source(plan, name, 0, "{vdd}", invert=True)))
    return pairs


def coupling_corner_hz(params, fs_hz):
    """High-pass corner of a gate: the switched MIM as a resistor 1/(C fs) against the coupling MIM."""
    switched, coupling = (capacitance.capacitance(side * 1e-6, side * 1e-6, "typ")
                          for side in (params["gate_bias"]["side"], params["coupling"]["side"]))
    return switched * fs_hz / (2 * math.pi * coupling)


def tone_phase_deg(tone_hz, start_us, corner_hz):
    """Phase of a sine whose high-passed steady state crosses zero at the fall of start."""
    lead = math.degrees(math.atan(corner_hz / tone_hz))
    phase = -360.0 * tone_hz * start_us * 1e-6 - lead
    return (phase + 180.0) % 360.0 - 180.0


def values(params, fs_hz=FS_HZ):
    plan = schedule.shaper(fs_mhz=fs_hz / 1e6)
    corner_hz = coupling_corner_hz(params, fs_hz)
    code = sizing.load("shaper")["code"]
    return {
        # the load takes every phase of the shaper and makes its own gate signals; the cell takes ph2 and ph4
        # with their complements
        "sources": ([(name, schedule.source(plan, name, 0, "{vdd}")) for name in SHAPER_SIGNALS]
                    + [(f"{name}b", schedule.source(plan, name, 0, "{vdd}", invert=True)) for name in CELL_SIGNALS]),
        "code_bits": code_levels(code, code["nominal"]),
        "static_ff": f"{LOAD_STATIC_FF:g}",
        "sampled_ff": f"{LOAD_SAMPLED_FF:g}",
        "cell_sources": sources(plan, CELL_SIGNALS),
        "settle_khz": f"{SETTLE_TONE_HZ / 1e3:g}",
        "settle_stop_us": f"{START_US + SETTLE_WINDOWS * SETTLE_WINDOW_US:g}",
        "ramp_us": f"{RAMP_US:g}",
        "start_stop_us": f"{LONG_START_US + TWOSTART_WINDOW_US:g}",
        "start_nodes": [f"v(xramp.{node})" for node in START_NODES],
        "twostart_lines": [f"v({cell}.{node})" for cell in ("xdut", "xlong") for node in START_NODES],
        "start_us": START_US,
        "step_ns": STEP_NS,
        "tone_hz": f"{TONE_HZ:g}",
        "tone_khz": f"{TONE_HZ / 1e3:g}",
        "tone_mvpp": f"{TONE_MVPP:g}",
        "tone_amplitude": f"{TONE_MVPP / 4000:g}",
        "tone_phase": f"{tone_phase_deg(TONE_HZ, START_US, corner_hz):.4f}",
        "settle_hz": f"{SETTLE_TONE_HZ:g}",
        "settle_mvpp": f"{SETTLE_TONE_MVPP:g}",
        "load_hz": f"{LOAD_TONE_HZ:g}",
        "load_khz": f"{LOAD_TONE_HZ / 1e3:g}",
        "load_phase": f"{tone_phase_deg(LOAD_TONE_HZ, START_US, corner_hz):.4f}",
        "load_stop_us": f"{START_US + LOAD_RECORD_US:g}",
        "gm_stop_us": f"{START_US + GM_RECORD_US:g}",
        "long_start_us": LONG_START_US,
        "twostart_stop_us": f"{LONG_START_US + TWOSTART_WINDOW_US:g}",
        "twostart_gates": [f"v({cell}.{node})" for cell in ("xdut", "xlong") for node in GATES],
        "settle_amplitude": f"{SETTLE_TONE_MVPP / 4000:g}",
        "settle_phase": f"{tone_phase_deg(SETTLE_TONE_HZ, START_US, corner_hz):.4f}",
        "stop_us": f"{RECORD_START_US + RECORD_US:g}",
        "saturation": [f"@n.xdut.{device}.nsg13_lv_{'nmos' if device.startswith('xmn') else 'pmos'}[vdss]"
                       for device in SATURATION],
    }



def code_levels(code, value):
    """(bit, level) of every code input for a code value."""
    if not 0 <= value < 2 ** code["bits"]:
        raise ValueError(f"code {value} does not fit {code['bits']} bits")
    return [(bit, "{vdd}" if value >> bit & 1 else "0") for bit in range(code["bits"])]


def half_nodes():
    """Voltages of one half's nodes, named as the settling measure names them, in the benches' save form."""
    return [settling.probe(node) for node in settling.nodes()]


def settle_gate(plan):
    """PWL gate that is 1 in the first sub-phase of every main phase but the first."""
    main = plan.period_ns / plan.phases
    edge = 0.05
    points = ["0 0"]
    for phase in range(1, plan.phases):
        start, end = phase * main + schedule.GAP_NS, phase * main + main / schedule.HIGH_SUBPHASES - schedule.GAP_NS
        points += [f"{start - edge:g}n 0", f"{start + edge:g}n 1", f"{end - edge:g}n 1", f"{end + edge:g}n 0"]
    points.append(f"{plan.period_ns:g}n 0")
    return "pwl(" + " ".join(points) + " r=0)"


def shaper_values(gm_params, fs_hz=FS_HZ):
    plan = schedule.shaper(fs_mhz=fs_hz / 1e6)
    corner_hz = coupling_corner_hz(gm_params, fs_hz)
    code = sizing.load("shaper")["code"]
    tones = [(index, (f"{frequency:g}", f"{amplitude / 2000:g}", f"{tone_phase_deg(frequency, START_US, corner_hz):.4f}"))
             for index, (frequency, amplitude) in enumerate(LONG_TONES)]
    return {
        "sources": [(name, schedule.source(plan, name, 0, "{vdd}")) for name in SHAPER_SIGNALS],
        "code_bits": code_levels(code, code["nominal"]),
        "start_us": START_US,
        "tones": tones,
        "lead_us": f"{LONG_LEAD_US:g}",
        "record_us": f"{LONG_RECORD_US:g}",
        "record_from_us": f"{START_US - 0.5:g}",
        "stop_us": f"{START_US + LONG_LEAD_US + LONG_RECORD_US:g}",
        "cost": False,
        "print_ns": "0.1",
        "record": "shaper_long.txt",
        "static_ff": f"{LOAD_STATIC_FF:g}",
        "sampled_ff": f"{LOAD_SAMPLED_FF:g}",
        "nodes": half_nodes(),
        "gate": settle_gate(plan),
        "drive_ua": f"{SETTLE_DRIVE_UA:g}",
        "drive_hz": f"{SETTLE_DRIVE_HZ:g}",
        "bits": code["bits"],
        "swing": f"{OPENBIT_SWING_V:g}",
        "jump": f"{OPENBIT_JUMP_V / 2:g}",
        "tone_hz": f"{OPENBIT_TONE_HZ:g}",
        "step_period_ns": OPENBIT_JUMP_PERIOD_NS,
    }


SHAPER_DECKS = {
    "shaper_long.sp": ("shaper/long.sp.j2", {"loaded": True, "step_ns": f"{LONG_STEP_NS:g}"}),
    "shaper_long_fine.sp": ("shaper/long.sp.j2", {"loaded": True, "step_ns": f"{LONG_FINE_STEP_NS:g}",
                                                  "print_ns": f"{LONG_FINE_STEP_NS:g}"}),
    "shaper_long_bare.sp": ("shaper/long.sp.j2", {"loaded": False, "step_ns": f"{LONG_STEP_NS:g}"}),
    "shaper_settle.sp": ("shaper/settle.sp.j2", {"stop_us": f"{SETTLE_STOP_US:g}", "step_ns": f"{SETTLE_STEP_NS:g}"}),
    "shaper_openbit.sp": ("shaper/openbit.sp.j2", {"stop_us": f"{OPENBIT_STOP_US:g}", "step_ns": f"{STEP_NS:g}"}),
    "shaper_cost.sp": ("shaper/long.sp.j2", {"loaded": True, "cost": True, "step_ns": f"{STEP_NS:g}",
                                             "stop_us": f"{COST_STOP_US:g}", "record_from_us": "0",
                                             "record": "shaper_cost.txt"}),
    **{f"shaper_history_{name}.sp": ("shaper/history.sp.j2", {"level": f"{level:g}", "stop_us": f"{HISTORY_STOP_US:g}",
                                                              "step_ns": f"{SETTLE_STEP_NS:g}"})
       for name, level in zip(("low", "mid", "high"), HISTORY_LEVELS_V)},
}

DECKS = {
    "gmcell_thd.sp": "gmcell/thd.sp.j2",
    "gmcell_settle.sp": "gmcell/settle.sp.j2",
    "gmcell_start.sp": "gmcell/start.sp.j2",
    "gmcell_load.sp": "gmcell/load.sp.j2",
    "gmcell_gm.sp": "gmcell/gm.sp.j2",
    "gmcell_twostart.sp": "gmcell/twostart.sp.j2",
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m samsha.benches")
    parser.add_argument("--out", default=str(ROOT / "benches"))
    args = parser.parse_args(argv)
    (_, _, params), = sizing.cells("gmcell")
    context = values(params)
    for deck, template in DECKS.items():
        path = Path(args.out) / deck
        path.write_text(sim.render(template, **context))
        print(path)
    shaper_context = shaper_values(params)
    for deck, (template, extra) in SHAPER_DECKS.items():
        path = Path(args.out) / deck
        path.write_text(sim.render(template, **(shaper_context | extra)))
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
