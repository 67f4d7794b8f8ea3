PORTS = ["inp", "inn", "outp", "outn", "vcm", "start", "ph2", "ph2b", "ph4", "ph4b", "vdd", "vss"]

SWITCH_LENGTH = 0.13


def _um(value):
    return f"{value:g}u"


def _mos(name, drain, gate, source, bulk, model, width, length, fingers=1):
    return f"{name} {drain} {gate} {source} {bulk} sg13_lv_{model} w={_um(width)} l={_um(length)} ng={fingers} m=1"


def _unit(name, drain, gate, source, kind, params, units, fingers=None):
    """A copy of `units` unit devices, one unit a finger unless fingers is given."""
    device = params["unit"][kind]
    bulk = "vss" if kind == "nmos" else "vdd"
    return _mos(name, drain, gate, source, bulk, kind, device["width"] * units, device["length"], fingers or units)


def _rppd(name, p, n, resistor):
    return f"{name} {p} {n} vss rppd w={_um(resistor['width'])} l={_um(resistor['length'])} b=0 m=1"


def _cap(name, top, bottom, side, count=1):
    if count == 0:
        return ""
    return f"{name} {top} {bottom} cap_cmim w={_um(side)} l={_um(side)} m={count}"


def _switch(name, a, b, on, off, params, size=None):
    """A transmission gate, conducting while on is high."""
    size = size or params["switch"]["clocked"]
    width_n, width_p = size["nmos"], size["pmos"]
    return [
        _mos(f"{name}N", a, on, b, "vss", "nmos", width_n, SWITCH_LENGTH),
        _mos(f"{name}P", a, off, b, "vdd", "pmos", width_p, SWITCH_LENGTH),
    ]


def _gate_bias(prefix, gate, bias, params):
    """A switched MIM between a bias line and a gate, clocked at fs, and the start bypass."""
    side = params["gate_bias"]["side"]
    lines = [_cap(f"XC{prefix}S", f"{prefix.lower()}s", "vss", side)]
    lines += _switch(f"XS{prefix}A", bias, f"{prefix.lower()}s", "ph2", "ph2b", params)
    lines += _switch(f"XS{prefix}B", f"{prefix.lower()}s", gate, "ph4", "ph4b", params)

    # vbn stays between 0.30 V and 0.38 V at every corner, where an nMOS alone conducts well, while vbp
    # moves from 0.55 V at ss to 0.89 V at ff and needs both devices
    bypass = params["switch"]["start"]
    if prefix.startswith("N"):
        lines.append(_mos(f"XS{prefix}S", bias, "start", gate, "vss", "nmos", bypass["nmos"], SWITCH_LENGTH))
    else:
        lines += _switch(f"XS{prefix}S", bias, gate, "start", "startb", params, bypass)
    return lines


