import math
from pathlib import Path

import numpy
import pytest

from samsha import proof, schedule, sim
from samsha.sim import SimulationError

CASES = Path(__file__).resolve().parent / "cases" / "benches"

ELEMENTS = "r1 drive out 1k\nc1 out 0 1p"
CONTROL = "tran 0.01n 8n 0 0.01n"
WRITE = "set wr_singlescale\nset wr_vecnames\nwrdata out.txt v(drive) v(out)"


def deck(elements=ELEMENTS, control=CONTROL, write=WRITE):
    return f"""RC step response, 1 ns
vdrive drive 0 pulse(0 1 1n 1p 1p 20n 40n)
{elements}

.control
set num_threads=1
{control}
{write}
.endc

.end
"""


# render

def first_order_values():
    return {
        "cs": proof.CS_F,
        "ch": proof.CS_F * 9,
        "sources": proof._sources(schedule.first_order()),
        "step": proof.STEP,
        "stop": "4u",
        "output": "first_order.txt",
        **proof._packet(),
    }


def test_render_first_order_bench():
    text = sim.render("proof/first_order.sp.j2", **first_order_values())
    lines = text.splitlines()
    assert lines[0].startswith("Ideal-switch first-order filter")
    assert lines[-1] == ".end"
    assert ".param cs=1e-12" in lines
    assert ".param ch=9e-12" in lines
    assert sum(line.startswith(("vph1 ph1 0 ", "vph2 ph2 0 ")) for line in lines) == 2
    assert "wrdata first_order.txt v(h)" in lines
    assert "{{" not in text and "{%" not in text


@pytest.mark.parametrize("name", ["ch", "sources", "packet_current", "output"])
def test_render_refuses_missing_value(name):
    values = first_order_values()
    del values[name]
    with pytest.raises(SimulationError, match=name):
        sim.render("proof/first_order.sp.j2", **values)


@pytest.mark.parametrize("template", ["proof/absent.sp.j2", "absent/first_order.sp.j2", "proof", "../pyproject.toml"])
def test_render_refuses_missing_template(template):
    with pytest.raises(SimulationError):
        sim.render(template, **first_order_values())


def test_render_value_in_a_condition(monkeypatch):
    monkeypatch.setattr(sim, "BENCHES", CASES)
    assert sim.render("title.sp.j2", cs=1e-12, staircase=True).splitlines() == [
        "Title bench with one value", ".param cs=1e-12", "* staircase", ".end"]
    assert sim.render("title.sp.j2", cs=1e-12, staircase=False).splitlines()[0] == "Title bench with one value"
    with pytest.raises(SimulationError):
        sim.render("title.sp.j2", cs=1e-12)


def test_render_refuses_garbled_template(monkeypatch):
    monkeypatch.setattr(sim, "BENCHES", CASES)
    with pytest.raises(SimulationError):
        sim.render("garbled.sp.j2", cs=1e-12)


# check_log

LOG = """
Note: No compatibility mode selected!


Circuit: rc step response, 1 ns

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
drive                                        0
out                                          0
vdrive#branch                                0


No. of Data Rows : 818
Note: Simulation executed from .control section 
"""


def with_line(line):
    return LOG.replace("Using SPARSE 1.3 as Direct Linear Solver\n", f"Using SPARSE 1.3 as Direct Linear Solver\n{line}\n")


def test_check_log_passes_an_ordinary_log():
    sim.check_log(LOG, "rc")


@pytest.mark.parametrize("line", [
    "Warning: Interpolated raw file data!",
    "  Warning: Interpolated raw file data!  ",
    "Note: vx: has no value, DC 0 assumed",
    "Note: Transient op finished successfully",
])
def test_check_log_passes(line):
    sim.check_log(with_line(line), "rc")


