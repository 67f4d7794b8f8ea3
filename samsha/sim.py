import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2
import numpy

from samsha.measure import MeasureError, waveform

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# a hang guard only: a run that reaches it fails
HANG_GUARD_S = 900

# exact stripped lines that may stand in a good log, each with its reason
KNOWN_WARNINGS = (
    ("Warning: Interpolated raw file data!",
     "The interp option writes the output on the TSTEP grid by interpolation, as the deck asked."),
)

# ngspice reports some convergence aids and failures as a note or with no prefix at all
TROUBLE = re.compile(
    r"\berrors?\b|\bwarnings?\b|gmin\s+stepping|source\s+stepping|timestep\s+too\s+small"
    r"|simulation(?:\(s\))?\s+aborted|too\s+many\s+iterations",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


def render(template, **values):
    """A deck from a Jinja2 template under benches/, refusing any value that the template names but is not given."""
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(BENCHES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    try:
        return environment.get_template(template).render(**values)
    except jinja2.TemplateNotFound:
        raise SimulationError(f"no bench template {template} under {BENCHES}") from None
    except jinja2.TemplateSyntaxError as error:
        raise SimulationError(f"{template}:{error.lineno}: {error.message}") from None
    except jinja2.UndefinedError as error:
        raise SimulationError(f"{template}: {error}") from None


def check_log(log, folder):
    """Refuse an ngspice log on its first line that reports an error, an unknown warning or a convergence aid."""
    known = {line for line, _ in KNOWN_WARNINGS}
    lines = [line.strip() for line in log.splitlines()]

    # a good run prints at least its circuit title
    if not any(lines):
        raise SimulationError(f"{folder}: ngspice printed nothing")

    for line in lines:
        if line not in known and TROUBLE.search(line):
            raise SimulationError(f'{folder}: ngspice printed "{line}"')


def run_log(deck, folder, environment=None, output=None):
    """Run one deck in batch ngspice in its own folder and return its checked log.

    environment holds variables to set for ngspice on top of this process's own, and output
    names a file that the run must write.
    """
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    target = folder / output if output else None
    if target:
        target.unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=os.environ | (environment or {}),
                                capture_output=True, text=True, timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice did not end within {HANG_GUARD_S} s") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{folder}: ngspice ended with status {result.returncode}")
    check_log(log, folder)
    if target and not target.exists():
        raise SimulationError(f"{folder}: ngspice wrote no {output}")
    return log


def run(deck, folder, output, environment=None):
    """Run one deck in batch ngspice in its own folder and read the wrdata file that it writes."""
    run_log(deck, folder, environment, output)
    try:
        return waveform(Path(folder) / output)
    except MeasureError as error:
        raise SimulationError(str(error)) from None


def sample(time, values, instants):
    """values at each instant, linearly interpolated, refusing an instant outside the record."""
    time, values, instants = (numpy.asarray(array, dtype=float) for array in (time, values, instants))
    if time.ndim != 1 or time.size < 2 or time.shape != values.shape:
        raise SimulationError("the record needs two or more instants, each with one value")
    # ngspice can write one instant twice at a breakpoint, so only a step back is refused
    if not numpy.all(numpy.isfinite(time)) or numpy.any(numpy.diff(time) < 0) or time[-1] <= time[0]:
        raise SimulationError("the record's time does not rise")
    if instants.size == 0 or not numpy.all(numpy.isfinite(instants)):
        raise SimulationError("the read instants are empty or not finite")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise SimulationError(f"a read instant lies outside the record of {time[0]:.4g} s to {time[-1]:.4g} s")
    return numpy.interp(instants, time, values)
