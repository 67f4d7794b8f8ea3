import copy
from pathlib import Path

import pytest

from samsha import netlist, shaper, sizing

ROOT = Path(__file__).resolve().parents[1]
(KIND, NAME, PARAMS), = sizing.cells("shaper_cell")


def written():
    return netlist.subcircuit(KIND, NAME, PARAMS)


def test_committed_netlists_are_the_written_ones():
    assert (ROOT / "cells" / "shaper.spice").read_text() == written()
    network = shaper.network_netlist("shaper_network", PARAMS)
    assert (ROOT / "cells" / "shaper_network.spice").read_text() == network


def test_ports_are_those_of_the_block():
    assert shaper.parse(written())["shaper"][0] == shaper.PORTS
    assert shaper.parse(shaper.network_netlist("shaper_network", PARAMS))["shaper_network"][0] == shaper.NETWORK_PORTS


def test_every_instance_names_a_subcircuit_of_the_file_or_a_kit_device():
    cells = shaper.parse(written())
    for cell, (_, lines) in cells.items():
        for words in lines:
            model = [word for word in words if "=" not in word][-1]
            assert model in cells or model.startswith(("sg13_lv_", "cap_cmim", "rppd")), (cell, words)


def test_counts_by_kind():
    counts, nodes = shaper.inventory(written())
    # two halves of 17 gates and three part switches, one driver a phase signal, two code devices a bit a half
    assert counts["signal switches"]["transistors"] == 2 * (2 * 17 + 3)
    assert counts["code switches"]["transistors"] == 2 * 2 * 3
    assert counts["gm-cell"]["transistors"] == 55
    assert counts["drivers"]["transistors"] == 4 + 4 * 6 + 3 * 4 + 3 * 4 + 2 + 4
    assert nodes > 100


def test_fingers_of_the_switches_by_hand():
    counts, _ = shaper.inventory(written())
    # ph1 6 fingers, CH1's pih 3 x 4, the other 13 gates 4 each, both devices, both halves, and 3 single parts
    assert counts["signal switches"]["fingers"] == 2 * (2 * (6 + 3 * 4 + 13 * 4) + 3)


def test_a_cell_that_the_primitives_do_not_draw_fails():
    params = copy.deepcopy(PARAMS)
    params["switch"]["reset"] = "tg_nokit"
    with pytest.raises(shaper.ShaperError, match="tg_nokit"):
        shaper.subcircuit(NAME, params)


def test_a_switch_list_of_the_wrong_length_fails():
    with pytest.raises(shaper.ShaperError, match="3 switch cells"):
        shaper.per_stage(["tg_n20p40"] * 3)


def test_an_open_bit_joins_its_bottom_plate_to_the_bus():
    cells = shaper.parse(written())
    ports, lines = cells["code_bit"]
    pmos, = [words for words in lines if "sg13_lv_pmos" in words]
    assert ports == ["bottom", "top", "code", "vdd", "vss"] and pmos[1:4] == ["bottom", "code", "top"]
    half = cells["shaper_half"][1]
    assert sum(1 for words in half if "code_bit" in words) == 3
    assert all(words[2] == "bus" for words in half if "code_bit" in words)


def test_presets_hold_every_phase_but_the_first():
    cells = shaper.parse(written())
    drivers = {words[1]: words[-1] for words in cells["shaper"][1] if words[0].startswith("XD")}
    assert drivers["ph1"] == "driver_history"
    assert all(drivers[f"ph{index}"] == "driver_preset" for index in (2, 3, 4, 5))


def test_a_mismatched_instance_fails():
    text = written().replace("XHN h1n outn vcm vdd vss", "XHN h1n outn vdd vss", 1)
    with pytest.raises(shaper.ShaperError, match="XHN"):
        shaper.inventory(text)


def test_a_netlist_without_the_block_fails():
    with pytest.raises(shaper.ShaperError, match="no subcircuit"):
        shaper.inventory(".subckt other a b\n.ends\n")


def test_a_code_under_another_target_fails(tmp_path):
    (tmp_path / "sizing").mkdir()
    text = (ROOT / "sizing" / "shaper.toml").read_text().replace('target = "part4"', 'target = "every_ch"')
    (tmp_path / "sizing" / "shaper.toml").write_text(text)
    with pytest.raises(shaper.ShaperError, match="every_ch"):
        shaper.ratios(tmp_path)