@pytest.mark.parametrize("line", [
    "Warning: vdrive: no DC value, transient time 0 value used",
    "WaRnInG: vdrive: no DC value, transient time 0 value used",
    "WARNING: Interpolated raw file data!",
    "warning: interpolated raw file data!",
    "Warning: Interpolated raw file data",
    "WARNING - Interpolated raw file data!",
    "Warning (Factor): KLU Matrix is SINGULAR",
    "*** warning(vdrive): breakpoint in the past",
    "Warning: singular matrix:  check node fl3",
    "Warning: 'c1 out 0' is not a valid capacitor instance line, ignored!",
    "Error: no such vector drive",
    "ERROR: fatal error in ngspice, exit(1)",
    "Simulation interrupted due to error!",
    "PPerror: syntax error in line segment",
    "Note: Starting dynamic gmin stepping",
    "Dynamic gmin stepping completed",
    "Starting source stepping",
    'doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node "a"',
    "tran simulation(s) aborted",
    "Too many iterations without convergence",
])
def test_check_log_refuses(line):
    with pytest.raises(SimulationError) as refused:
        sim.check_log(with_line(line), "rc/step")
    assert str(refused.value) == f'rc/step: ngspice printed "{line.strip()}"'


def test_check_log_names_the_first_line():
    log = with_line("Note: Starting source stepping\nWarning: source stepping failed")
    with pytest.raises(SimulationError, match="Note: Starting source stepping"):
        sim.check_log(log, "rc")


@pytest.mark.parametrize("log", ["", "\n\n", "  \n"], ids=["empty", "blank_lines", "spaces"])
def test_check_log_refuses_an_empty_log(log):
    with pytest.raises(SimulationError, match="printed nothing"):
        sim.check_log(log, "rc")


def test_known_warnings_have_reasons():
    for line, reason in sim.KNOWN_WARNINGS:
        assert line == line.strip() and reason


# run

def test_run_rc_step(tmp_path):
    folder = tmp_path / "rc" / "step"
    data = sim.run(deck(), folder, "out.txt")
    assert list(data) == ["time", "v(drive)", "v(out)"]
    assert data["time"][0] == 0
    assert data["time"][-1] == pytest.approx(8e-9)
    assert numpy.all(numpy.diff(data["time"]) > 0)
    settled = sim.sample(data["time"], data["v(out)"], [2e-9, 4e-9, 8e-9])
    assert settled == pytest.approx(1 - numpy.exp(-numpy.array([1.0, 3.0, 7.0])), abs=5e-3)
    assert (folder / "deck.sp").read_text() == deck()
    assert "No. of Data Rows" in (folder / "ngspice.log").read_text()


def test_run_in_an_existing_folder(tmp_path):
    first = sim.run(deck(), tmp_path, "out.txt")
    second = sim.run(deck(), tmp_path, "out.txt")
    assert numpy.array_equal(first["v(out)"], second["v(out)"])


@pytest.mark.parametrize("elements, control", [
    (ELEMENTS + "\nq1 out", CONTROL),
    (ELEMENTS.replace("1k", "{rload}"), CONTROL),
    (ELEMENTS, "tran 0.01n"),
    (ELEMENTS, "trann 0.01n 8n"),
    (ELEMENTS, CONTROL + "\nlet gain = v(out) +"),
    pytest.param(ELEMENTS.replace("1p", ""), CONTROL),
], ids=["unknown_model", "unknown_parameter", "tran_without_stop", "unknown_command", "control_expression",
        "capacitor_without_value"])
def test_run_refuses_syntax_error(tmp_path, elements, control):
    with pytest.raises(SimulationError):
        sim.run(deck(elements, control), tmp_path, "out.txt")


def test_run_sets_the_given_environment(tmp_path, monkeypatch):
    # ngspice lowers the case of control lines, so the variable is named in lower case
    monkeypatch.setenv("samsha_probe", "outer")
    sim.run(deck(control=CONTROL + "\necho probe $samsha_probe"), tmp_path, "out.txt", {"samsha_probe": "inner"})
    assert "probe inner" in (tmp_path / "ngspice.log").read_text()


def test_run_reads_interpolated_output(tmp_path):
    data = sim.run(deck(ELEMENTS + "\n.options interp"), tmp_path, "out.txt")
    assert "Warning: Interpolated raw file data!" in (tmp_path / "ngspice.log").read_text()
    assert len(data["time"]) == 801
    assert numpy.diff(data["time"]) == pytest.approx(numpy.full(800, 0.01e-9), rel=1e-6)


