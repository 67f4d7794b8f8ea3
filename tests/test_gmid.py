import csv
import re
import shutil
from pathlib import Path

import numpy
import pytest

from samsha import gmid
from samsha.gmid import GmidError

ROOT = Path(__file__).resolve().parents[1]
DENSITIES = (0.03, 0.1, 0.3, 1, 3, 10)
WIDTH_UM = 2.0
SLOPE_PER_V = 25.0


def exponential(top_ua_um=20.0, bottom_ua_um=0.01, points=1001):
    """A weak-inversion sweep with gm/Id of exactly SLOPE_PER_V from bottom to top density."""
    span = numpy.log(top_ua_um / bottom_ua_um) / SLOPE_PER_V
    vgs = numpy.linspace(0.1, 0.1 + span, points)
    current = bottom_ua_um * WIDTH_UM * 1e-6 * numpy.exp(SLOPE_PER_V * (vgs - 0.1))
    return vgs, current


def square_law(threshold=0.4, points=1201):
    """A strong-inversion sweep with gm/Id of 2/(Vgs - threshold) above the threshold."""
    vgs = numpy.linspace(threshold + 0.01, 1.2, points)
    current = 50e-6 * WIDTH_UM * (vgs - threshold) ** 2
    return vgs, current


# interpolation

def test_exponential_gives_its_slope_at_every_density():
    vgs, current = exponential()
    points = gmid.curve(vgs, current, WIDTH_UM, DENSITIES)
    assert [density for density, _, _ in points] == list(DENSITIES)
    assert [gm_id for _, gm_id, _ in points] == pytest.approx([SLOPE_PER_V] * 6, rel=1e-3)
    expected = 0.1 + numpy.log(numpy.array(DENSITIES) / 0.01) / SLOPE_PER_V
    assert [voltage for _, _, voltage in points] == pytest.approx(expected, abs=1e-4)


def test_square_law_follows_its_overdrive():
    vgs, current = square_law()
    densities = (0.1, 1, 10)
    points = gmid.curve(vgs, current, WIDTH_UM, densities)
    for density, gm_id, voltage in points:
        overdrive = numpy.sqrt(density / 50)
        assert voltage == pytest.approx(0.4 + overdrive, abs=1e-4)
        assert gm_id == pytest.approx(2 / overdrive, rel=2e-3)


def test_negative_current_is_read_as_its_magnitude():
    vgs, current = exponential()
    flipped = numpy.array(gmid.curve(vgs, -current, WIDTH_UM, DENSITIES))
    assert flipped == pytest.approx(numpy.array(gmid.curve(vgs, current, WIDTH_UM, DENSITIES)))


# gm at either end of the sweep is a one-sided difference, so the end rows are a little less exact
@pytest.mark.parametrize("top, bottom", [(10.01, 0.01), (20.0, 0.0299)], ids=["top", "bottom"])
def test_density_just_inside_the_sweep(top, bottom):
    vgs, current = exponential(top, bottom)
    points = gmid.curve(vgs, current, WIDTH_UM, DENSITIES)
    assert [gm_id for _, gm_id, _ in points] == pytest.approx([SLOPE_PER_V] * 6, rel=5e-3)


@pytest.mark.parametrize("top, bottom, message", [
    (9.99, 0.01, "10 uA/um lies above the swept range"),
    (20.0, 0.0301, "0.03 uA/um lies below the swept range"),
], ids=["top", "bottom"])
def test_density_just_outside_the_sweep(top, bottom, message):
    vgs, current = exponential(top, bottom)
    with pytest.raises(GmidError, match=message):
        gmid.curve(vgs, current, WIDTH_UM, DENSITIES)


def test_current_that_falls_within_the_span_fails():
    vgs, current = exponential()
    current[500:520] = current[500:520][::-1]
    with pytest.raises(GmidError, match="does not rise steadily"):
        gmid.curve(vgs, current, WIDTH_UM, DENSITIES)


def test_current_that_falls_below_the_span_is_accepted():
    vgs, current = exponential(bottom_ua_um=0.001)
    current[:5] = current[10]
    points = gmid.curve(vgs, current, WIDTH_UM, DENSITIES)
    assert [gm_id for _, gm_id, _ in points] == pytest.approx([SLOPE_PER_V] * 6, rel=1e-3)


@pytest.mark.parametrize("spoil", ["nan", "inf"])
def test_value_that_is_not_finite_fails(spoil):
    vgs, current = exponential()
    current[400] = float(spoil)
    with pytest.raises(GmidError, match="not finite"):
        gmid.curve(vgs, current, WIDTH_UM, DENSITIES)


