import argparse
import math
import sys
from pathlib import Path

from samsha import capacitance, schedule, sim, sizing
from samsha.benchplan import (FS_HZ, GM_RECORD_US, LOAD_RECORD_START_US, LOAD_RECORD_US, LOAD_TONE_HZ,
                              LONG_START_US, RAMP_US, RECORD_START_US, RECORD_US, SETTLE_TONE_HZ, SETTLE_TONE_MVPP,
                              SETTLE_WINDOW_US, SETTLE_WINDOWS, START_RECORD_US, START_US, STEP_NS, TONE_HZ,
                              TONE_MVPP, TWOSTART_WINDOW_US)

ROOT = Path(__file__).resolve().parent.parent

LOAD_SIGNALS = ("ph1", "ph5", "pih1", "pih2", "pih3", "pis1", "pis2", "pis3")
CELL_SIGNALS = ("ph2", "ph4")

# bias lines and gates that the start bench compares between the ramped cell and the steady one
START_NODES = ("vbp", "vbn", "vcmfb", "vgr", "gnp", "gpp", "gnn", "gpn")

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
    return {
        "sources": sources(plan, LOAD_SIGNALS + CELL_SIGNALS),
        "cell_sources": sources(plan, CELL_SIGNALS),
        "settle_khz": f"{SETTLE_TONE_HZ / 1e3:g}",
        "settle_stop_us": f"{START_US + SETTLE_WINDOWS * SETTLE_WINDOW_US:g}",
        "ramp_us": f"{RAMP_US:g}",
        "start_stop_us": f"{START_US + START_RECORD_US:g}",
        "start_nodes": [f"v({cell}.{node})" for cell in ("xramp", "xsteady") for node in START_NODES],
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
        "load_stop_us": f"{LOAD_RECORD_START_US + LOAD_RECORD_US:g}",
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
