from samsha import sizing

PORTS = ["inp", "inn", "outp", "outn", "vdd", "vss", "ph1", "ph2", "ph3", "ph4", "ph5", "pis1", "pis2", "pis3",
         "pih1", "pih2", "pih3", "code0", "code1", "code2", "start"]

PHASES = 5
PARTS = 3
INCREMENTAL = 3
SWITCH_LENGTH = 0.13

# phase signals that start holds on, so that Cs, CH2 to CH4 and their incremental capacitors sit on vcm
PRESET = ("ph2", "ph3", "ph4", "ph5")

HALF_PORTS = (["h1", "out", "vcm", "vdd", "vss"]
              + [f"{name}{suffix}" for name in ("ph1", "ph2", "ph3", "ph4", "ph5", "pih1", "pih2", "pih3")
                 for suffix in ("", "b")]
              + ["pis1", "pis2", "pis3", "code0", "code1", "code2"])


class ShaperError(ValueError):
    pass


def _um(value):
    return f"{value:g}u"


def _mos(name, drain, gate, source, bulk, model, width, length=SWITCH_LENGTH, fingers=1):
    return f"{name} {drain} {gate} {source} {bulk} sg13_lv_{model} w={_um(width)} l={_um(length)} ng={fingers} m=1"


def ratios(root=None):
    """Unit counts and the code of sizing/shaper.toml."""
    loaded = sizing.load("shaper", root) if root else sizing.load("shaper")
    units, code = loaded["units"], loaded["code"]
    if code.get("target") != "part4":
        raise ShaperError(f"the schematic draws a code under the fourth part of Cs, not under '{code.get('target')}'")
    return units, code


def history_units(units):
    """Drawn units of CH1 to CH4, none where a stage holds only its switches' capacitance."""
    return [units["ch1"], units["ch"], units["ch"], units["ch4"]]


def _inverter(name, out, source, size):
    return [
        _mos(f"{name}N", out, source, "vss", "vss", "nmos", size["nmos"]),
        _mos(f"{name}P", out, source, "vdd", "vdd", "pmos", size["pmos"]),
    ]


def _nor(name, out, first, second, size):
    return [
        _mos(f"{name}NA", out, first, "vss", "vss", "nmos", size["nmos"]),
        _mos(f"{name}NB", out, second, "vss", "vss", "nmos", size["nmos"]),
        _mos(f"{name}PA", f"{name.lower()}_m", first, "vdd", "vdd", "pmos", size["pmos"]),
        _mos(f"{name}PB", out, second, f"{name.lower()}_m", "vdd", "pmos", size["pmos"]),
    ]


def driver_subcircuits(params):
    """Phase drivers: a buffer makes en and enb from one input, and the preset driver holds both on while start is high."""
    lines = []
    for kind, stages in params["driver"].items():
        first, second = stages["first"], stages["second"]
        if kind == "preset":
            lines.append(f".subckt driver_{kind} in start en enb vdd vss")
            lines += _nor("XG", "enb", "in", "start", first)
        else:
            lines.append(f".subckt driver_{kind} in en enb vdd vss")
            lines += _inverter("XI", "enb", "in", first)
        lines += _inverter("XO", "en", "enb", second)
        lines.append(".ends")
    return lines


def per_stage(value, stages=4):
    """A cell name for every stage, from one name or a list of one a stage."""
    names = [value] * stages if isinstance(value, str) else list(value)
    if len(names) != stages:
        raise ShaperError(f"{len(names)} switch cells given for {stages} stages")
    return names


def code_subcircuit(params):
    """One code bit's switches: an nMOS ties the bottom plate to vss while the bit is on, and a pMOS joins it to
    the top plate while the bit is off, so an open bit never follows the bus below vss."""
    size = params["switch"]["code"]
    return [
        ".subckt code_bit bottom top code vdd vss",
        _mos("XMN", "bottom", "code", "vss", "vss", "nmos", size["nmos"]),
        _mos("XMP", "bottom", "code", "top", "vdd", "pmos", size["pmos"]),
        ".ends",
    ]


