import functools
import math
from dataclasses import dataclass

import numpy
from scipy import linalg

BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


# z-domain transfer functions of the reference paper, section II-C

def _z(frequency_hz, fs_hz, fraction=1.0):
    """z to the power -fraction on the unit circle."""
    return numpy.exp(-2j * math.pi * numpy.asarray(frequency_hz, dtype=float) / fs_hz * fraction)


def alphas(ch, cs, cih):
    """alpha, beta, the alpha_o and the alpha_i of equation (5) from capacitances."""
    alpha = ch / (ch + cs)
    beta = 1 / (ch + cs)
    alpha_o = tuple(c / (c + ch + cs) for c in cih)
    return alpha, beta, alpha_o, tuple(1 - a for a in alpha_o)


def equation3(frequency_hz, fs_hz, phases, alpha_o):
    """Vn3/Vn of one re-engaged history capacitor."""
    step = _z(frequency_hz, fs_hz, 1 / phases)
    numerator = numpy.prod([1 - a for a in alpha_o]) * step
    denominator = numpy.prod([1 - a * step for a in alpha_o], axis=0)
    return numerator / denominator


def equation7(frequency_hz, fs_hz, alpha, alpha_o, cs, phases=3):
    """V2/Qin of the second-order filter with local low-pass filtering, in V/C."""
    beta = (1 - alpha) / cs
    period = _z(frequency_hz, fs_hz)
    step = _z(frequency_hz, fs_hz, 1 / phases)
    numerator = (1 - alpha) * numpy.prod([1 - a for a in alpha_o]) * beta * step
    denominator = (1 - alpha * period) ** 2 * numpy.prod([1 - a * step for a in alpha_o], axis=0)
    return numerator / denominator


def equation10(frequency_hz, fs_hz, alpha, alpha_o, cs, phases=5):
    """Equation (10) as printed, fourth-order with both techniques.

    Its factor beta/Cs is in 1/F^2, so only the shape of the response is used.
    """
    beta = (1 - alpha) / cs
    period = _z(frequency_hz, fs_hz)
    step = _z(frequency_hz, fs_hz, 1 / phases)
    inner = ((1 - alpha) * numpy.prod([1 - a for a in alpha_o]) * step
             / ((1 - alpha * period) * numpy.prod([1 - a * step for a in alpha_o], axis=0)))
    return beta / cs * inner**4


def equation11(frequency_hz, fs_hz, alpha, cs, phases=3):
    """Vout/Qin of the conventional second-order filter, in V/C."""
    return 1 / cs * _z(frequency_hz, fs_hz, 1 / phases) * ((1 - alpha) / (1 - alpha * _z(frequency_hz, fs_hz))) ** 2


def first_order(frequency_hz, fs_hz, alpha, cs):
    """History capacitor voltage over input charge of the first-order filter, in V/C."""
    return (1 - alpha) / cs / (1 - alpha * _z(frequency_hz, fs_hz))


def first_order_estimate(cs, ch, fs_hz):
    """The usual estimate of the first-order -3 dB frequency, fc = Cs fs / (2 pi CH)."""
    return cs * fs_hz / (2 * math.pi * ch)


def first_order_corner(alpha, fs_hz):
    """The exact -3 dB frequency of (1 - alpha) / (1 - alpha z^-1), or None where it has none below fs/2."""
    if not 0 <= alpha < 1:
        raise ModelError(f"alpha = {alpha} is outside 0 to 1")
    if alpha == 0:
        return None
    cosine = (1 + alpha**2 - 2 * (1 - alpha) ** 2) / (2 * alpha)
    # rounding can put a corner at exactly fs/2 a few ulp under -1
    if cosine < -1 - 1e-12:
        return None
    return math.acos(max(min(cosine, 1.0), -1.0)) / (2 * math.pi) * fs_hz


# exact charge model of a switched-capacitor network

@dataclass(frozen=True)
class Network:
    """Capacitors from a node to the common mode, and switches between nodes.

    capacitors maps a name to (node, farads). A switch is (node, node, signal),
    and the node named by rail is the common mode, which holds no charge.
    """

    capacitors: dict
    switches: tuple
    rail: str = "cm"


