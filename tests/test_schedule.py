import re

import pytest

from samsha.schedule import (Schedule, ScheduleError, check, first_order, held_to_phase_end, own_phase, shaper,
                             source)

PERIOD = 100.0
PARTS = {"pis1": 1 / 3, "pis2": 1 / 6, "pis3": 1 / 6}
DRAWN = {
    "five phases": lambda: shaper(),
    "five phases, parts reset": lambda: shaper(reset_parts=True),
    "three phases": lambda: shaper(phases=3),
    "three phases, no staircase": lambda: shaper(phases=3, staircase=False),
    "first order": lambda: first_order(),
    "three phases, own main phase": lambda: own_phase(shaper(phases=3, staircase=False), 2),
    "three phases, held": lambda: held_to_phase_end(shaper(phases=3, staircase=False)),
}
PULSE = re.compile(r"pulse\((\S+) (\S+) (\S+)n (\S+)n (\S+)n (\S+)n (\S+)n\)")


def expected_intervals(phases):
    main = PERIOD / phases
    sub = main / 4
    stair = main / 5
    expected = {f"ph{phase}": [(main * (phase - 1) + 0.5, main * phase - 0.5)] for phase in range(1, phases + 1)}
    for index in (1, 2, 3):
        expected[f"pih{index}"] = [
            (main * phase + sub * index + 0.5, main * phase + sub * (index + 1) - 0.5) for phase in range(phases)
        ]

    # pis intervals are high spans, so each one wraps from the end of its low span
    expected["pis1"] = expected["pis3"] = [(4 * stair, stair)]
    expected["pis2"] = [(3 * stair, 2 * stair)]
    return expected


def folded(intervals):
    return [value for rise, fall in sorted((rise % PERIOD, fall % PERIOD) for rise, fall in intervals)
            for value in (rise, fall)]


def engaged(plan, time_ns):
    return 1 / 3 + sum(share for name, share in PARTS.items() if plan.high(name, time_ns))


def pair(first, second, order=("a", "b")):
    return Schedule(period_ns=PERIOD, phases=2, signals={"a": first, "b": second}, exclusive=(order,))


def passes(plan):
    try:
        check(plan)
    except ScheduleError:
        return False
    return True


# edges of the drawn schedule

def test_five_phase_edges_literal():
    plan = shaper()
    assert plan.period_ns == PERIOD
    for phase in range(1, 6):
        assert folded(plan.signals[f"ph{phase}"]) == pytest.approx([20 * (phase - 1) + 0.5, 20 * phase - 0.5])
    pih = {1: (5.5, 9.5), 2: (10.5, 14.5), 3: (15.5, 19.5)}
    for index, (rise, fall) in pih.items():
        want = [value for phase in range(5) for value in (20 * phase + rise, 20 * phase + fall)]
        assert folded(plan.signals[f"pih{index}"]) == pytest.approx(want)
    assert folded(plan.signals["pis1"]) == pytest.approx([16.0, 4.0])
    assert folded(plan.signals["pis2"]) == pytest.approx([12.0, 8.0])
    assert folded(plan.signals["pis3"]) == pytest.approx([16.0, 4.0])


@pytest.mark.parametrize("phases", [5, 3])
def test_every_edge_at_its_instant(phases):
    plan = shaper(phases=phases)
    expected = expected_intervals(phases)
    assert sorted(plan.signals) == sorted(expected)
    for name, intervals in expected.items():
        want = [value for interval in sorted(intervals) for value in interval]
        assert folded(plan.signals[name]) == pytest.approx(want, abs=1e-9), name

        # the level just either side of every edge, across the wrap too
        for rise, fall in intervals:
            assert plan.high(name, rise + 0.01) and plan.high(name, fall - 0.01), name
            assert not plan.high(name, rise - 0.01) and not plan.high(name, fall + 0.01), name


