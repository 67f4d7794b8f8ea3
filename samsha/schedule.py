import itertools
import math
from dataclasses import dataclass


class ScheduleError(ValueError):
    pass


GAP_NS = 0.5
HIGH_SUBPHASES = 4
STAIRCASE_SUBPHASES = 5


@dataclass(frozen=True)
class Schedule:
    """Switch enables over one period.

    Each signal maps to its high intervals as (rise, fall) in ns. A rise lies in
    [0, period), and a fall after its rise by at most one period, so an interval
    that runs past the period's end wraps to its start. A signal that is high all
    period has the single interval (0, period).
    """

    period_ns: float
    phases: int
    signals: dict
    exclusive: tuple

    def high(self, name, time_ns):
        time_ns %= self.period_ns
        for rise, fall in self.signals[name]:
            if rise < time_ns < fall or rise < time_ns + self.period_ns < fall:
                return True
        return False

    def edges(self):
        """Every instant in [0, period) at which some signal rises or falls."""
        instants = set()
        for intervals in self.signals.values():
            for rise, fall in intervals:
                if fall - rise < self.period_ns:
                    instants.add(round(rise % self.period_ns, 9))
                    instants.add(round(fall % self.period_ns, 9))
        return sorted(instants)

    def intervals(self):
        """(start, end, high signals) for every stretch between two edges, covering one period."""
        cuts = self.edges()
        if not cuts or cuts[0] > 0:
            cuts = [0.0] + cuts
        cuts = cuts + [self.period_ns]
        stretches = []
        for start, end in zip(cuts, cuts[1:]):
            middle = (start + end) / 2
            high = frozenset(name for name in self.signals if self.high(name, middle))
            stretches.append((start, end, high))
        return stretches


def shaper(fs_mhz=10.0, phases=5, staircase=True, reset_parts=False, gap_ns=GAP_NS):
    """The schedule of an N-phase charge-sharing filter.

    phN connects the sampling capacitor to history capacitor N, and the last phase
    resets it. pih1 to pih3 engage the incremental capacitors in the last three of
    the four sub-phases of every main phase. pis1 to pis3 connect the parts of the
    sampling capacitor, and with the staircase they open inside phase 1 so that the
    engaged part steps Cs, Cs/2, Cs/3, Cs/2, Cs over its five sub-phases. With
    reset_parts, pisr1 to pisr3 tie each open part to the common mode.
    """
    period = 1e3 / fs_mhz
    main = period / phases
    sub_high = main / HIGH_SUBPHASES
    sub_staircase = main / STAIRCASE_SUBPHASES
    if gap_ns <= 0 or 2 * gap_ns >= sub_high:
        raise ScheduleError(f"a {gap_ns} ns gap does not fit a {sub_high:.4g} ns sub-phase")
    if reset_parts and not staircase:
        raise ScheduleError("parts can only be reset where the staircase opens them")
    if reset_parts and 2 * gap_ns >= sub_staircase:
        raise ScheduleError(f"a {gap_ns} ns gap does not fit a {sub_staircase:.4g} ns staircase sub-phase")

    signals = {}
    for phase in range(phases):
        start = phase * main
        signals[f"ph{phase + 1}"] = ((start + gap_ns, start + main - gap_ns),)
    for index in range(1, HIGH_SUBPHASES):
        signals[f"pih{index}"] = tuple(
            (phase * main + index * sub_high + gap_ns, phase * main + (index + 1) * sub_high - gap_ns)
            for phase in range(phases)
        )

    # part enables switch inside phase 1, away from its edges
    low_spans = {"pis1": (1, 4), "pis2": (2, 3), "pis3": (1, 4)}
    for name, (first, last) in low_spans.items():
        if not staircase:
            signals[name] = ((0.0, period),)
            continue
        low_start, low_end = first * sub_staircase, last * sub_staircase
        signals[name] = ((low_end, low_start + period),)
        if reset_parts:
            signals[name.replace("pis", "pisr")] = ((low_start + gap_ns, low_end - gap_ns),)

    exclusive = [tuple(f"ph{phase + 1}" for phase in range(phases)), ("pih1", "pih2", "pih3")]
    if reset_parts:
        exclusive += [(name, name.replace("pis", "pisr")) for name in low_spans]
    return Schedule(period_ns=period, phases=phases, signals=signals, exclusive=tuple(exclusive))


def incremental_signals(index, stage=None):
    """The name of the signal that engages incremental capacitor index, split by history capacitor where stage is given."""
    return f"pih{index}" if stage is None else f"pih{index}h{stage}"


def own_phase(plan, stages):
    """plan with each history capacitor re-engaging its incremental capacitors only in its own main phase.

    pihI is split into pihIhN for stages N = 1 to stages, each high only in main phase N.
    """
    if not 1 <= stages < plan.phases:
        raise ScheduleError(f"{stages} history capacitors do not fit {plan.phases} main phases")
    signals = {name: intervals for name, intervals in plan.signals.items() if not name.startswith("pih")}
    exclusive = [group for group in plan.exclusive if not group[0].startswith("pih")]
    for stage in range(1, stages + 1):
        for index in range(1, HIGH_SUBPHASES):
            signals[incremental_signals(index, stage)] = (plan.signals[incremental_signals(index)][stage - 1],)
        exclusive.append(tuple(incremental_signals(index, stage) for index in range(1, HIGH_SUBPHASES)))
    return Schedule(period_ns=plan.period_ns, phases=plan.phases, signals=signals, exclusive=tuple(exclusive))


