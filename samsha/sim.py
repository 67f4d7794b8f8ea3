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


def run(deck, folder, output):
    """Run one deck in batch ngspice in its own folder and read the wrdata file that it writes."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    target = folder / output
    target.unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice did not end within {HANG_GUARD_S} s") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{folder}: ngspice ended with status {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        words = line.strip().lower()
        # ngspice drops a line it cannot read with only a warning and carries on
        if words.startswith("error") or (words.startswith("warning") and "ignored" in words):
            raise SimulationError(f"{folder}: {line.strip()}")
    if not target.exists():
        raise SimulationError(f"{folder}: ngspice wrote no {output}")
    try:
        return waveform(target)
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