class ChargeModel:
    """Exact charge conservation of a network under a schedule, with ideal switches.

    Each stretch between two edges shares charge among the capacitors that its
    closed switches join, and a group that reaches the rail is emptied. The state
    is the charge on every capacitor, taken once per period at read_ns.
    """

    def __init__(self, network, schedule, read_ns):
        self.network = network
        self.schedule = schedule
        self.names = list(network.capacitors)
        self.values = numpy.array([network.capacitors[name][1] for name in self.names], dtype=float)
        if not self.names or numpy.any(self.values <= 0):
            raise ModelError("every capacitor must be positive, and there must be one")
        self.period_s = schedule.period_ns * 1e-9
        self.read_ns = read_ns % schedule.period_ns
        for _, _, signal in network.switches:
            if signal is not None and signal not in schedule.signals:
                raise ModelError(f"switch signal {signal} is not in the schedule")
        self.stretches = self._stretches()

    def _stretches(self):
        period = self.schedule.period_ns
        edges = self.schedule.edges()
        if any(math.isclose(self.read_ns, edge, abs_tol=1e-6) for edge in edges + [period]):
            raise ModelError(f"the read instant {self.read_ns} ns falls on an edge")
        stretches = []
        for start, end, high in self.schedule.intervals():
            for first, last in ((start, min(end, self.read_ns)), (max(start, self.read_ns), end)):
                if last > first:
                    # the period runs from the read instant to the next one
                    shift = period if first < self.read_ns else 0.0
                    stretches.append((first + shift, last + shift, high))
        stretches.sort()
        return stretches

    def _groups(self, high):
        nodes = {node for node, _ in self.network.capacitors.values()} | {self.network.rail}
        for first, second, _ in self.network.switches:
            nodes |= {first, second}
        parent = {node: node for node in nodes}

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for first, second, signal in self.network.switches:
            if signal is None or signal in high:
                parent[root(first)] = root(second)
        return root

    def _members(self, high):
        """The union-find root of every node, and the capacitor indices of each group by its root."""
        root = self._groups(high)
        groups = {}
        for index, name in enumerate(self.names):
            groups.setdefault(root(self.network.capacitors[name][0]), []).append(index)
        return root, groups

    def sharing(self, high):
        """The matrix that takes the charges into one stretch to those at its end, without input."""
        matrix = numpy.zeros((len(self.names), len(self.names)))
        root, groups = self._members(high)
        for key, members in groups.items():
            if key != root(self.network.rail):
                total = self.values[members].sum()
                for row in members:
                    matrix[row, members] = self.values[row] / total
        return matrix

    def spread(self, high, node):
        """How a charge put on node during a stretch ends up on the capacitors."""
        root, groups = self._members(high)
        try:
            key = root(node)
        except KeyError:
            raise ModelError(f"no capacitor or switch names node {node}") from None
        vector = numpy.zeros(len(self.names))
        if key == root(self.network.rail):
            return vector
        members = groups.get(key)
        if not members:
            raise ModelError(f"node {node} reaches no capacitor while {sorted(high)} are high")
        vector[members] = self.values[members] / self.values[members].sum()
        return vector

    def thermal(self, high, kelvin):
        """Covariance of the charge noise that a stretch leaves frozen on the capacitors.

        Capacitors joined through switches share kT noise: a floating group keeps its
        total charge, and a group on the rail does not.
        """
        energy = BOLTZMANN * kelvin
        covariance = numpy.zeros((len(self.names), len(self.names)))
        nodes = [self.network.capacitors[name][0] for name in self.names]
        root, groups = self._members(high)
        for key, members in groups.items():
            # capacitors on one node act as one, so the noise is worked out per node
            own_nodes = sorted({nodes[index] for index in members})
            share = numpy.zeros((len(self.names), len(own_nodes)))
            for column, node in enumerate(own_nodes):
                on_node = [index for index in members if nodes[index] == node]
                share[on_node, column] = self.values[on_node] / self.values[on_node].sum()
            node_values = numpy.array([self.values[share[:, column] > 0].sum() for column in range(len(own_nodes))])
            node_covariance = energy * numpy.diag(node_values)
            if key != root(self.network.rail):
                node_covariance -= energy * numpy.outer(node_values, node_values) / node_values.sum()
            covariance += share @ node_covariance @ share.T
        return covariance

    @functools.cached_property
    def _propagation(self):
        """The period matrix, and for each stretch the matrix from its end to the period's end."""
        matrices = [self.sharing(high) for _, _, high in self.stretches]
        after = [None] * len(matrices)
        product = numpy.eye(len(self.names))
        for index in range(len(matrices) - 1, -1, -1):
            after[index] = product
            product = product @ matrices[index]
        return product, after

    def transition(self):
        return self._propagation[0]

    def _read_vector(self, node):
        indices = [index for index, name in enumerate(self.names) if self.network.capacitors[name][0] == node]
        if not indices:
            raise ModelError(f"no capacitor sits on node {node}")
        vector = numpy.zeros(len(self.names))
        vector[indices[0]] = 1 / self.values[indices[0]]
        return vector

    def response(self, frequencies_hz, source, read, packets_ns=None):
        """Complex amplitude of the voltage on read, once per period, for the input e^(j w t) into source.

        Without packets the input is a current (result in V/A). With packets_ns it is
        a charge packet at each of those instants, of size e^(j w t) (result in V/C).
        """
        transition, after = self._propagation
        period = self.schedule.period_ns
        spreads = numpy.array([after[index] @ self.spread(high, source)
                               for index, (_, _, high) in enumerate(self.stretches)]).T
        read_vector = self._read_vector(read)
        identity = numpy.eye(len(self.names))
        results = []
        for frequency in numpy.atleast_1d(numpy.asarray(frequencies_hz, dtype=float)):
            omega = 2 * math.pi * frequency
            if packets_ns is None:
                charges = self._current_charges(omega)
            else:
                charges = numpy.zeros(len(self.stretches), dtype=complex)
                for instant in packets_ns:
                    # packets are placed in the period that starts at the read instant
                    moved = instant % period + (period if instant % period < self.read_ns else 0.0)
                    index = self._stretch_of(moved)
                    charges[index] += numpy.exp(1j * omega * moved * 1e-9)
            drive = spreads @ charges
            state = linalg.solve(numpy.exp(1j * omega * self.period_s) * identity - transition, drive)
            results.append(read_vector @ state)
        return numpy.array(results)

    def waveform(self, frequency_hz, source, node):
        """Complex amplitude on node for a current e^(j w t) into source, at the start and end of every stretch.

        Each stretch starts once its switches have shared charge and ends after its input.
        Returns the instants in ns from the read instant's period start and the voltages.
        """
        transition, after = self._propagation
        omega = 2 * math.pi * frequency_hz
        charges = self._current_charges(omega)
        spreads = [self.spread(high, source) for _, _, high in self.stretches]
        drive = sum(after[index] @ spreads[index] * charges[index] for index in range(len(self.stretches)))
        state = linalg.solve(numpy.exp(1j * omega * self.period_s) * numpy.eye(len(self.names)) - transition, drive)
        read_vector = self._read_vector(node)
        instants, voltages = [], []
        for index, (start, end, high) in enumerate(self.stretches):
            state = self.sharing(high) @ state
            instants.append(start)
            voltages.append(read_vector @ state)
            state = state + spreads[index] * charges[index]
            instants.append(end)
            voltages.append(read_vector @ state)
        return numpy.array(instants), numpy.array(voltages)

    def _current_charges(self, omega):
        """Charge of the current e^(j omega t) within each stretch."""
        starts = numpy.array([start for start, _, _ in self.stretches]) * 1e-9
        ends = numpy.array([end for _, end, _ in self.stretches]) * 1e-9
        if omega == 0:
            return ends - starts
        return (numpy.exp(1j * omega * ends) - numpy.exp(1j * omega * starts)) / (1j * omega)

    def _stretch_of(self, instant):
        for index, (start, end, _) in enumerate(self.stretches):
            # edges are rounded to 1e-9 ns, so a packet that close to one is on it
            if start + 1e-6 < instant < end - 1e-6:
                return index
        raise ModelError(f"a packet at {instant % self.schedule.period_ns} ns falls on an edge")

    def _injected(self, kelvin):
        """The period matrix, and the covariance of the kT/C noise that one period adds at its end."""
        transition, after = self._propagation
        injected = sum(after[index] @ self.thermal(high, kelvin) @ after[index].T
                       for index, (_, _, high) in enumerate(self.stretches))
        return transition, injected

    def noise(self, frequencies_hz, read, kelvin=300.0):
        """One-sided density of the sampled kT/C noise on read, in V^2/Hz."""
        transition, injected = self._injected(kelvin)
        read_vector = self._read_vector(read)
        identity = numpy.eye(len(self.names))
        densities = []
        for frequency in numpy.atleast_1d(numpy.asarray(frequencies_hz, dtype=float)):
            gain = linalg.solve(numpy.exp(2j * math.pi * frequency * self.period_s) * identity - transition, identity)
            row = read_vector @ gain
            densities.append(2 * self.period_s * float(numpy.real(row @ injected @ row.conj())))
        return numpy.array(densities)

    def variance(self, read, kelvin=300.0):
        """Variance of the sampled kT/C noise on read, in V^2."""
        transition, injected = self._injected(kelvin)
        covariance = linalg.solve_discrete_lyapunov(transition, injected)
        read_vector = self._read_vector(read)
        return float(read_vector @ covariance @ read_vector)


