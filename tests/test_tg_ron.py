from pathlib import Path

import pytest
import schematic_bench

from samsha import measure

ROOT = Path(__file__).resolve().parents[1]
CELLS = {"tg_n4p8": "n4p8", "tg_n12p24": "n12p24", "tg_n36p72": "n36p72", "tg_n24p48": "n24p48",
         "tg_n20p40": "n20p40"}
STEP_OUTPUTS = {"tg_n4p8": "v(out4)", "tg_n12p24": "v(out12)", "tg_n36p72": "v(out36)", "tg_n24p48": "v(out24)",
                "tg_n20p40": "v(out20)"}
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


def with_every_size(deck):
    """The step deck with a switch, its 5 pF and its readings added for every size that it lacks."""
    for cell, prefix in CELLS.items():
        if f" {cell}\n" in deck:
            continue
        output = STEP_OUTPUTS[cell]
        node = output[2:-1]
        circuit = f".include {cell}.spice\nx{prefix} drive {node} en_on enb_on vdd 0 {cell}\nc{prefix} {node} 0 {{cstep}}\n"
        reading = f"let {prefix}_step_capacitance_f = @c{prefix}[capacitance]\nprint {prefix}_step_capacitance_f\n"
        for anchor in ("\n.control\n", "set wr_singlescale\n", "wrdata tg_rc_step.txt v(drive)"):
            assert deck.count(anchor) == 1, anchor
        deck = deck.replace("\n.control\n", f"{circuit}\n.control\n")
        deck = deck.replace("set wr_singlescale\n", f"{reading}set wr_singlescale\n")
        deck = deck.replace("wrdata tg_rc_step.txt v(drive)", f"wrdata tg_rc_step.txt v(drive) {output}")
    return deck


@pytest.fixture(scope="module")
def step_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tg_rc_step")
    deck = folder / "tg_rc_step.sp"
    deck.write_text(with_every_size((ROOT / "benches" / "tg_rc_step.sp").read_text()))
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


# listed misses of the 2 fC stretch row, with the sign-off extraction's figures
INJECTION_MISSES = {
    "tg_n12p24": "2.5 to 3.4 fC over the corners",
    "tg_n36p72": "6.1 to 8.2 fC over the corners",
    "tg_n24p48": "4.5 to 6.0 fC over the corners",
    "tg_n20p40": "3.9 to 5.2 fC over the corners",
}
INJECTION_LIMIT_FC = 2.0


def injection_case(cell):
    if cell not in INJECTION_MISSES:
        return cell
    reason = f"listed miss: {cell} injects {INJECTION_MISSES[cell]} against 2 fC"
    return pytest.param(cell, marks=pytest.mark.xfail(strict=True, reason=reason))


@pytest.mark.parametrize("cell", [injection_case(cell) for cell in CELLS])
def test_injection_within_the_stretch_limit(cell, bench_log):
    name = f"{CELLS[cell]}_qinj_fc"
    charge = measure.figures(bench_log, [name])[name]
    assert abs(charge) <= INJECTION_LIMIT_FC, f"{cell}: {charge:.2f} fC"
