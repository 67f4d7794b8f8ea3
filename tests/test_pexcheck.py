from pathlib import Path

import pytest

from samsha import pexcheck
from samsha.pexcheck import NetlistError, Pair, compare, coupling, farads_to_ff

CASES = Path(__file__).parent / "cases" / "pex"
OWN = str(CASES / "own" / "{cell}.spice")
SIGNOFF = str(CASES / "signoff" / "{cell}.spice")


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# values

@pytest.mark.parametrize("text, femto", [
    ("71.37189f", 71.37189),
    ("0.1284p", 128.4),
    ("5.1403e-16", 0.51403),
    ("7.46a", 0.00746),
    ("2pF", 2000.0),
    ("3F", 3.0),
])
def test_values(text, femto):
    assert farads_to_ff(text) == pytest.approx(femto)


@pytest.mark.parametrize("text", ["", "two_femto", "1.2.3f", "2x", "1fF2", "f"])
def test_garbled_values(text):
    with pytest.raises(NetlistError):
        farads_to_ff(text)


# netlists

def test_pieces_are_summed_and_inner_capacitance_dropped():
    totals = coupling(CASES / "signoff" / "switch.spice", pieces=True)
    assert totals[("a", "b")] == pytest.approx(2.5561)
    assert totals[("a", "en")] == pytest.approx(0.109)
    assert ("a", "a") not in totals


def test_own_netlist_sums_both_orders_of_a_pair():
    assert coupling(CASES / "own" / "switch.spice")[("a", "b")] == pytest.approx(2.5561)


@pytest.mark.parametrize("side, pieces", [("own", False), ("signoff", True)])
def test_nets_that_are_no_port_count_as_one_inner_net(side, pieces):
    totals = coupling(CASES / side / "resistor.spice", pieces=pieces)
    assert totals == pytest.approx({("(inner)", "b"): 1.5, ("(inner)", "(inner)"): 0.02,
                                    ("b", "p"): 0.12, ("(inner)", "n"): 0.03})


def test_inner_nets_of_both_extractions_agree():
    pairs = compare(coupling(CASES / "own" / "resistor.spice"),
                    coupling(CASES / "signoff" / "resistor.spice", pieces=True))
    assert all(pair.agrees for pair in pairs)


def test_a_port_missing_from_the_subcircuit_line_is_inner(tmp_path):
    path = write(tmp_path, ".subckt x a\nC0 a b 1f\nC1 b c 2f\n.ends\n")
    assert coupling(path) == pytest.approx({("(inner)", "a"): 1.0, ("(inner)", "(inner)"): 2.0})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        coupling(tmp_path / "none.spice")


@pytest.mark.parametrize("body", [
    ".subckt x a b\nC0 a b two_femto\n.ends\n",
    ".subckt x a b\nC0 a b\n.ends\n",
    ".subckt x a b\nC0 a b 1f 2f\n.ends\n",
    ".subckt x a b\nC0 a b -1f\n.ends\n",
    "C0 a b 1f\n",
    ".subckt x a b\nC0 a b 1f\n.ends\n.subckt y a b\nC0 a b 1f\n.ends\n",
    ".subckt x a b\nX0 a b a b sg13_lv_nmos w=1u l=0.13u\n.ends\n",
    "",
])
def test_garbled_netlist_fails(tmp_path, body):
    with pytest.raises(NetlistError):
        coupling(write(tmp_path, body))


def test_error_names_the_first_line_of_a_continued_capacitor(tmp_path):
    body = "* x\n.subckt x a b\nC0 a b\n+ two_femto\n.ends\n"
    with pytest.raises(NetlistError, match="line 3"):
        coupling(write(tmp_path, body))


# tolerance

@pytest.mark.parametrize("own, signoff, agrees", [
    (10.0, 11.1, True),
    (10.0, 11.12, False),
    (9.0, 10.0, True),
    (0.2, 0.69, True),
    (0.2, 0.71, False),
    (1.0, 1.5, True),
    (0.0, 0.5, True),
    (0.0, 0.51, False),
    (71.37189, 2.05612, False),
])
def test_tolerance_either_order(own, signoff, agrees):
    assert Pair(("a", "b"), own, signoff).agrees is agrees
    assert Pair(("a", "b"), signoff, own).agrees is agrees


def test_pair_in_one_netlist_only_is_read_against_zero():
    pairs = compare({("a", "b"): 2.0}, {("a", "c"): 0.1})
    assert [(p.nets, p.own, p.signoff, p.agrees) for p in pairs] == [
        (("a", "b"), 2.0, 0.0, False),
        (("a", "c"), 0.0, 0.1, True),
    ]


# command

def run(capsys, config):
    status = pexcheck.main([str(CASES / config), "--own", OWN, "--signoff", SIGNOFF])
    return status, capsys.readouterr().out


def test_agreeing_cell_passes(capsys):
    status, out = run(capsys, "one_cell.toml")
    assert status == 0
    assert "differs" not in out


def test_one_pair_apart_fails(capsys):
    status, out = run(capsys, "two_cells.toml")
    assert status == 1
    assert "a b                2.0561    71.4000" in out


@pytest.mark.parametrize("config", ["garbled_cell.toml", "missing_cell.toml", "no_cells.toml", "nocell.toml"])
def test_unreadable_input_fails(capsys, config):
    status, out = run(capsys, config)
    assert status == 1
    assert "agrees within" not in out
