import shutil
from pathlib import Path

import pytest
import schematic_bench

from samsha import measure

ROOT = Path(__file__).resolve().parents[1]
CELLS = {"tg_n4p8": "n4p8", "tg_n12p24": "n12p24"}
STEP_OUTPUTS = {"tg_n4p8": "v(out4)", "tg_n12p24": "v(out12)"}
TOLERANCE = 0.15


def ngspice(folder, deck):
    return schematic_bench.run(folder, deck, CELLS)


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tg_char")
    title, *body = (ROOT / "benches" / "tg_char.sp").read_text().splitlines()

    # the bench leaves models, temperature and cells to signoff, so they are added here
    header = [".lib cornerMOSlv.lib mos_tt", ".temp 27", *(f".include {cell}.spice" for cell in CELLS)]
    deck = folder / "tg_char.sp"
    deck.write_text("\n".join([title, *header, *body]) + "\n")
    return ngspice(folder, deck)


@pytest.fixture(scope="module")
def step_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tg_rc_step")
    deck = folder / "tg_rc_step.sp"
    shutil.copy(ROOT / "benches" / "tg_rc_step.sp", deck)
    log = ngspice(folder, deck)
    return log, folder / "tg_rc_step.txt"


@pytest.mark.parametrize("cell", CELLS)
def test_ron_matches_rc_step(cell, bench_log, step_run):
    prefix = CELLS[cell]
    ron = measure.figures(bench_log, [f"{prefix}_ron_mid_ohm"])[f"{prefix}_ron_mid_ohm"]

    log, table = step_run
    capacitance = measure.figures(log, [f"{prefix}_step_capacitance_f"])[f"{prefix}_step_capacitance_f"]
    columns = measure.waveform(table)
    tau = measure.fit_time_constant(columns["time"], columns["v(drive)"], columns[STEP_OUTPUTS[cell]])
    ron_step = tau / capacitance

    difference = measure.relative_difference(ron, ron_step)
    assert difference <= TOLERANCE, f"{cell}: {ron:.1f} ohm at mid-rail, {ron_step:.1f} ohm from the step"


def test_bench_prints_every_figure(bench_log):
    names = [f"{prefix}_{figure}" for prefix in CELLS.values()
             for figure in ("ron_low_ohm", "ron_mid_ohm", "ron_high_ohm", "qinj_fc")]
    values = measure.figures(bench_log, names)
    for name in names:
        if "ron" in name:
            assert values[name] > 0, name