def half_subcircuit(params, units, code):
    switch = params["switch"]
    history_switches, incremental_switches = per_stage(switch["history"]), per_stage(switch["incremental"])
    history = history_units(units)
    lines = [f".subckt shaper_half {' '.join(HALF_PORTS)}"]
    nodes = ["h1", "h2", "h3", "out"]

    # Cs: code bits and the switched parts on one array, common top on the bus
    bits, parts = [f"c{bit}" for bit in range(code["bits"])], [f"s{part}" for part in range(1, PARTS + 1)]
    lines.append(f"XCS bus {' '.join(bits + parts)} vss caparray_cs")
    for index, part in enumerate(parts, start=1):
        lines.append(_mos(f"XMS{index}", part, f"pis{index}", "vss", "vss", "nmos", switch["part"]["nmos"]))

    for bit, node in enumerate(bits):
        lines.append(f"XB{bit} {node} bus code{bit} vdd vss code_bit")

    # history capacitors and their incremental capacitors
    for stage, (node, count) in enumerate(zip(nodes, history), start=1):
        if count:
            lines.append(f"XCH{stage} {node} vss vss caparray_ch{stage}")
        taps = [f"i{stage}{index}" for index in range(1, INCREMENTAL + 1)]
        lines.append(f"XCI{stage} {' '.join(taps)} vss vss caparray_cih")
        for index, tap in enumerate(taps, start=1):
            lines.append(f"XSI{stage}{index} {node} {tap} pih{index} pih{index}b vdd vss {incremental_switches[stage - 1]}")
        lines.append(f"XSH{stage} bus {node} ph{stage} ph{stage}b vdd vss {history_switches[stage - 1]}")
    lines.append(f"XSR bus vcm ph{PHASES} ph{PHASES}b vdd vss {switch['reset']}")
    lines.append(".ends")
    return lines


def cells_used(params):
    """Primitive and gm-cell subcircuits that the shaper instantiates, by name."""
    switch = params["switch"]
    names = set(per_stage(switch["history"])) | set(per_stage(switch["incremental"])) | {switch["reset"]}
    units, _ = ratios()
    arrays = {"caparray_cs", "caparray_cih"} | {f"caparray_ch{stage}" for stage, count in
                                                 enumerate(history_units(units), start=1) if count}
    return sorted(names | arrays), params["gmcell"]


def dependencies(params, with_gmcell=True):
    """Text of every subcircuit that the shaper instantiates, from the sizing files."""
    from samsha import gmcell, netlist

    primitives = {name: (kind, cell_params) for kind, name, cell_params in sizing.cells("primitives")}
    used, gm = cells_used(params)
    texts = []
    for name in used:
        if name not in primitives:
            raise ShaperError(f"the shaper uses {name}, which sizing/primitives.toml does not draw")
        kind, cell_params = primitives[name]
        texts.append(netlist.subcircuit(kind, name, cell_params))
    if with_gmcell:
        (_, _, gm_params), = [entry for entry in sizing.cells("gmcell") if entry[1] == gm]
        texts.append(gmcell.subcircuit(gm, gm_params))
    return "".join(texts)


def subcircuit(name, params):
    return own_subcircuits(name, params) + dependencies(params)


NETWORK_PORTS = ["h1", "out", "vcm", "vdd", "vss", "ph1", "ph2", "ph3", "ph4", "ph5", "pis1", "pis2", "pis3",
                 "pih1", "pih2", "pih3", "code0", "code1", "code2", "start"]


def _drivers(params):
    lines = []
    for signal, kind in params["drivers"].items():
        if signal in PRESET:
            lines.append(f"XD{signal.upper()} {signal} start {signal}_en {signal}_enb vdd vss driver_{kind}")
        else:
            lines.append(f"XD{signal.upper()} {signal} {signal}_en {signal}_enb vdd vss driver_{kind}")
    return lines


def _enables():
    names = []
    for signal in ("ph1", "ph2", "ph3", "ph4", "ph5", "pih1", "pih2", "pih3"):
        names += [f"{signal}_en", f"{signal}_enb"]
    return names + [f"pis{index}_en" for index in range(1, PARTS + 1)] + ["code0", "code1", "code2"]


def network_netlist(name, params):
    """One half behind the block's phase drivers, without the gm-cell: the cell of the switch-network benches,
    which the layout does not draw."""
    lines = [f"* {name}: written by samsha.netlist from sizing/shaper_cell.toml and sizing/shaper.toml"]
    lines += _header(params)
    lines.append(f".subckt {name} {' '.join(NETWORK_PORTS)}")
    lines += _drivers(params)
    lines.append(f"XH h1 out vcm vdd vss {' '.join(_enables())} shaper_half")
    lines.append(".ends")
    return "\n".join(lines) + "\n" + dependencies(params, with_gmcell=False)


