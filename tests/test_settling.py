import numpy
import pytest

from bench_records import script, write
from samsha import measure, schedule, settling

SETTLE = script("shaper_settle")
STEP = 0.01e-9
PERIODS = 4


def record(tau_ns=0.4, kick_v=0.02, periods=PERIODS):
    """Every node of the half at 0.6 V, but each window's nodes start kick_v apart at the window's first edge and
    close with the time constant tau_ns, the exact settling that the measure reads."""
    plan = schedule.shaper()
    time = numpy.arange(0, periods * plan.period_ns * 1e-9, STEP)
    # the parts' bottom plates sit on vss while their switches are closed
    voltages = {node: numpy.full(time.size, 0.0 if node.startswith("s") else 0.6) for node in settling.nodes()}
    voltages["vcm"] = numpy.full(time.size, 0.6)
    within = (time * 1e9) % plan.period_ns
    for start, _, high in plan.intervals():
        for group in settling.components(high):
            members = sorted(node.split(":")[0] for node in group)
            moving = [node for node in members if node not in settling.RAILS][0]
            if "vss" in members:
                continue
            after = within - start
            active = (after >= 0) & (after < 0.8 * plan.period_ns)
            # one node of the group steps away at the edge and decays back
            decay = kick_v * numpy.exp(-numpy.clip(after, 0, None) / tau_ns)
            voltages[moving] = numpy.where(active & (after < 25), voltages[moving] + decay, voltages[moving])
    return time, voltages


def test_groups_of_the_first_sub_phase():
    plan = schedule.shaper()
    _, _, high = plan.intervals()[1]
    groups = [sorted(group) for group in settling.components(high)]
    assert ["bus", "h1"] in groups
    # every part on vss is a group of its own, not one group joined through the rail
    assert ["s1", "vss:s1"] in groups and ["s2", "vss:s2"] in groups


def test_windows_close_where_the_group_splits():
    time, voltages = record()
    rows = settling.residuals(time, voltages, first_period=1)
    last_pis = [row for row in rows if row["start_ns"] == 16.0 and row["nodes"] == ["bus", "h1", "i13"]]
    assert len(last_pis) == 1 and last_pis[0]["end_ns"] == 19.5 and last_pis[0]["closing"]


def test_time_constants_of_an_exponential_by_hand():
    # the last pis window runs from 16 ns to 19.45 ns, where it is read: 3.45 ns over 0.4 ns
    time, voltages = record(tau_ns=0.4)
    rows = settling.residuals(time, voltages, first_period=1)
    row, = [row for row in rows if row["start_ns"] == 16.0 and row["nodes"] == ["bus", "h1", "i13"]]
    assert row["time_constants"] == pytest.approx(3.45 / 0.4, rel=0.02)


@pytest.mark.parametrize("tau_ns, meets", [(3.45 / 6.8, False), (3.45 / 7.2, True)])
def test_seven_time_constants_either_side(tau_ns, meets):
    time, voltages = record(tau_ns=tau_ns)
    rows = settling.residuals(time, voltages, first_period=1)
    row, = [row for row in rows if row["start_ns"] == 16.0 and row["nodes"] == ["bus", "h1", "i13"]]
    assert (row["time_constants"] >= 7) is meets


def test_slowest_takes_the_fewest_in_both_orders():
    fast = {"time_constants": 9.0, "start_ns": 1.0}
    slow = {"time_constants": 6.0, "start_ns": 5.0}
    assert settling.slowest([fast, slow]) is slow
    assert settling.slowest([slow, fast]) is slow


def test_a_spread_under_the_floor_is_not_read():
    time, voltages = record(kick_v=1e-3)
    with pytest.raises(measure.MeasureError, match="no window"):
        settling.residuals(time, voltages, first_period=1)


def test_a_missing_node_fails():
    time, voltages = record()
    del voltages["i13"]
    with pytest.raises(measure.MeasureError, match="i13"):
        settling.residuals(time, voltages, first_period=1)


def test_a_short_record_fails():
    time, voltages = record(periods=2)
    with pytest.raises(measure.MeasureError, match="periods"):
        settling.residuals(time, voltages, first_period=2)


def test_a_time_that_does_not_rise_fails():
    time, voltages = record()
    time[10] = time[9]
    with pytest.raises(measure.MeasureError, match="rise"):
        settling.residuals(time, voltages, first_period=1)


def columns_of(time, voltages):
    columns = {"time": time}
    for node, trace in voltages.items():
        columns[settling.probe(node)] = trace
    return columns


def test_settle_script_prints_its_figures(tmp_path, capsys):
    time, voltages = record(tau_ns=0.45, periods=5)
    write(tmp_path / "shaper_settle.txt", columns_of(time, voltages))
    assert SETTLE.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pis_tc"]) == pytest.approx(3.45 / 0.45, rel=0.02)
    assert (tmp_path / "shaper_settle_windows.csv").exists()


def test_settle_script_without_a_node_fails(tmp_path, capsys):
    time, voltages = record(periods=5)
    columns = columns_of(time, voltages)
    del columns["v(xn.xh.bus)"]
    write(tmp_path / "shaper_settle.txt", columns)
    assert SETTLE.main([str(tmp_path)]) == 1
    assert "v(xn.xh.bus)" in capsys.readouterr().err


def test_settle_script_without_a_record_fails(tmp_path):
    assert SETTLE.main([str(tmp_path)]) == 1