# networks of the proof study and the shaper

def history(prefix, node, ch, cih, signals=("pih1", "pih2", "pih3")):
    """A history capacitor and its incremental capacitors, each engaged by one signal."""
    capacitors = {f"c{prefix}": (node, ch)}
    switches = []
    for index, (value, signal) in enumerate(zip(cih, signals), start=1):
        capacitors[f"c{prefix}i{index}"] = (f"{node}i{index}", value)
        switches.append((node, f"{node}i{index}", signal))
    return capacitors, switches


def stage_values(ch, stages):
    """One history capacitance a stage, from one value for all or a value a stage."""
    return list(ch) if numpy.ndim(ch) else [ch] * stages


def shaper_network(cs, ch, cih, phases=5, parts=(1 / 3, 1 / 6, 1 / 6, 1 / 3), reset_parts=False, parasitic=None):
    """One half of the N-phase shaper: Cs in parts on a bus, history capacitors h1 to h(N-1).

    ch is one value for every history capacitor or one value a stage. A history capacitor
    of zero is left out, so its node must hold parasitic capacitance. parasitic maps a node
    to the capacitance that its switches and wiring add.
    """
    stages = phases - 1
    history_values = stage_values(ch, stages)
    if len(history_values) != stages:
        raise ModelError(f"{len(history_values)} history capacitors given for {stages} stages")
    capacitors, switches = {}, []
    signals = ("pis1", "pis2", "pis3", None)
    for index, (fraction, signal) in enumerate(zip(parts, signals), start=1):
        if fraction > 0:
            capacitors[f"cs{index}"] = (f"s{index}", cs * fraction)
        switches.append((f"s{index}", "bus", signal))
        if reset_parts and signal is not None:
            switches.append((f"s{index}", "cm", signal.replace("pis", "pisr")))
    for stage, value in enumerate(history_values, start=1):
        own_capacitors, own_switches = history(f"h{stage}", f"h{stage}", value, cih)
        if value == 0:
            del own_capacitors[f"ch{stage}"]
        capacitors.update(own_capacitors)
        switches += own_switches
        switches.append(("bus", f"h{stage}", f"ph{stage}"))
    switches.append(("bus", "cm", f"ph{phases}"))
    for node, value in (parasitic or {}).items():
        if value > 0:
            capacitors[f"cp_{node}"] = (node, value)
    return Network(capacitors=capacitors, switches=tuple(switches))
