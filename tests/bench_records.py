import importlib.util
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]


def script(name):
    """The post script benches/NAME.py, loaded as a module."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write(path, columns):
    """columns as a record that ngspice's wrdata writes with wr_vecnames and wr_singlescale."""
    names = list(columns)
    table = numpy.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
