import copy
import math
import re
from pathlib import Path

import numpy
import pytest

from samsha import benches, gmcell, measure, netlist, sim, sizing

ROOT = Path(__file__).resolve().parents[1]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"}


def params():
    (kind, name, values), = sizing.cells("gmcell")
    assert (kind, name) == ("gmcell", "gmcell")
    return values


def instances(text):
    body = [line for line in text.splitlines() if line and not line.startswith(("*", ".subckt", ".ends"))]
    return [line.split() for line in body]


def models(text):
    found = {}
    for words in instances(text):
        model = next(word for word in words[1:] if "=" not in word and word in KIT_DEVICES | {"gmcell"}) \
            if any(word in KIT_DEVICES for word in words) else None
        found[words[0]] = model
    return found


def test_committed_schematic_is_the_generated_one():
    assert (ROOT / "cells" / "gmcell.spice").read_text() == netlist.subcircuit("gmcell", "gmcell", params())


def test_every_device_is_a_kit_device():
    found = models(gmcell.subcircuit("gmcell", params()))
    assert found and all(model in KIT_DEVICES for model in found.values()), \
        [name for name, model in found.items() if model not in KIT_DEVICES]


def test_cmfb_output_device_is_named_once():
    names = [words[0] for words in instances(gmcell.subcircuit("gmcell", params()))]
    assert names.count("XMCMFB") == 1
    assert len(names) == len(set(names))


def test_ports_follow_the_port_list():
    text = gmcell.subcircuit("gmcell", params())
    header = re.search(r"^\.subckt gmcell (.*)$", text, re.MULTILINE).group(1).split()
    assert header == gmcell.PORTS == netlist.ports("gmcell", params())


def test_signal_inverters_and_bias_copies_are_made_of_the_unit_finger():
    values = params()
    for words in instances(gmcell.subcircuit("gmcell", values)):
        if words[0].startswith(("XMR", "XMB", "XMN", "XMP", "XMQ", "XMCT", "XMC3", "XMCMFB")) and not words[0].startswith(("XMRS", "XMRD")):
            kind = "nmos" if words[5] == "sg13_lv_nmos" else "pmos"
            size = dict(word.split("=") for word in words[6:])
            assert size["l"] == f"{values['unit'][kind]['length']:g}u", words[0]
            finger = float(size["w"].rstrip("u")) / int(size["ng"])
            if words[0] == "XMR2":
                # the degenerated side of the reference is drawn with fewer, wider fingers
                assert int(size["ng"]) == values["reference"]["k_fingers"]
                assert float(size["w"].rstrip("u")) == values["reference"]["k"] * values["unit"][kind]["width"]
            else:
                assert math.isclose(finger, values["unit"][kind]["width"]), words[0]


def test_transistor_and_resistor_counts():
    words = instances(gmcell.subcircuit("gmcell", params()))
    transistors = [line for line in words if line[5:6] and line[5].startswith("sg13_lv_")]
    fingers = sum(int(dict(word.split("=") for word in line[6:])["ng"]) for line in transistors)
    resistors = [line for line in words if "rppd" in line]
    assert (len(transistors), fingers, len(resistors)) == (55, 107, 7)


def test_n_gates_bypass_through_one_nmos_and_p_gates_through_a_transmission_gate():
    names = {line[0]: line for line in instances(gmcell.subcircuit("gmcell", params()))}
    for half in ("P", "N"):
        assert names[f"XSN{half}S"][5] == "sg13_lv_nmos" and names[f"XSN{half}S"][2] == "start"
        assert {names[f"XSP{half}SN"][2], names[f"XSP{half}SP"][2]} == {"start", "startb"}


def test_zero_count_capacitor_is_left_out():
    values = copy.deepcopy(params())
    values["divider"]["vcmr"]["decouple_units"] = 0
    assert "XCVCMR" not in gmcell.subcircuit("gmcell", values)
    values["divider"]["vcmr"]["decouple_units"] = 2
    assert "XCVCMR vcmr vss cap_cmim" in gmcell.subcircuit("gmcell", values)


def test_replica_is_one_half_with_its_drain_on_vcmr():
    values = params()
    names = {line[0]: line for line in instances(gmcell.subcircuit("gmcell", values))}
    for replica, signal, gate in (("XMQP", "XMPP", "vbp"), ("XMQN", "XMNP", "vbn"), ("XMQS", "XMNCP", "vcmfb")):
        assert names[replica][5:] == names[signal][5:], replica
        assert names[replica][1:3] == ["q", gate]
    assert names["XRQ"][1:3] == ["q", "vcmr"]
    # the amplifier holds q at vcmr and drives the gate of every sink
    assert names["XMC1"][2] == "q" and names["XMC2"][2] == "vcmr"
    assert names["XMC2"][1] == names["XMCMFB"][1] == "vcmfb"