@pytest.mark.parametrize("phases", [5, 3])
def test_staircase_over_phase_one(phases):
    plan = shaper(phases=phases)
    stair = PERIOD / phases / 5
    for index, level in enumerate([1, 1 / 2, 1 / 3, 1 / 2, 1]):
        for offset in (0.01, 0.5, 0.99):
            assert engaged(plan, (index + offset) * stair) == pytest.approx(level)
    main = PERIOD / phases
    for step in range(int((PERIOD - main) / 0.25)):
        assert engaged(plan, main + 0.13 + 0.25 * step) == pytest.approx(1)


def test_no_staircase_keeps_every_part_engaged():
    plan = shaper(phases=3, staircase=False)
    assert all(engaged(plan, 0.13 + 0.25 * step) == pytest.approx(1) for step in range(400))


def test_reset_parts_sit_inside_the_low_spans():
    plan = shaper(reset_parts=True)
    assert folded(plan.signals["pisr1"]) == pytest.approx([4.5, 15.5])
    assert folded(plan.signals["pisr2"]) == pytest.approx([8.5, 11.5])
    assert folded(plan.signals["pisr3"]) == pytest.approx([4.5, 15.5])
    assert set(plan.exclusive) >= {("pis1", "pisr1"), ("pis2", "pisr2"), ("pis3", "pisr3")}


# shaper arguments

@pytest.mark.parametrize("phases, gap_ns", [(5, 2.5), (5, 3.0), (5, 0.0), (5, -0.5), (3, 4.2)])
def test_gap_that_does_not_fit_raises(phases, gap_ns):
    with pytest.raises(ScheduleError):
        shaper(phases=phases, gap_ns=gap_ns)


@pytest.mark.parametrize("phases, gap_ns", [(5, 2.4), (3, 4.1)])
def test_widest_gap_that_fits_passes_check(phases, gap_ns):
    check(shaper(phases=phases, gap_ns=gap_ns), gap_ns=gap_ns)


def test_gap_that_does_not_fit_a_staircase_subphase_raises():
    with pytest.raises(ScheduleError):
        shaper(reset_parts=True, gap_ns=2.2)


def test_reset_parts_need_the_staircase():
    with pytest.raises(ScheduleError):
        shaper(staircase=False, reset_parts=True)


# readings of equation (7)

def test_own_phase_engages_each_history_capacitor_in_its_phase():
    plan = own_phase(shaper(phases=3, staircase=False), 2)
    assert not {"pih1", "pih2", "pih3"} & set(plan.signals)
    main = PERIOD / 3
    for stage in (1, 2):
        for index in (1, 2, 3):
            (rise, fall), = plan.signals[f"pih{index}h{stage}"]
            assert rise == pytest.approx(main * (stage - 1) + main / 4 * index + 0.5)
            assert fall == pytest.approx(main * (stage - 1) + main / 4 * (index + 1) - 0.5)
            assert plan.high(f"ph{stage}", rise + 0.1) and plan.high(f"ph{stage}", fall - 0.1)


@pytest.mark.parametrize("stages", [0, 3])
def test_own_phase_refuses_stages_that_do_not_fit(stages):
    with pytest.raises(ScheduleError):
        own_phase(shaper(phases=3, staircase=False), stages)


def test_held_incremental_capacitors_stay_to_the_phase_end():
    plain = shaper(phases=3, staircase=False)
    plan = held_to_phase_end(plain)
    main = PERIOD / 3
    for index in (1, 2, 3):
        pairs = zip(plan.signals[f"pih{index}"], plain.signals[f"pih{index}"])
        for phase, ((rise, fall), (plain_rise, _)) in enumerate(pairs, start=1):
            assert rise == plain_rise
            assert fall == pytest.approx(phase * main - 0.5)
    last = main - main / 8
    assert all(plan.high(f"pih{index}", last) for index in (1, 2, 3))
    assert not any(plan.high(f"pih{index}", main / 8) for index in (1, 2, 3))


# check

@pytest.mark.parametrize("name", sorted(DRAWN))
def test_drawn_schedules_pass(name):
    check(DRAWN[name]())


def test_check_uses_the_given_gap():
    check(shaper(), gap_ns=1.0)
    with pytest.raises(ScheduleError):
        check(shaper(), gap_ns=1.01)
    with pytest.raises(ScheduleError):
        check(shaper(reset_parts=True), gap_ns=0.51)


