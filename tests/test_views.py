import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from samsha import netlist, sizing, views

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("kind, name, params", sizing.cells())
def test_symbol_pins_follow_the_subcircuit(kind, name, params):
    spice = netlist.subcircuit(kind, name, params)
    ports = views.ports_of(spice, name)
    assert ports == netlist.ports(kind, params)
    pins = re.findall(r"^B 5 .*\{name=(\w+) ", views.symbol(ports, "x"), re.MULTILINE)
    assert pins == ports


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="tg_n4p8"):
        views.ports_of(".subckt other a b\n.ends\n", "tg_n4p8")


def test_xschem_netlists_the_committed_symbol(tmp_path):
    program = shutil.which("xschem")
    if program is None:
        pytest.fail("xschem is not on PATH")
    shutil.copy(ROOT / "xschem" / "tg_n4p8.sym", tmp_path)
    nets = {"a": "na", "b": "nb", "en": "nen", "enb": "nenb", "vdd": "VDD", "vss": "GND"}
    pins = dict(zip(re.findall(r"name=(\w+) ", (tmp_path / "tg_n4p8.sym").read_text()), range(6)))
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {tg_n4p8.sym} 0 0 0 0 {name=x1}"]
    for port, net in nets.items():
        x = 80 if port in views.RIGHT_SIDE else -80
        y = re.search(rf"^B 5 \S+ (\S+) \S+ \S+ {{name={port} ", (tmp_path / "tg_n4p8.sym").read_text(), re.M)
        lines.append(f"C {{lab_pin.sym}} {x} {float(y.group(1)) + 2.5:g} 0 0 {{name=l{pins[port]} lab={net}}}")
    (tmp_path / "top.sch").write_text("\n".join(lines) + "\n")
    (tmp_path / "home" / ".xschem").mkdir(parents=True)

    # xschem wants a writable HOME with a .xschem folder, or it may exit without a netlist. It exits
    # with 10 on this deck even when the netlist is complete, so the netlist itself is the verdict.
    environment = os.environ | {"HOME": str(tmp_path / "home")}
    subprocess.run([program, "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "-o", str(tmp_path), "top.sch"],
                   cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert (tmp_path / "top.spice").is_file(), "xschem wrote no netlist"
    netlist_text = (tmp_path / "top.spice").read_text()
    assert re.search(r"^x1 na nb nen nenb VDD GND tg_n4p8$", netlist_text, re.M), netlist_text
