import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from samsha import capacitance, measure, post, schedule  # noqa: E402
from samsha.benchplan import FS_HZ, PERIOD_NS, START_US, TONE_MVPP  # noqa: E402

NOISE_HZ = 200e3
STATIC_SPAN_V = 0.1
STATIC_STEP_V = 0.001
# one half's share of the thd bench's differential tone
TONE_AMPLITUDE_V = TONE_MVPP / 4000
GAIN_HZ = 100e3
HANG_GUARD_S = 600
LINES = ("vbn", "vbp")

BIAS_DECK = """gm-cell quiescent gate bias, outputs held at vdd/2
.include {header}
.include {netlist}
vdut vdd_dut 0 {vdd}
{phases}
vstart start 0 pwl(0 {vdd} {start}u {vdd} {start_end}u 0)
vin in 0 {half}
xdut in in heldp heldn vcm start ph2 ph2b ph4 ph4b vdd_dut 0 gmcell
vheldp heldp 0 {half}
vheldn heldn 0 {half}
.control
set num_threads=1
tran 0.1n {stop}u 0 1n
meas tran gate_n avg v(xdut.gnp) from={start_end}u to={stop}u
meas tran gate_p avg v(xdut.gpp) from={start_end}u to={stop}u
meas tran sink avg v(xdut.vcmfb) from={start_end}u to={stop}u
meas tran vbn_first avg v(xdut.vbn) from={first_start}u to={start}u
meas tran vbn_last avg v(xdut.vbn) from={last_start}u to={stop}u
meas tran vbp_first avg v(xdut.vbp) from={first_start}u to={start}u
meas tran vbp_last avg v(xdut.vbp) from={last_start}u to={stop}u
.endc
.end
"""

# the switched MIM of each gate is a resistor 1/(C fs) here, which also gives its noise below fs/2
NOISE_DECK = """gm-cell continuous parts: .noise and .ac of both signal inverters at the quiescent gate bias
.include {header}
vdd vdd 0 {vdd}
vcm cm 0 {half}
vsig sig 0 dc 0 ac 1
einp inp cm sig 0 0.5
einn inn cm sig 0 -0.5
vbn bn 0 {gate_n}
vbp bp 0 {gate_p}
vcmfb cmfb 0 {sink}
{halves}
bout out 0 v=1e6*(i(voutp)-i(voutn))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 100 10meg
let magnitude = mag(v(out))
wrdata ac.txt magnitude
noise v(out) vsig dec 40 1k 10meg
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
"""

# the gates driven straight from the quiescent bias plus and minus the sweep, outputs held at vdd/2
STATIC_DECK = """gm-cell continuous parts: differential output current against a gate swing, for the static third harmonic
.include {header}
vdd vdd 0 {vdd}
vcm cm 0 {half}
vsweep sweep 0 0
bgnp gnp 0 v={gate_n}+v(sweep)
bgpp gpp 0 v={gate_p}+v(sweep)
bgnn gnn 0 v={gate_n}-v(sweep)
bgpn gpn 0 v={gate_p}-v(sweep)
{devices}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep -{span} {span} {step}
wrdata static.txt i(voutp) i(voutn)
.endc
.end
"""

DEVICES = """xmn{half} out{half} gn{half} 0 0 sg13_lv_nmos w={width_n}u l={length_n}u ng=1 m=1
xmp{half} out{half} gp{half} vdd vdd sg13_lv_pmos w={width_p}u l={length_p}u ng=1 m=1
vout{half} out{half} cm 0
"""

HALF = """xcn{half} in{half} gn{half} cap_cmim w={coupling}u l={coupling}u m=1
xcp{half} in{half} gp{half} cap_cmim w={coupling}u l={coupling}u m=1
rn{half} bn gn{half} {resistance}
rp{half} bp gp{half} {resistance}
xmn{half} out{half} gn{half} 0 0 sg13_lv_nmos w={width_n}u l={length_n}u ng=1 m=1
xmp{half} out{half} gp{half} vdd vdd sg13_lv_pmos w={width_p}u l={length_p}u ng=1 m=1
xmc{half} out{half} cmfb 0 0 sg13_lv_nmos w={width_s}u l={length_n}u ng=1 m=1
vout{half} out{half} cm 0
"""


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def corner_cap(corner, limits=ROOT / "signoff" / "primitives.limits.toml"):
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for entry in corners:
        if entry.get("name") == corner:
            return {"wcs": "wcs", "bcs": "bcs"}.get(entry.get("cap"), "typ")
    raise BenchError(f"corner {corner} is not in {limits}")