def held_to_phase_end(plan, gap_ns=GAP_NS):
    """plan with each incremental capacitor, once engaged, held until its main phase ends."""
    main = plan.period_ns / plan.phases
    signals = dict(plan.signals)
    for index in range(1, HIGH_SUBPHASES):
        name = incremental_signals(index)
        signals[name] = tuple((rise, (rise // main + 1) * main - gap_ns) for rise, _ in plan.signals[name])
    exclusive = tuple(group for group in plan.exclusive if not group[0].startswith("pih"))
    return Schedule(period_ns=plan.period_ns, phases=plan.phases, signals=signals, exclusive=exclusive)


def first_order(fs_mhz=10.0, gap_ns=GAP_NS):
    """Two phases: ph1 shares the sampling capacitor with the history capacitor, ph2 resets it."""
    period = 1e3 / fs_mhz
    half = period / 2
    signals = {"ph1": ((gap_ns, half - gap_ns),), "ph2": ((half + gap_ns, period - gap_ns),)}
    return Schedule(period_ns=period, phases=2, signals=signals, exclusive=(("ph1", "ph2"),))


def check(schedule, gap_ns=GAP_NS):
    """Raise unless every pair of exclusive signals keeps at least gap_ns between its edges."""
    period = schedule.period_ns
    for name, intervals in schedule.signals.items():
        for rise, fall in intervals:
            if not (0 <= rise < period and rise < fall <= rise + period):
                raise ScheduleError(f"{name}: interval {rise} to {fall} ns does not lie in one period")
    for group in schedule.exclusive:
        for first, second in itertools.combinations(group, 2):
            pairs = itertools.product(schedule.signals[first], schedule.signals[second])
            for (first_rise, first_fall), (second_rise, second_fall) in pairs:
                # distance between the two intervals on a circle of one period
                for shift in (-period, 0.0, period):
                    space = max(second_rise + shift - first_fall, first_rise - second_fall - shift)
                    if space < gap_ns - 1e-9:
                        raise ScheduleError(f"{first} and {second} are {space:.3f} ns apart, under the {gap_ns} ns gap")


# ngspice sources

def _ns(value):
    # nine decimals keep a repeat of a third of 100 ns in step over any run length
    return f"{value:.9f}".rstrip("0").rstrip(".") + "n"


def source(schedule, name, low, high, edge_ns=0.05, invert=False):
    """An ngspice PULSE or PWL source for one signal, with each edge centred on its instant.

    low and high are written as given, so they can name parameters such as {vdd}.
    invert gives the complementary gate signal.
    """
    if invert:
        low, high = high, low
    intervals = sorted(schedule.signals[name])
    period = schedule.period_ns
    if len(intervals) == 1 and intervals[0][1] - intervals[0][0] >= period:
        return f"dc {high}"

    # one interval in each of `count` equal slices of the period
    count = len(intervals)
    slice_ns = period / count
    rise, fall = intervals[0]
    if all(math.isclose(other[0], rise + index * slice_ns, abs_tol=1e-6)
           and math.isclose(other[1], fall + index * slice_ns, abs_tol=1e-6)
           for index, other in enumerate(intervals)):
        width = fall - rise
        if fall <= slice_ns and rise - edge_ns / 2 >= 0:
            return (f"pulse({low} {high} {_ns(rise - edge_ns / 2)} {_ns(edge_ns)} {_ns(edge_ns)} "
                    f"{_ns(width - edge_ns)} {_ns(slice_ns)})")
        # a high interval that wraps is the low interval of an inverted pulse
        low_width = slice_ns - width
        if fall - slice_ns - edge_ns / 2 >= 0:
            return (f"pulse({high} {low} {_ns(fall - slice_ns - edge_ns / 2)} {_ns(edge_ns)} {_ns(edge_ns)} "
                    f"{_ns(low_width - edge_ns)} {_ns(slice_ns)})")

    points = []
    level = high if schedule.high(name, 0.0) else low
    points.append(("0n", level))
    for edge in schedule.edges():
        before = schedule.high(name, edge - 1e-3)
        after = schedule.high(name, edge + 1e-3)
        if before != after:
            start, end = (low, high) if after else (high, low)
            # an edge at either end of the period is moved inside it, so the times keep rising
            begin = min(max(edge - edge_ns / 2, 0.0), period - edge_ns)
            if begin > 0:
                points.append((_ns(begin), start))
            points.append((_ns(begin + edge_ns), end))
    points.append((_ns(period), level))
    return "pwl(" + " ".join(f"{time} {value}" for time, value in points) + " r=0)"