def subcircuit(name, params):
    inverter, reference, bias, cmfb = params["inverter"], params["reference"], params["bias_lines"], params["cmfb"]
    unit = params["unit_side"]
    lines = [f"* {name}: written by samsha.netlist from sizing/gmcell.toml", f".subckt {name} {' '.join(PORTS)}"]

    # start inverter
    start_inverter = params["switch"]["start_inverter"]
    lines.append(_mos("XMSTN", "startb", "start", "vss", "vss", "nmos", start_inverter["nmos"], SWITCH_LENGTH))
    lines.append(_mos("XMSTP", "startb", "start", "vdd", "vdd", "pmos", start_inverter["pmos"], SWITCH_LENGTH))

    # signal inverters
    coupling = params["coupling"]["side"]
    for half, source in (("P", "inp"), ("N", "inn")):
        out = f"out{half.lower()}"
        gate_n, gate_p = f"gn{half.lower()}", f"gp{half.lower()}"
        for kind, gate, rail in (("nmos", gate_n, "vss"), ("pmos", gate_p, "vdd")):
            lines.append(_unit(f"XM{kind[0].upper()}{half}", out, gate, rail, kind, params, inverter[f"{kind}_units"]))
        lines.append(_cap(f"XCCN{half}", source, gate_n, coupling))
        lines.append(_cap(f"XCCP{half}", source, gate_p, coupling))
        lines += _gate_bias(f"N{half}", gate_n, "vbn", params)
        lines += _gate_bias(f"P{half}", gate_p, "vbp", params)

    # constant-gm reference
    width = reference["width_units"]
    lines.append(_unit("XMR1", "vgr", "vgr", "vss", "nmos", params, width))
    # the degenerated side sets the current only through the log of its width ratio, so it may be drawn with
    # fewer, wider fingers than the unit
    lines.append(_unit("XMR2", "vbr", "vgr", "rs", "nmos", params, width * reference["k"], reference["k_fingers"]))
    lines.append(_unit("XMR3", "vbr", "vbr", "vdd", "pmos", params, width))
    lines.append(_unit("XMR4", "vgr", "vbr", "vdd", "pmos", params, width))
    lines.append(_cap("XCRH", "rs", "vss", unit, reference["hold_units"]))
    for group, (connect, discharge) in (("A", ("ph2", "ph4")), ("B", ("ph4", "ph2"))):
        node = f"r{group.lower()}"
        lines.append(_cap(f"XCR{group}", node, "vss", unit, reference["units"]))
        lines.append(_mos(f"XMRS{group}", "rs", connect, node, "vss", "nmos", reference["switch_width"], SWITCH_LENGTH))
        lines.append(_mos(f"XMRD{group}", node, discharge, "vss", "vss", "nmos", reference["switch_width"], SWITCH_LENGTH))

    # start-up: injects into the reference while the reference is off; a weak, always-on pull-down holds su low
    # until the reference's own mirror lifts it, so the falling start edge leaves the reference undisturbed
    startup = reference["startup"]
    lines.append(_mos("XMSU1", "vgr", "su", "vdd", "vdd", "pmos", startup["inject_width"], startup["inject_length"]))
    lines.append(_mos("XMSU2", "su", "vbr", "vdd", "vdd", "pmos", startup["sense_width"], startup["sense_length"]))
    lines.append(_mos("XMSU3", "su", "vdd", "vss", "vss", "nmos", 0.15, startup["pull_length"]))

    # bias lines, scaled copies of the reference branch so that they charge the gates quickly; the ripple
    # that the switched resistor leaves on vgr reaches them unfiltered, because a filter slows the start
    # more than its ripple moves gm (0.7 %)
    lines.append(_unit("XMBPN", "vbp", "vgr", "vss", "nmos", params, bias["sink_units"]))
    lines.append(_unit("XMBPP", "vbp", "vbp", "vdd", "pmos", params, bias["diode_units"]))
    lines.append(_unit("XMBNP", "vbn", "vbp", "vdd", "pmos", params, bias["share_units"]))
    lines.append(_unit("XMBNN", "vbn", "vbn", "vss", "nmos", params, bias["diode_units"]))

    # common-mode bias: a replica of one half whose drain q is held at vcmr, so that the gate which balances
    # its currents there is the sinks' gate. The outputs themselves are not sensed, because their CH1 load
    # settles the common mode too slowly for a 1 us start (see the datasheet).
    replica = cmfb["replica"]
    lines.append(_unit("XMQP", "q", "vbp", "vdd", "pmos", params, inverter["pmos_units"]))
    lines.append(_unit("XMQN", "q", "vbn", "vss", "nmos", params, inverter["nmos_units"]))
    lines.append(_unit("XMQS", "q", "vcmfb", "vss", "nmos", params, cmfb["sink_units"]))
    lines.append(_rppd("XRQ", "q", "vcmr", replica))

    # amplifier: pMOS pair on a tail of the pMOS line, nMOS mirror load, so that its output reaches down to
    # the sinks' gate at every corner
    lines.append(_unit("XMCT", "ct", "vbp", "vdd", "pmos", params, cmfb["tail_units"]))
    lines.append(_mos("XMC1", "cd", "q", "ct", "vdd", "pmos", cmfb["pair_width"], cmfb["pair_length"]))
    lines.append(_mos("XMC2", "vcmfb", "vcmr", "ct", "vdd", "pmos", cmfb["pair_width"], cmfb["pair_length"]))
    lines.append(_unit("XMC3", "cd", "cd", "vss", "nmos", params, cmfb["load_units"]))

    # cmfb output device
    lines.append(_unit("XMCMFB", "vcmfb", "cd", "vss", "nmos", params, cmfb["load_units"]))

    for half in ("P", "N"):
        lines.append(_unit(f"XMNC{half}", f"out{half.lower()}", "vcmfb", "vss", "nmos", params, cmfb["sink_units"]))

    # vdd/2 dividers: one for the amplifier alone, and a stiffer one for the reset of the load
    for middle in ("vcmr", "vcm"):
        divider = params["divider"][middle]
        lines.append(_rppd(f"XR{middle.upper()}H", "vdd", middle, divider))
        lines.append(_rppd(f"XR{middle.upper()}L", middle, "vss", divider))
        lines.append(_cap(f"XC{middle.upper()}", middle, "vss", unit, divider["decouple_units"]))

    # a second divider joins vcm while start is high, because the load's capacitors all charge from vcm at
    # power-up; its switches sit at the rails, where each conducts fully, and are wide so that their
    # difference moves vcm by well under a millivolt when start falls
    boost = params["divider"]["boost"]
    lines.append(_mos("XMVBP", "vbt", "startb", "vdd", "vdd", "pmos", boost["switch_pmos"], SWITCH_LENGTH, 2))
    lines.append(_rppd("XRVBH", "vbt", "vcm", boost))
    lines.append(_rppd("XRVBL", "vcm", "vbb", boost))
    lines.append(_mos("XMVBN", "vbb", "start", "vss", "vss", "nmos", boost["switch_nmos"], SWITCH_LENGTH, 2))
    lines.append(".ends")
    return "\n".join(line for line in lines if line) + "\n"