def ngspice(deck, folder, name):
    (folder / f"{name}.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=HANG_GUARD_S, env=os.environ | {"OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice did not end within {HANG_GUARD_S} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice ended with status {done.returncode}")
    return log


def measured(log, name):
    values = measure.figures(log, [name])
    return values[name]


def phase_sources(vdd):
    plan = schedule.shaper(fs_mhz=FS_HZ / 1e6)
    lines = []
    for name in ("ph2", "ph4"):
        lines.append(f"v{name} {name} 0 {schedule.source(plan, name, 0, vdd)}")
        lines.append(f"v{name}b {name}b 0 {schedule.source(plan, name, 0, vdd, invert=True)}")
    return "\n".join(lines)


def line_move_mv(log):
    """The larger move of vbn and vbp in the bias run, from the period before start falls to its last period.

    vcmfb is judged by the held benches that run longer.
    """
    names = [f"{line}_{end}" for line in LINES for end in ("first", "last")]
    values = measure.figures(log, names)
    return 1e3 * max(abs(values[f"{line}_last"] - values[f"{line}_first"]) for line in LINES)


def high_pass_corner(frequency, magnitude, reference):
    """The -3 dB frequency under the reference's, read downwards from GAIN_HZ."""
    below = frequency <= GAIN_HZ
    return -measure.corner_from_points(-frequency[below][::-1], magnitude[below][::-1], reference)


def static_hd3_db(sweep, current, amplitude):
    """Third harmonic of a sine of the given gate amplitude through a static transfer curve."""
    if amplitude <= 0 or amplitude >= min(-sweep[0], sweep[-1]):
        raise BenchError(f"a gate amplitude of {amplitude * 1e3:.3g} mV does not fit the sweep")
    angles = 2 * math.pi * numpy.arange(256) / 256
    samples = numpy.interp(amplitude * numpy.sin(angles), sweep, current)
    _, _, amplitudes = measure.fit_tone(samples, 1, 3)
    return 20 * math.log10(abs(amplitudes[2]) / abs(amplitudes[0]))


def figures(folder, header, netlist, corner, vdd, params):
    half = vdd / 2
    period_us = PERIOD_NS * 1e-3
    stop = START_US + 1
    log = ngspice(BIAS_DECK.format(header=header, netlist=netlist, vdd=vdd, half=half, phases=phase_sources(vdd),
                                   start=START_US, start_end=START_US + 0.001, stop=stop,
                                   first_start=START_US - period_us, last_start=stop - period_us),
                  folder, "bias")
    gate_n, gate_p, sink = measured(log, "gate_n"), measured(log, "gate_p"), measured(log, "sink")
    moved = line_move_mv(log)

    inverter = params["inverter"]
    switched = capacitance.capacitance(params["gate_bias"]["side"] * 1e-6, params["gate_bias"]["side"] * 1e-6,
                                       corner_cap(corner))
    unit = params["unit"]
    sizes = {"width_n": unit["nmos"]["width"] * inverter["nmos_units"], "length_n": unit["nmos"]["length"],
             "width_p": unit["pmos"]["width"] * inverter["pmos_units"], "length_p": unit["pmos"]["length"]}
    sink_width = unit["nmos"]["width"] * params["cmfb"]["sink_units"]
    # the sinks' channel noise reaches the outputs like the inverters', so they are part of the continuous parts
    halves = "".join(HALF.format(half=side, coupling=params["coupling"]["side"], width_s=sink_width,
                                 resistance=f"{1 / (switched * FS_HZ):.6g}", **sizes) for side in ("p", "n"))
    ngspice(NOISE_DECK.format(header=header, vdd=vdd, half=half, gate_n=gate_n, gate_p=gate_p, sink=sink,
                              halves=halves), folder, "noise")
    devices = "".join(DEVICES.format(half=side, **sizes) for side in ("p", "n"))
    ngspice(STATIC_DECK.format(header=header, vdd=vdd, half=half, gate_n=gate_n, gate_p=gate_p, devices=devices,
                               span=STATIC_SPAN_V, step=STATIC_STEP_V), folder, "static")

    response = measure.waveform(folder / "ac.txt")
    frequency, magnitude = response["frequency"], response["magnitude"]
    gain = numpy.interp(GAIN_HZ, frequency, magnitude)
    static = measure.waveform(folder / "static.txt")
    sweep = static[next(iter(static))]
    differential = static["i(voutp)"] - static["i(voutn)"]
    slope = abs(numpy.gradient(differential, sweep)[numpy.argmin(numpy.abs(sweep))])
    # the coupling divides the input onto each gate, by the ratio of the ac and the static transconductance
    gate = TONE_AMPLITUDE_V * min(1.0, gain * 1e-6 / (slope / 2))

    spectra = measure.waveform(folder / "noise.txt")
    density = numpy.interp(NOISE_HZ, spectra["frequency"], spectra["inoise_spectrum"])
    return {
        "irn_nv": 1e9 * density,
        "gm_us": gain,
        "hp_corner_khz": high_pass_corner(frequency, magnitude, gain) / 1e3,
        "hd3_static_dbc": static_hd3_db(sweep, differential, gate),
        "gate_n_v": gate_n,
        "gate_p_v": gate_p,
        "line_move_mv": moved,
    }


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))
        with open(ROOT / "sizing" / "gmcell.toml", "rb") as handle:
            params = tomllib.load(handle)["gmcell"]["gmcell"]
        values = figures(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), corner, vdd, params)
    except (BenchError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"gmcell_noise: {error}", file=sys.stderr)
        return 1
    return post.print_figures("gmcell_noise", values)


if __name__ == "__main__":
    sys.exit(main())