@pytest.mark.parametrize("first, second, verdict", [
    (((10.0, 20.0),), ((20.49, 30.0),), False),
    (((10.0, 20.0),), ((20.5, 30.0),), True),
    (((10.0, 20.1),), ((20.6, 30.0),), True),
    (((10.0, 20.0),), ((19.0, 30.0),), False),
    (((10.0, 20.0),), ((12.0, 18.0),), False),
    (((10.0, 20.0),), ((30.0, 110.0),), False),
    (((10.0, 20.0),), ((30.0, 109.5),), True),
    (((90.0, 99.8),), ((0.29, 10.0),), False),
    (((90.0, 99.8),), ((0.3, 10.0),), True),
    (((95.0, 100.3),), ((0.79, 10.0),), False),
    (((95.0, 100.3),), ((0.8, 10.0),), True),
    (((95.0, 100.3),), ((50.0, 94.51),), False),
    (((95.0, 100.3),), ((50.0, 94.5),), True),
    (((5.0, 9.5), (55.0, 59.5)), ((10.0, 50.0), (60.0, 104.5)), True),
    (((5.0, 9.5), (55.0, 59.5)), ((10.0, 50.0), (60.0, 104.51)), False),
])
def test_check_exclusive_pair(first, second, verdict):
    verdicts = {
        passes(pair(first, second)),
        passes(pair(first, second, order=("b", "a"))),
        passes(pair(second, first)),
        passes(pair(second, first, order=("b", "a"))),
    }
    assert verdicts == {verdict}


@pytest.mark.parametrize("interval", [(-1.0, 5.0), (100.0, 110.0), (5.0, 106.0), (10.0, 10.0), (20.0, 10.0)])
def test_interval_outside_one_period_fails(interval):
    plan = Schedule(period_ns=PERIOD, phases=1, signals={"a": (interval,)}, exclusive=())
    with pytest.raises(ScheduleError):
        check(plan)


@pytest.mark.parametrize("interval", [(0.0, 100.0), (5.0, 105.0), (99.0, 100.0)])
def test_interval_of_up_to_one_period_passes(interval):
    check(Schedule(period_ns=PERIOD, phases=1, signals={"a": (interval,)}, exclusive=()))


# intervals

@pytest.mark.parametrize("name", sorted(DRAWN))
def test_intervals_cover_one_period(name):
    plan = DRAWN[name]()
    stretches = plan.intervals()
    assert stretches[0][0] == 0.0
    assert stretches[-1][1] == plan.period_ns
    for (_, end, _), (start, _, _) in zip(stretches, stretches[1:]):
        assert end == start
    for start, end, high in stretches:
        assert end > start
        for signal in plan.signals:
            inside = {plan.high(signal, start + 1e-3), plan.high(signal, end - 1e-3)}
            assert inside == {signal in high}, (signal, start, end)


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_no_exclusive_pair_high_together(name):
    plan = DRAWN[name]()
    for start, end, high in plan.intervals():
        for group in plan.exclusive:
            assert len(high & set(group)) <= 1, (start, end, sorted(high))


# ngspice sources

def pulse_edges(text, period):
    match = PULSE.fullmatch(text)
    assert match, text
    first, second = match.group(1), match.group(2)
    delay, rise, fall, width, repeat = (float(value) for value in match.groups()[2:])
    starts = [delay + rise / 2 + index * repeat for index in range(round(period / repeat))]
    ends = [delay + rise + width + fall / 2 + index * repeat for index in range(round(period / repeat))]
    return first, second, (rise, fall), sorted(starts), sorted(ends)