def test_run_refuses_singular_matrix(tmp_path):
    with pytest.raises(SimulationError, match="singular matrix"):
        sim.run(deck(ELEMENTS + "\nc2 fl fl2 1p\nc3 fl2 fl3 1p"), tmp_path, "out.txt")
    assert (tmp_path / "out.txt").exists()


def test_run_refuses_missing_output(tmp_path):
    with pytest.raises(SimulationError, match="wrote no out.txt"):
        sim.run(deck(write=""), tmp_path, "out.txt")


def test_run_refuses_other_output_name(tmp_path):
    with pytest.raises(SimulationError, match="wrote no out.txt"):
        sim.run(deck(write=WRITE.replace("out.txt", "other.txt")), tmp_path, "out.txt")
    assert (tmp_path / "other.txt").exists()


def test_run_removes_stale_output(tmp_path):
    (tmp_path / "out.txt").write_text(" time v(out)\n 0 0\n 1e-09 0.6\n")
    with pytest.raises(SimulationError, match="wrote no out.txt"):
        sim.run(deck(write=""), tmp_path, "out.txt")
    assert not (tmp_path / "out.txt").exists()


@pytest.mark.parametrize("write", [
    "echo time v(out) > out.txt\necho 0 0.5 1 >> out.txt",
    "echo time v(out) > out.txt\necho 0 0.5.5 >> out.txt",
    "echo time v(out) > out.txt\necho 0 nan >> out.txt",
    "echo time v(out) > out.txt",
    pytest.param("wrdata out.txt v(drive) v(out)"),
], ids=["extra_column", "not_numeric", "nan", "names_only", "no_vecnames"])
def test_run_refuses_garbled_output(tmp_path, write):
    with pytest.raises(SimulationError):
        sim.run(deck(write=write), tmp_path, "out.txt")


def test_run_without_ngspice_on_path(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SimulationError, match="not installed"):
        sim.run(deck(), tmp_path / "run", "out.txt")
    assert not (tmp_path / "run" / "deck.sp").exists()


def test_run_without_ngspice_found(tmp_path, monkeypatch):
    monkeypatch.setattr(sim.shutil, "which", lambda name: None)
    with pytest.raises(SimulationError, match="not installed"):
        sim.run(deck(), tmp_path, "out.txt")


# sample

TIME = [0.0, 1e-9, 2e-9, 3e-9]
VALUES = [0.0, 10.0, 20.0, 40.0]


def test_sample_interpolates():
    found = sim.sample(TIME, VALUES, [0.5e-9, 2.5e-9, 1e-9, 2.75e-9])
    assert found == pytest.approx([5.0, 30.0, 10.0, 35.0], rel=1e-12)


def test_sample_at_the_ends():
    assert sim.sample(TIME, VALUES, [0.0, 3e-9]).tolist() == [0.0, 40.0]
    assert sim.sample(TIME, VALUES, [3e-9, 0.0]).tolist() == [40.0, 0.0]


@pytest.mark.parametrize("instants", [
    [math.nextafter(0.0, -1.0)],
    [math.nextafter(3e-9, 1.0)],
    [math.nextafter(0.0, -1.0), 1e-9, 2e-9],
    [1e-9, 2e-9, math.nextafter(3e-9, 1.0)],
    [-1e-9, 4e-9],
    [],
    [1e-9, math.nan],
])
def test_sample_refuses_instants(instants):
    with pytest.raises(SimulationError):
        sim.sample(TIME, VALUES, instants)


@pytest.mark.parametrize("time, values", [
    (TIME[::-1], VALUES),
    (TIME, VALUES[:-1]),
    ([], []),
    ([0.0, 2e-9, 1e-9, 3e-9], VALUES),
    ([1e-9, 1e-9], [0.0, 0.0]),
], ids=["falling_time", "length_mismatch", "empty", "time_steps_back", "one_instant_twice"])
def test_sample_refuses_record(time, values):
    with pytest.raises(SimulationError):
        sim.sample(time, values, [1.5e-9])


def test_sample_accepts_an_instant_written_twice():
    # ngspice repeats the instant of a breakpoint
    time = [0.0, 1e-9, 1e-9, 2e-9]
    assert sim.sample(time, [0.0, 10.0, 10.0, 20.0], [0.5e-9, 1.5e-9]).tolist() == [5.0, 15.0]
