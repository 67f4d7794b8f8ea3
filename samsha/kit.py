import json
import os
import re
import shutil
import sys
import tempfile
from functools import cache
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_dir(name=KIT_NAME):
    path = pdk_root() / name
    if not path.is_dir():
        raise KitError(f"kit {name} not found under {pdk_root()}")
    return path


def tech_dir():
    return kit_dir() / "libs.tech"


def klayout_python_dirs():
    base = tech_dir() / "klayout" / "python"
    return [base, base / "pycell4klayout-api" / "source" / "python"]


def tech_json():
    return klayout_python_dirs()[0] / "sg13g2_pycell_lib" / "sg13g2_tech.json"


def layer_table_file():
    return tech_dir() / "klayout" / "tech" / "sg13g2.lyp"


def ngspice_models_dir():
    return tech_dir() / "ngspice" / "models"


def spiceinit_file():
    return tech_dir() / "ngspice" / ".spiceinit"


def magicrc_file():
    return tech_dir() / "magic" / "ihp-sg13g2.magicrc"


# layers

def parse_layer_table(text):
    """Map 'Activ.drawing' style names to (layer, datatype) from a KLayout layer-properties file."""
    names = re.findall(r"<name>([^<]*)</name>\s*<source>([^<]*)</source>", text)
    table = {}
    for name, source in names:
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if not match:
            raise KitError(f"layer {name}: source '{source}' is not layer/datatype")
        table[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not table:
        raise KitError("no layer found in the layer table")
    return table


@cache
def layers():
    path = layer_table_file()
    if not path.is_file():
        raise KitError(f"layer table {path} is missing")
    return parse_layer_table(path.read_text())


def layer(name):
    try:
        return layers()[name]
    except KeyError:
        raise KitError(f"layer {name} is not in the kit's layer table") from None


# rules

@cache
def rules():
    path = tech_json()
    if not path.is_file():
        raise KitError(f"rule file {path} is missing")
    return json.loads(path.read_text())["techParams"]


def rule(name):
    try:
        return float(rules()[name])
    except KeyError:
        raise KitError(f"rule {name} is not in the kit's technology file") from None


# pcells

@cache
def pcell_library():
    for path in klayout_python_dirs():
        if str(path) not in sys.path:
            sys.path.append(str(path))
    import pya

    # the library writes a preprocessed module under a fixed name in the temporary folder and removes it
    # while it loads, so two processes that load it at once can remove each other's file; each process
    # loads it from a temporary folder of its own
    private = tempfile.mkdtemp(prefix="samsha-pycell-")
    shared = tempfile.tempdir
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)

    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("the SG13_dev PCell library did not load")
    return library


def new_layout():
    pcell_library()
    import pya

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def pcell(layout, name, **params):
    pcell_library()
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise KitError(f"PCell {name} could not be made with {params}")
    return cell
