import math
import re

import pytest
import schematic_bench

from samsha import measure, mismatch, sizing

SIZING = sizing.load()["mirror"]
CELLS = {"mirror_n1x1": "n1x1", "mirror_p1x4": "p1x4"}
CURRENTS = {"low": 2.5e-6, "high": 10e-6}

# 99.9 % range of a sigma estimated from 30 samples, as in the stretch rows
SAMPLES = 30
SIGMA_BAND = (0.59, 1.45)

# the saturation voltage is a smooth estimate, so the output must stand well clear of it
LEAST_MARGIN_V = 0.1

# with the output at the input's own voltage the devices share every bias, so only junction and
# gate leakage of some 1e-5 is left, while a wrong ratio or a lost finger reads 12 % or more
MATCHED_TOLERANCE_PCT = 0.01

# the log of the current ratio against the output conductance over current taken as a
# trapezoid between the matched output and vdd/2, whose curvature error is about 2 %
PREDICTION_TOLERANCE = 0.1

SIDES = {"nmos": ("", ""), "pmos": ("vdd - ", "")}


def ratio(cell):
    return SIZING[cell]["ratio"]


def device(cell, current, name, parameter):
    kind = SIZING[cell]["model"]
    return f"@n.x{CELLS[cell]}_{current}.x{name}.nsg13_lv_{kind}[{parameter}]"


def probes():
    """Control lines that print each input's voltage, each output's margin over saturation and its gm/Id."""
    lines = ["op"]
    for cell, prefix in CELLS.items():
        for current in CURRENTS:
            name = f"{prefix}_{current}"
            lines += [f"let {name}_in_v = v({name}_in)",
                      f"let {name}_margin_v = abs({device(cell, current, 'mo', 'vds')}) - abs({device(cell, current, 'mo', 'vdss')})",
                      f"let {name}_gm_over_id = {device(cell, current, 'mo', 'gm')} / {device(cell, current, 'mo', 'ids')}",
                      f"print {name}_in_v {name}_margin_v {name}_gm_over_id"]
    return lines


def matched(deck):
    """The bench with every output held at its own input's voltage in place of vdd/2."""
    deck, count = re.subn(r"(?m)^v(\w+) (\w+)_out 0 dc \{vdd/2\} ac 1$",
                          lambda match: f"v{match[1]} {match[2]}_out {match[2]}_copy dc 0 ac 1\n"
                                        f"e{match[1]}_copy {match[2]}_copy 0 {match[2]}_in 0 1", deck)
    assert count == len(CELLS) * len(CURRENTS)
    return deck


@pytest.fixture(scope="module")
def corner_logs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror_char")
    return {name: schematic_bench.bench(folder / name, "mirror_char", CELLS, corner, control=probes())
            for name, corner in schematic_bench.corners().items()}


@pytest.fixture(scope="module")
def matched_log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror_matched")
    return schematic_bench.bench(folder / "tt", "mirror_char", CELLS, schematic_bench.corners()["tt"], edit=matched)


def readings(log):
    names = [f"{prefix}_{kind}_{current}_{unit}" for prefix in CELLS.values() for current in CURRENTS
             for kind, unit in (("ratio", "pct"), ("rout", "kohm"))]
    values = measure.figures(log, names)
    return {re.sub(r"_(ratio|rout)_(\w+)_(pct|kohm)$", r"_\2_\1", name): value for name, value in values.items()}


def operating(log):
    names = [f"{prefix}_{current}_{figure}" for prefix in CELLS.values() for current in CURRENTS
             for figure in ("in_v", "margin_v", "gm_over_id")]
    return measure.figures(log, names)


def output_voltage(cell, vdd, level):
    """Drain-source voltage of a device whose drain is at level, as a magnitude."""
    return level if SIZING[cell]["model"] == "nmos" else vdd - level


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_outputs_stay_saturated(corner, corner_logs):
    values = operating(corner_logs[corner])
    margins = {name: value for name, value in values.items() if name.endswith("_margin_v")}
    assert len(margins) == 4
    assert min(margins.values()) > LEAST_MARGIN_V, margins


def test_matched_output_reads_the_drawn_ratio(matched_log):
    values = readings(matched_log)
    errors = {name: value for name, value in values.items() if name.endswith("_ratio")}
    assert len(errors) == 4
    assert max(map(abs, errors.values())) < MATCHED_TOLERANCE_PCT, errors


