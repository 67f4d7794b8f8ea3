import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(name="primitives", root=ROOT):
    path = Path(root) / "sizing" / f"{name}.toml"
    with path.open("rb") as handle:
        return tomllib.load(handle)


def cells(name="primitives", root=ROOT):
    """(kind, cell name, parameters) for every drawn cell of a sizing file."""
    return [(kind, cell, params) for kind, group in load(name, root).items() for cell, params in group.items()]