def test_unequal_lengths_fail():
    vgs, current = exponential()
    with pytest.raises(GmidError, match="three or more points"):
        gmid.curve(vgs, current[:-1], WIDTH_UM, DENSITIES)


# columns

def sweep_data():
    vgs, current = exponential()
    return {"v-sweep": vgs, "v(gn)": vgs, "i(vdn)": -current, "i(vdp)": current / 2}


CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
UNIT = {"nmos": {"width": WIDTH_UM, "length": 4.0}, "pmos": {"width": WIDTH_UM / 2, "length": 4.0}}


def test_rows_name_corner_device_and_density():
    rows = gmid.corner_rows(CORNER, UNIT, sweep_data())
    assert [(corner, device, density) for corner, device, density, _, _ in rows] == \
        [("tt", device, f"{density:g}") for device in gmid.DEVICES for density in gmid.DENSITIES_UA_UM[device]]
    assert all(float(voltage) < 0 for _, device, _, _, voltage in rows if device == "pmos")


@pytest.mark.parametrize("device, name", [("nmos", "v(gn)"), ("nmos", "i(vdn)"), ("pmos", "i(vdp)")])
def test_missing_column_fails(device, name):
    data = sweep_data()
    del data[name]
    with pytest.raises(GmidError, match=re.escape(f"corner tt, {device}: the sweep has no column {name}")):
        gmid.corner_rows(CORNER, UNIT, data)


@pytest.mark.parametrize("garble, message", [
    (lambda values: ["x"] * len(values), "not numeric"),
    (lambda values: numpy.where(numpy.arange(len(values)) == 7, numpy.nan, values), "not finite"),
    (lambda values: values[:-3], "three or more points"),
], ids=["text", "nan", "short"])
def test_garbled_column_fails(garble, message):
    data = sweep_data()
    data["i(vdp)"] = garble(data["i(vdp)"])
    with pytest.raises(GmidError, match=message):
        gmid.corner_rows(CORNER, UNIT, data)


def test_failure_names_corner_and_device():
    data = sweep_data()
    data["i(vdp)"] = data["i(vdp)"] / 100
    with pytest.raises(GmidError, match="corner tt, pmos: 3 uA/um lies above"):
        gmid.corner_rows(CORNER, UNIT, data)


def test_failed_corner_writes_no_table(tmp_path, monkeypatch):
    calls = iter([sweep_data(), {"v(gn)": sweep_data()["v(gn)"]}])
    monkeypatch.setattr(gmid, "simulate", lambda corner, unit, folder: next(calls))
    monkeypatch.setattr(gmid, "corners", lambda: [CORNER, CORNER | {"name": "ss"}])
    monkeypatch.setattr(gmid, "units", lambda: UNIT)
    out = tmp_path / "gmid.csv"
    with pytest.raises(SystemExit):
        gmid.main(["--out", str(out), "--build", str(tmp_path / "build")])
    assert not out.exists()


# the committed table

def read_table(path):
    lines = Path(path).read_text().splitlines()
    assert lines[0] == gmid.COMMENT
    rows = list(csv.DictReader(lines[1:]))
    assert tuple(rows[0]) == gmid.HEADER
    return rows


def test_committed_table_has_every_row():
    rows = read_table(ROOT / "doc" / "datasheets" / "gmid.csv")
    expected = [(corner["name"], device, f"{density:g}") for corner in gmid.corners()
                for device in gmid.DEVICES for density in gmid.DENSITIES_UA_UM[device]]
    assert [(row["corner"], row["device"], row["density_ua_um"]) for row in rows] == expected


# ngspice at tt

def test_tt_sweep(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    corner = {corner["name"]: corner for corner in gmid.corners()}["tt"]
    rows = gmid.corner_rows(corner, gmid.units(), gmid.simulate(corner, gmid.units(), tmp_path / "tt"))
    curves = {device: [(float(density), float(gm_id)) for _, name, density, gm_id, _ in rows if name == device]
              for device in gmid.DEVICES}
    assert 15 < dict(curves["nmos"])[0.1] < 35
    for device, points in curves.items():
        values = [gm_id for _, gm_id in points]
        assert all(later < earlier for earlier, later in zip(values, values[1:])), (device, points)

    committed = [row for row in read_table(ROOT / "doc" / "datasheets" / "gmid.csv") if row["corner"] == "tt"]
    assert [row[:3] for row in rows] == [(row["corner"], row["device"], row["density_ua_um"]) for row in committed]
    assert [float(row[3]) for row in rows] == pytest.approx([float(row["gm_id_per_v"]) for row in committed], rel=1e-2)
    assert [float(row[4]) for row in rows] == pytest.approx([float(row["vgs_v"]) for row in committed], abs=2e-3)