def predicted_log_ratio(cell, current, bench, matched_values, typical):
    """ln of the output current at vdd/2 over that at the matched output, from both output resistances."""
    prefix, vdd = CELLS[cell], typical["vdd"]
    name = f"{prefix}_{current}"
    output = ratio(cell) * CURRENTS[current]
    step = output_voltage(cell, vdd, vdd / 2) - output_voltage(cell, vdd, bench["operating"][f"{name}_in_v"])
    far = 1 / (bench["readings"][f"{name}_rout"] * 1e3 * output * (1 + bench["readings"][f"{name}_ratio"] / 100))
    near = 1 / (matched_values[f"{name}_rout"] * 1e3 * output * (1 + matched_values[f"{name}_ratio"] / 100))
    return step * (far + near) / 2


def misses(measured, predicted):
    return [name for name in measured if abs(measured[name] / predicted[name] - 1) > PREDICTION_TOLERANCE]


def test_error_at_vdd_half_follows_the_output_resistance(corner_logs, matched_log):
    typical = schematic_bench.corners()["tt"]
    bench = {"readings": readings(corner_logs["tt"]), "operating": operating(corner_logs["tt"])}
    matched_values = readings(matched_log)
    measured, predicted = {}, {}
    for cell, prefix in CELLS.items():
        for current in CURRENTS:
            name = f"{prefix}_{current}"

            # every output stands above its input here, so each reads high
            assert bench["readings"][f"{name}_ratio"] > matched_values[f"{name}_ratio"], name
            measured[name] = math.log((1 + bench["readings"][f"{name}_ratio"] / 100) / (1 + matched_values[f"{name}_ratio"] / 100))
            predicted[name] = predicted_log_ratio(cell, current, bench, matched_values, typical)
    assert not misses(measured, predicted), {name: (measured[name], predicted[name]) for name in measured}


def test_one_prediction_just_past_the_tolerance_is_reported():
    predicted = {"first": 0.2, "second": 0.01}
    assert not misses({"first": 0.2 * (1 + 0.9 * PREDICTION_TOLERANCE), "second": 0.01 * (1 - 0.9 * PREDICTION_TOLERANCE)}, predicted)
    assert misses({"first": 0.2 * (1 + 1.1 * PREDICTION_TOLERANCE), "second": 0.01}, predicted) == ["first"]
    assert misses({"first": 0.2, "second": 0.01 * (1 - 1.1 * PREDICTION_TOLERANCE)}, predicted) == ["second"]
    assert misses({"first": -0.2, "second": 0.005}, predicted) == ["first", "second"]


# mismatch

def hand_sigma_pct(cell, log):
    """Sigma of the ratio error at 2.5 uA in %, from the kit's mismatch model and gm/Id of the output."""
    params = SIZING[cell]
    width, length = params["width"] * 1e-6, params["length"] * 1e-6
    gm_over_id = operating(log)[f"{CELLS[cell]}_low_gm_over_id"]
    relative = mismatch.ratio_sigma(params["model"], (width, length), (ratio(cell) * width, length), gm_over_id)
    return 100 * relative * (1 + readings(log)[f"{CELLS[cell]}_low_ratio"] / 100)


def test_ratio_sigma_over_fixed_seeds_matches_the_hand_sigma(tmp_path, corner_logs):
    figures = [f"{prefix}_ratio_low_pct" for prefix in CELLS.values()]
    sigmas = schematic_bench.sample_sigmas(tmp_path, "mirror_char", CELLS, schematic_bench.corners()["tt"], figures, SAMPLES)
    for cell, sigma in zip(CELLS, sigmas.values()):
        hand = hand_sigma_pct(cell, corner_logs["tt"])
        assert SIGMA_BAND[0] < sigma / hand < SIGMA_BAND[1], f"{cell}: {sigma:.3f} % against {hand:.3f} % calculated"


# sign-off rows

def rows():
    return schematic_bench.rows("mirror_char")


def test_rows_name_only_printed_figures(corner_logs):
    schematic_bench.assert_rows_printed("mirror_char", corner_logs["tt"], 10)


def test_output_resistance_rows_hold_four_volts_over_the_output_current():
    checked = 0
    for row in rows()["spec"]:
        match = re.fullmatch(r"mirror_char\.(\w+?)_rout_(low|high)_kohm", row["figure"])
        if match:
            cell = next(cell for cell, prefix in CELLS.items() if prefix == match[1])
            assert row["min"] == pytest.approx(4 / (ratio(cell) * CURRENTS[match[2]]) / 1e3)
            checked += 1
    assert checked == 4


def test_sigma_rows_bracket_the_hand_sigma(corner_logs):
    sigma_rows = [row for row in rows()["spec"] if row.get("statistic") == "sigma"]
    assert len(sigma_rows) == 2
    for row in sigma_rows:
        assert row["samples"] == SAMPLES and row["stretch"]
        hand = hand_sigma_pct(row["cell"], corner_logs["tt"])
        assert row["min"] == pytest.approx(SIGMA_BAND[0] * hand, abs=1e-3)
        assert row["max"] == pytest.approx(SIGMA_BAND[1] * hand, abs=1e-3)
