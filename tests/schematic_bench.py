import os
import shutil
import subprocess
from pathlib import Path

import pytest

from samsha import kit, sim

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
