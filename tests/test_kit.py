import pytest

from samsha import kit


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
