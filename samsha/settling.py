import math

import numpy

from samsha import measure, schedule
from samsha.shaper import INCREMENTAL, PARTS, PHASES

STAGES = PHASES - 1

# fixed levels of the half's network
RAILS = ("vss", "vcm")


# the benches hold one half inside the shaper_network cell
HALF = "xn.xh"
PORTS = ("h1", "out", "vcm")


def probe(node):
    """The saved vector of a node of the half."""
    return f"v({node})" if node in PORTS else f"v({HALF}.{node})"


def history_node(stage):
    return "out" if stage == STAGES else f"h{stage}"


def switches():
    """(node, node, signal) of every switch of one half, with the parts switched at their bottom plate."""
    found = [(f"s{part}", "vss", f"pis{part}") for part in range(1, PARTS + 1)]
    for stage in range(1, STAGES + 1):
        node = history_node(stage)
        found += [(node, f"i{stage}{index}", f"pih{index}") for index in range(1, INCREMENTAL + 1)]
        found.append(("bus", node, f"ph{stage}"))
    found.append(("bus", "vcm", f"ph{STAGES + 1}"))
    return found


def nodes():
    return sorted({node for a, b, _ in switches() for node in (a, b)} - set(RAILS))


def components(high):
    """Groups of two or more nodes joined by the switches whose signals are in high."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    # a rail joins nothing, so every switch to a rail makes a group of its own
    for a, b, signal in switches():
        if signal in high:
            a, b = (f"{a}:{b}" if a in RAILS else a), (f"{b}:{a}" if b in RAILS else b)
            parent[root(a)] = root(b)
    groups = {}
    for node in list(parent):
        groups.setdefault(root(node), set()).add(node)
    return sorted((frozenset(group) for group in groups.values() if len(group) > 1), key=sorted)


def spread(voltages, group, instants, time):
    """Largest difference between two nodes of group at each instant; vss is 0 V."""
    values = []
    for node in sorted(group):
        node = node.split(":")[0]
        if node == "vss":
            values.append(numpy.zeros(len(instants)))
            continue
        if node not in voltages:
            raise measure.MeasureError(f"the record holds no voltage of node {node}")
        values.append(numpy.interp(instants, time, voltages[node]))
    stacked = numpy.vstack(values)
    return stacked.max(axis=0) - stacked.min(axis=0)


def joins(plan, instant_ns):
    """True where some signal rises at the instant, so that the window begins as a switch closes."""
    return any(plan.high(name, instant_ns + 1e-3) and not plan.high(name, instant_ns - 1e-3) for name in plan.signals)


def residuals(time, voltages, plan=None, first_period=2, lead_ns=0.5, guard_ns=0.05, floor_v=5e-3):
    """Worst residual of every window of the schedule over the record.

    A window runs from an edge until the group of joined nodes that it holds splits. Its residual is the
    spread of the group just before the split over the largest spread in the first lead_ns after the edge,
    read only where that spread reaches floor_v. Every edge inside a window, such as a part that rejoins
    the bus at its bottom plate, starts a window of its own with the same end. Returns rows of start and
    end in ns within the period, the group, the residual, its count of time constants and the spread that
    it was read against.
    """
    plan = plan or schedule.shaper()
    time = numpy.asarray(time, dtype=float)
    if time.size < 2 or not numpy.all(numpy.diff(time) > 0):
        raise measure.MeasureError("the record's time does not rise")
    period_ns = plan.period_ns
    periods = int(math.floor(time[-1] / (period_ns * 1e-9) + 1e-9))
    if periods <= first_period + 1:
        raise measure.MeasureError(f"the record holds {periods} periods, and the first {first_period} are skipped")

    # stretches laid end to end over the record
    stretches = []
    for index in range(first_period, periods):
        for start, end, high in plan.intervals():
            stretches.append((index * period_ns + start, index * period_ns + end, set(components(high))))

    worst = {}
    for position, (start, _, groups) in enumerate(stretches):
        for group in groups:
            last = position
            while last + 1 < len(stretches) and group in stretches[last + 1][2]:
                last += 1
            if last + 1 == len(stretches):
                continue
            close = stretches[last][1]
            lead = 1e-9 * (start + numpy.linspace(0, lead_ns, 11))
            peak = float(spread(voltages, group, lead, time).max())
            if peak < floor_v:
                continue
            final = float(spread(voltages, group, [1e-9 * (close - guard_ns)], time)[0])
            key = (round(start % period_ns, 6), round(close % period_ns, 6), group, joins(plan, start % period_ns))
            if key not in worst or final / peak > worst[key][0]:
                worst[key] = (final / peak, peak)

    rows = []
    for (start, end, group, closing), (ratio, peak) in sorted(worst.items(), key=lambda item: (item[0][0], sorted(item[0][2]))):
        constants = math.inf if ratio <= 0 else -math.log(ratio)
        rows.append({"start_ns": start, "end_ns": end, "nodes": sorted(group), "closing": closing, "residual": ratio,
                     "time_constants": constants, "spread_mv": 1e3 * peak})
    if not rows:
        raise measure.MeasureError(f"no window reached a spread of {1e3 * floor_v:g} mV")
    return rows


def slowest(rows):
    """The row with the fewest time constants; the earlier window wins a tie."""
    if not rows:
        raise measure.MeasureError("no window to judge")
    return min(rows, key=lambda row: (row["time_constants"], row["start_ns"]))