LOAD_PORTS = ["h1p", "h1n", "outp", "outn", "vcm", "vdd", "vss", "ph1", "ph2", "ph3", "ph4", "ph5", "pis1", "pis2",
              "pis3", "pih1", "pih2", "pih3", "code0", "code1", "code2", "start"]


def _block(params, with_gmcell):
    """Instances of the shaper's top cell: the phase drivers and both halves, with the gm-cell and its
    clock inverters or with CH1 of each half and vcm left as ports."""
    lines = [_mos("XMSTN", "startb", "start", "vss", "vss", "nmos", 0.15),
             _mos("XMSTP", "startb", "start", "vdd", "vdd", "pmos", 0.3)]
    lines += _drivers(params)

    # the gm-cell keeps its own clocks through start
    if with_gmcell:
        for signal in ("ph2", "ph4"):
            lines += _inverter(f"XM{signal.upper()}B", f"{signal}b", signal, params["clock_inverter"])
        lines.append(f"XGM inp inn h1p h1n vcm start ph2 ph2b ph4 ph4b vdd vss {params['gmcell']}")

    # halves
    for half, out in (("p", "outp"), ("n", "outn")):
        lines.append(f"XH{half.upper()} h1{half} {out} vcm vdd vss {' '.join(_enables())} shaper_half")
    return lines


def _header(params):
    units, code = ratios()
    if code["bits"] != 3:
        raise ShaperError(f"the ports carry three code bits, not {code['bits']}")
    return driver_subcircuits(params) + code_subcircuit(params) + half_subcircuit(params, units, code)


def own_subcircuits(name, params):
    lines = [f"* {name}: written by samsha.netlist from sizing/shaper_cell.toml, sizing/shaper.toml and sizing/gmcell.toml"]
    lines += _header(params)
    lines.append(f".subckt {name} {' '.join(PORTS)}")
    lines += _block(params, with_gmcell=True)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def load_netlist(name, params):
    """The shaper's top cell without its gm-cell, CH1 of each half and vcm being ports: the load of the
    gm-cell's benches, which the layout does not draw."""
    lines = [f"* {name}: written by samsha.netlist from sizing/shaper_cell.toml and sizing/shaper.toml"]
    lines += _header(params)
    lines.append(f".subckt {name} {' '.join(LOAD_PORTS)}")
    lines += _block(params, with_gmcell=False)
    lines.append(".ends")
    return "\n".join(lines) + "\n" + dependencies(params, with_gmcell=False)


# inventory

KINDS = (("XGM", "gm-cell"), ("XD", "drivers"), ("XMST", "drivers"), ("XMPH", "drivers"), ("XB", "code switches"),
         ("XS", "signal switches"), ("XMS", "signal switches"))


def parse(text):
    """{subcircuit: (ports, instance lines)} of a netlist."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def _kind(path):
    for prefix, kind in KINDS:
        if path.upper().startswith(prefix):
            return kind
    return "other"


def inventory(text, top="shaper"):
    """Transistors and fingers of the flattened block by kind, and its count of nodes.

    The kind of a device is set by the first instance below the top or below a half that holds it.
    """
    cells = parse(text)
    if top not in cells:
        raise ShaperError(f"the netlist has no subcircuit {top}")
    counts, nodes = {}, set()

    def walk(cell, mapping, kind, prefix):
        ports, lines = cells[cell]
        for words in lines:
            name, model = words[0], next((word for word in reversed(words) if "=" not in word), None)
            terminals = [word for word in words[1:] if "=" not in word][:-1]
            nets = [mapping.get(net, f"{prefix}{net}") for net in terminals]
            here = kind if kind is not None or model == "shaper_half" else _kind(name)
            if model in cells:
                child_ports = cells[model][0]
                if len(child_ports) != len(nets):
                    raise ShaperError(f"{name} gives {len(nets)} nets to {model}, which has {len(child_ports)} ports")
                walk(model, dict(zip(child_ports, nets)), here, f"{prefix}{name}.")
                continue
            nodes.update(net for net in nets if net not in ("0",))
            if model.startswith("sg13_lv_"):
                fingers = next((int(word[3:]) for word in words if word.startswith("ng=")), 1)
                entry = counts.setdefault(here or "other", {"transistors": 0, "fingers": 0})
                entry["transistors"] += 1
                entry["fingers"] += fingers

    walk(top, {port: port for port in cells[top][0]}, None, "")
    return counts, len(nodes)
