import re

import pytest

from samsha import netlist, sizing, views


@pytest.mark.parametrize("kind, name, params", sizing.cells())
def test_symbol_pins_follow_the_subcircuit(kind, name, params):
    spice = netlist.subcircuit(kind, name, params)
    ports = views.ports_of(spice, name)
    assert ports == netlist.PORTS[kind]
    pins = re.findall(r"^B 5 .*\{name=(\w+) ", views.symbol(name, ports, "x"), re.MULTILINE)
    assert pins == ports


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="tg_n4p8"):
        views.ports_of(".subckt other a b\n.ends\n", "tg_n4p8")
