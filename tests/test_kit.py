import subprocess
import sys
from pathlib import Path

import pytest

from samsha import kit

ROOT = Path(__file__).resolve().parents[1]


def test_layers_come_from_the_kit_table():
    assert kit.layer("Activ.drawing") == (1, 0)
    assert kit.layer("Metal1.text") == (8, 25)
    assert kit.layer("Metal2.pin") == (10, 2)


def test_rules_come_from_the_kit_file():
    assert kit.rule("Cnt_a") == pytest.approx(0.16)
    assert kit.rule("M1_b") == pytest.approx(0.18)


def test_unknown_names_fail():
    with pytest.raises(kit.KitError, match="Nolayer.drawing"):
        kit.layer("Nolayer.drawing")
    with pytest.raises(kit.KitError, match="No_rule"):
        kit.rule("No_rule")


def test_layer_table_parse():
    text = "<name>Activ.drawing</name>\n<source>1/0@1</source>\n<name>Cont.drawing</name><source>6/0</source>"
    assert kit.parse_layer_table(text) == {"Activ.drawing": (1, 0), "Cont.drawing": (6, 0)}
    with pytest.raises(kit.KitError, match="Activ.drawing"):
        kit.parse_layer_table("<name>Activ.drawing</name><source>one/0</source>")
    with pytest.raises(kit.KitError, match="no layer"):
        kit.parse_layer_table("")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_dir("nokit")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.pdk_root()


def test_library_loads_in_processes_that_start_together(tmp_path):
    # the kit's library writes and removes a fixed-name file in the temporary folder while it loads
    script = ("import tempfile; from samsha import kit; before = tempfile.gettempdir(); kit.pcell_library(); "
              "assert tempfile.gettempdir() == before, tempfile.gettempdir()")
    processes = [subprocess.Popen([sys.executable, "-c", script], cwd=ROOT, stderr=subprocess.PIPE, text=True)
                 for _ in range(4)]
    errors = [process.communicate(timeout=120)[1] for process in processes]
    assert [process.returncode for process in processes] == [0, 0, 0, 0], errors