def test_missing_size_fails():
    values = copy.deepcopy(params())
    del values["cmfb"]["sink_units"]
    with pytest.raises(KeyError):
        gmcell.subcircuit("gmcell", values)


@pytest.mark.parametrize("deck, template", sorted(benches.DECKS.items()))
def test_committed_decks_are_rendered_from_the_schedule(deck, template):
    assert (ROOT / "benches" / deck).read_text() == sim.render(template, **benches.values(params()))


def test_tone_crosses_zero_at_the_gates_when_start_falls():
    corner = benches.coupling_corner_hz(params(), 10e6)
    phase = benches.tone_phase_deg(100e3, 2.0, corner)
    lead = math.degrees(math.atan(corner / 100e3))
    # the high-passed steady state leads the input by `lead`
    at_fall = 360 * 100e3 * 2e-6 + phase + lead
    assert abs(math.remainder(at_fall, 180)) < 1e-9


def test_coupling_corner_is_the_capacitor_ratio():
    values = copy.deepcopy(params())
    first = benches.coupling_corner_hz(values, 10e6)
    values["gate_bias"]["side"] = values["gate_bias"]["side"] * 2
    assert 3 < benches.coupling_corner_hz(values, 10e6) / first < 4.1
    assert benches.coupling_corner_hz(values, 5e6) == pytest.approx(benches.coupling_corner_hz(values, 10e6) / 2)


# fit_tone

def tone(size=100, cycles=1, amplitude=0.3, harmonics=(), offset=0.0, drift=0.0, phase=0.4):
    steps = numpy.arange(size)
    record = amplitude * numpy.cos(2 * numpy.pi * cycles * steps / size + phase)
    for order, level in harmonics:
        record = record + level * numpy.cos(2 * numpy.pi * order * cycles * steps / size)
    return record + offset + drift * (steps / (size - 1) - 0.5)


def third_db(record, highest=3):
    _, _, amplitudes = measure.fit_tone(record, 1, highest)
    return 20 * math.log10(max(abs(amplitudes[2]), 1e-300) / abs(amplitudes[0]))


def test_fit_reads_offset_drift_and_harmonics():
    offset, drift, amplitudes = measure.fit_tone(tone(harmonics=[(3, 3e-4)], offset=0.01, drift=0.005), 1, 5)
    assert offset == pytest.approx(0.01)
    assert drift == pytest.approx(0.005)
    assert abs(amplitudes[0]) == pytest.approx(0.3)
    assert numpy.angle(amplitudes[0]) == pytest.approx(0.4)
    assert abs(amplitudes[2]) == pytest.approx(3e-4)


def test_drift_stays_out_of_the_harmonics():
    # a plain DFT of this record reads the ramp as a third harmonic near -70 dBc
    assert third_db(tone(drift=0.01)) < -200


def test_unfitted_harmonics_pull_the_drift():
    # a strong fifth harmonic leaks into the drift of a fit that stops at the third, and not into one that covers it
    record = tone(harmonics=[(5, 0.01)])
    assert abs(measure.fit_tone(record, 1, 3)[1]) > 1e-3
    assert abs(measure.fit_tone(record, 1, 20)[1]) < 1e-12


@pytest.mark.parametrize("level, expected", [(3e-4, -60.0), (3.1e-4, -59.715)])
def test_third_harmonic_just_either_side_of_minus_60_dbc(level, expected):
    assert third_db(tone(harmonics=[(3, level)])) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("record, cycles, highest", [
    (tone(), 1.5, 3),
    (tone(), 0, 3),
    (tone(), 1, 50),
    (numpy.array([]), 1, 1),
    (numpy.array([0.0, numpy.nan, 1.0, 0.0, 1.0]), 1, 1),
    (["a", "b", "c"], 1, 1),
])
def test_fit_refuses_a_garbled_request(record, cycles, highest):
    with pytest.raises(measure.MeasureError):
        measure.fit_tone(record, cycles, highest)


def test_start_divider_is_on_vcm_only_while_start_is_high():
    names = {line[0]: line for line in instances(gmcell.subcircuit("gmcell", params()))}
    # the pMOS switch at vdd takes startb, the nMOS switch at vss takes start, and both halves meet at vcm
    assert names["XMVBP"][2:4] == ["startb", "vdd"] and names["XMVBN"][2:4] == ["start", "vss"]
    assert {names["XRVBH"][2], names["XRVBL"][1]} == {"vcm"}
    assert names["XRVBH"][3:] == names["XRVBL"][3:]
