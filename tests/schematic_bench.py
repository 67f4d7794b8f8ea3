import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy
import pytest

from samsha import kit, measure, sim

ROOT = Path(__file__).resolve().parents[1]

# a hang guard only: every schematic bench here ends within a few seconds
TIMEOUT_SECONDS = 120


def run(folder, deck, cells):
    """Run deck (a file in folder) in batch ngspice on the schematics of cells, with the kit's models and one thread.

    The log is kept beside the deck. A run that ends badly, or whose log sim.check_log refuses, fails the test.
    """
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")
    (folder / ".spiceinit").write_text(kit.spiceinit_file().read_text() + "\nset num_threads=1\n")
    for cell in cells:
        shutil.copy(ROOT / "cells" / f"{cell}.spice", folder)
    environment = os.environ | {"PDK": kit.KIT_NAME, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run([program, "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0:
        pytest.fail(f"ngspice exited with {done.returncode} on {deck}, see {folder / 'ngspice.log'}")
    try:
        sim.check_log(log, folder)
    except sim.SimulationError as error:
        pytest.fail(str(error))
    return log


def corners():
    """Corners of the primitives sign-off by name."""
    with (ROOT / "signoff" / "primitives.limits.toml").open("rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def bench(folder, name, cells, corner, seed=None, control=(), edit=None):
    """Run benches/NAME.sp at a corner of the primitives sign-off, as signoff would on the schematics.

    The models, temperature, seed and vdd that signoff supplies are added, edit (a function of the
    deck's body) may change the circuit, and control lines go at the end of the control block.
    """
    folder.mkdir(parents=True)
    title, *body = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    if edit is not None:
        body = edit("\n".join(body)).splitlines()
    ending = "_mismatch" if seed is not None else ""
    header = [f".lib cornerMOSlv.lib mos_{corner['process']}{ending}",
              f".lib cornerRES.lib res_{corner.get('res', 'typ')}{ending}",
              f".temp {corner['temp']}", *(f".include {cell}.spice" for cell in cells)]
    if seed is not None:
        header.insert(0, f".option seed={seed}")

    # the last .param wins, as in signoff's own deck
    start = body.index(".control")
    body[start:start] = [f".param vdd={corner['vdd']}"]
    end = body.index(".endc")
    body[end:end] = list(control)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([title, *header, *body]) + "\n")
    return run(folder, deck, cells)


def sample_sigmas(folder, name, cells, corner, figures, samples):
    """Sigma of each printed figure over seeds 1 to samples, each run in its own folder."""
    readings = []
    for seed in range(1, samples + 1):
        log = bench(folder / f"seed_{seed}", name, cells, corner, seed=seed)
        values = measure.figures(log, figures)
        readings.append([values[figure] for figure in figures])
    return dict(zip(figures, numpy.array(readings).std(axis=0, ddof=1)))


def rows(name):
    """The [[bench]] entries and [[spec]] rows of one bench in the primitives sign-off."""
    with (ROOT / "signoff" / "primitives.toml").open("rb") as handle:
        table = tomllib.load(handle)
    return {
        "bench": [entry for entry in table["bench"] if entry["name"] == name],
        "spec": [row for row in table["spec"] if row["figure"].startswith(f"{name}.")],
    }


def assert_rows_printed(name, log, count=None):
    """The bench's one deck is benches/NAME.sp, it holds count rows, and the log prints every figure they name once."""
    table = rows(name)
    assert [entry["deck"] for entry in table["bench"]] == [f"benches/{name}.sp"]
    if count is not None:
        assert len(table["spec"]) == count
    measure.figures(log, sorted({row["figure"].split(".", 1)[1] for row in table["spec"]}))


# kit file copies

def copy_kit_files(folder, names):
    for name in names:
        shutil.copy(kit.ngspice_models_dir() / name, folder)
    return folder


def garble(path, old, new, count=-1):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path.name}"
    path.write_text(text.replace(old, new, count))