@pytest.mark.parametrize("name", ["five phases", "five phases, parts reset", "three phases", "first order"])
def test_pulse_reproduces_the_schedule(name):
    plan = DRAWN[name]()
    for signal, intervals in plan.signals.items():
        text = source(plan, signal, "0", "{vdd}")
        first, second, ramps, starts, ends = pulse_edges(text, plan.period_ns)
        assert ramps == (0.05, 0.05)
        rises = sorted(rise % PERIOD for rise, _ in intervals)
        falls = sorted(fall % PERIOD for _, fall in intervals)
        if (first, second) == ("0", "{vdd}"):
            assert (starts, ends) == (pytest.approx(rises, abs=1e-3), pytest.approx(falls, abs=1e-3)), signal
        else:
            assert (first, second) == ("{vdd}", "0"), signal
            assert (starts, ends) == (pytest.approx(falls, abs=1e-3), pytest.approx(rises, abs=1e-3)), signal


def test_pulse_repeat_stays_in_step_with_the_period():
    plan = shaper(phases=3)
    for signal in plan.signals:
        match = PULSE.fullmatch(source(plan, signal, "0", "1.2"))
        if match:
            repeat = float(match.group(7))
            assert repeat * round(PERIOD / repeat) == pytest.approx(PERIOD, abs=1e-6), signal

def test_pulse_edge_time_is_kept_centred():
    plan = shaper()
    _, _, ramps, starts, ends = pulse_edges(source(plan, "ph2", "0", "1.2", edge_ns=0.2), PERIOD)
    assert ramps == (0.2, 0.2)
    assert (starts, ends) == ([pytest.approx(20.5)], [pytest.approx(39.5)])


def test_wrapped_interval_is_an_inverted_pulse():
    plan = shaper()
    first, second, _, starts, ends = pulse_edges(source(plan, "pis2", "0", "1.2"), PERIOD)
    assert (first, second) == ("1.2", "0")
    assert (starts, ends) == ([pytest.approx(8.0)], [pytest.approx(12.0)])


def test_always_high_is_dc():
    plan = shaper(staircase=False)
    assert source(plan, "pis1", "0", "{vdd}") == "dc {vdd}"
    assert source(plan, "pis1", "0", "{vdd}", invert=True) == "dc 0"


@pytest.mark.parametrize("signal", ["ph1", "pih2", "pis1", "pis2"])
def test_invert_swaps_the_levels(signal):
    plan = shaper()
    plain = pulse_edges(source(plan, signal, "0", "{vdd}"), PERIOD)
    inverted = pulse_edges(source(plan, signal, "0", "{vdd}", invert=True), PERIOD)
    assert (inverted[0], inverted[1]) == (plain[1], plain[0])
    assert inverted[2:] == plain[2:]


def pwl_points(text):
    assert text.startswith("pwl(") and text.endswith(" r=0)"), text
    words = text[len("pwl("):-len(" r=0)")].split()
    return [(float(time.rstrip("n")), level) for time, level in zip(words[::2], words[1::2])]


def pwl_edges(points):
    rises, falls = [], []
    for (time, level), (next_time, next_level) in zip(points, points[1:]):
        if level != next_level:
            (rises if next_level == "1.2" else falls).append((time + next_time) / 2)
    return rises, falls


@pytest.mark.parametrize("intervals", [((10.0, 20.0), (50.0, 80.0)), ((20.0, 30.0), (70.0, 110.0))])
def test_uneven_signal_is_a_pwl_that_reproduces_it(intervals):
    plan = Schedule(period_ns=PERIOD, phases=1, signals={"a": intervals}, exclusive=())
    points = pwl_points(source(plan, "a", "0", "1.2"))
    times = [time for time, _ in points]
    assert times == sorted(times) and times[0] == 0.0 and times[-1] == PERIOD
    assert points[0][1] == points[-1][1]
    rises, falls = pwl_edges(points)
    assert rises == pytest.approx(sorted(rise % PERIOD for rise, _ in intervals))
    assert falls == pytest.approx(sorted(fall % PERIOD for _, fall in intervals))


def test_rise_at_period_start_keeps_pwl_times_in_order():
    plan = Schedule(period_ns=PERIOD, phases=1, signals={"a": ((0.0, 10.0),)}, exclusive=())
    times = [time for time, _ in pwl_points(source(plan, "a", "0", "1.2"))]
    assert times == sorted(times) and 0.0 <= times[0] and times[-1] <= PERIOD
