from dataclasses import dataclass

from samsha import kit
from samsha.layout import draw, guardring, mos

MIN_FINGER_WIDTH = 2.0
CLEARANCE = 0.6
MODELS = ("nmos", "pmos")


def _check_common(model, width, length, fingers, side):
    if model not in MODELS:
        raise ValueError(f"model '{model}' is neither nmos nor pmos")
    if fingers < 2 or fingers % 2:
        raise ValueError(f"{side} needs an even number of fingers, because every unit holds two")
    finger = width / fingers
    if finger < MIN_FINGER_WIDTH - 1e-9:
        raise ValueError(f"fingers must be {MIN_FINGER_WIDTH:g} um wide or more to hold three bus rows")
    if abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise ValueError(f"finger width {finger:g} um is no multiple of 10 nm, so the PCell would round it")
    if length < kit.rule("Gat_a") - 1e-9:
        raise ValueError(f"length {length:g} um is under the kit's minimum")


@dataclass(frozen=True)
class PairSize:
    model: str
    width: float
    length: float
    fingers: int

    def __post_init__(self):
        _check_common(self.model, self.width, self.length, self.fingers, "each side of the pair")
        arrangement(self.fingers // 2, self.fingers // 2)


@dataclass(frozen=True)
class MirrorSize:
    model: str
    width: float
    length: float
    fingers: int
    ratio: int = 1

    def __post_init__(self):
        if not isinstance(self.ratio, int) or self.ratio < 1:
            raise ValueError(f"mirror ratio {self.ratio} is not a positive whole number")
        _check_common(self.model, self.width, self.length, self.fingers, "the reference side")
        arrangement(self.fingers // 2, self.ratio * self.fingers // 2)


# unit order

def _ceil(numerator, denominator):
    return -(-numerator // denominator)


def _spread(count_a, count_b, a, b):
    """count_a a's and count_b b's interleaved as evenly as possible, starting with a."""
    total = count_a + count_b
    return [a if _ceil((index + 1) * count_a, total) > _ceil(index * count_a, total) else b for index in range(total)]


def arrangement(count_a, count_b, a="A", b="B"):
    """Units of two devices in one row, mirror-symmetric about its centre so that both centroids lie there.

    The first half is itself arranged the same way where it can be, which gives ABBA for two units each
    and ABBAABBA for four.
    """
    if count_a < 0 or count_b < 0 or count_a + count_b == 0:
        raise ValueError(f"cannot arrange {count_a} and {count_b} units")
    if count_a % 2 and count_b % 2:
        raise ValueError(
            f"{count_a} and {count_b} units are both odd, so no row puts both centroids at its centre")
    middle = [a] if count_a % 2 else [b] if count_b % 2 else []
    half_a, half_b = count_a // 2, count_b // 2
    if half_a + half_b == 0:
        half = []
    elif half_a % 2 and half_b % 2:
        half = _spread(half_a, half_b, a, b)
    else:
        half = arrangement(half_a, half_b, a, b)
    return half + middle + half[::-1]


def centroid(order, device):
    places = [index for index, name in enumerate(order) if name == device]
    return sum(places) / len(places)


# row drawing

def draw_row(layout, name, model, finger_width, length, order, drains, gates, buses, ports):
    """One row of two-finger units with a dummy finger at each end, ringed by taps labelled b.

    order names the device of every unit, drains and gates map a device to its drain and gate net,
    buses lists the three nets of the Metal2 rows from the bottom up, and ports gives the label order.
    The first gate net takes a Metal1 line below the row, the second one above it. A drain on a gate
    net is also dropped to that net's line.
    """
    cell = layout.create_cell(name)
    units = len(order)
    device = mos.device(layout, model, finger_width * (2 * units + 2), length, 2 * units + 2)
    draw.place(cell, device)
    strips = mos.source_drain_strips(device)
    fingers = mos.gates(device)
    active_right = max(b[2] for b in draw.boxes_on(device, "Activ.drawing"))
    overhang = fingers[0][3] - finger_width

    # strips: 0 and the last are the dummies' outer sides, every odd one a shared source
    strip_nets = ["s"] * len(strips)
    for unit, owner in enumerate(order):
        strip_nets[2 * unit + 2] = drains[owner]
    gate_nets = list(dict.fromkeys(gates[owner] for owner in order))
    if len(gate_nets) > 2:
        raise ValueError("a row holds two gate lines at most")
    below = {net: index == 0 for index, net in enumerate(gate_nets)}

    # gate bars, one for every run of units on one gate net
    lines = {}
    runs = []
    for unit, owner in enumerate(order):
        net = gates[owner]
        if runs and runs[-1][0] == net:
            runs[-1][2] = unit
        else:
            runs.append([net, unit, unit])
    for net, first, last in runs:
        chosen = fingers[2 * first + 1:2 * last + 3]
        edge = -overhang if below[net] else finger_width + overhang
        bar = mos.gate_bar(cell, chosen, edge, below=below[net])
        lines.setdefault(net, []).append(bar)
    joined = {}
    for net, bars in lines.items():
        box = (min(b[0] for b in bars), bars[0][1], max(b[2] for b in bars), bars[0][3])
        draw.box(cell, "Metal1.drawing", *box)
        joined[net] = box

    # drains on a gate net drop to that net's line
    for index, net in enumerate(strip_nets):
        if net in joined:
            left, bottom, right, top = strips[index]
            line = joined[net]
            if below[net]:
                draw.box(cell, "Metal1.drawing", left, line[1], right, bottom + finger_width / 2)
            else:
                draw.box(cell, "Metal1.drawing", left, top - finger_width / 2, right, line[3])

    # dummies tied to s on the side away from their neighbour's gate line
    ties = []
    for dummy, neighbour, outer, inner in ((0, order[0], 0, 1), (-1, order[-1], -1, -2)):
        gate = fingers[dummy]
        side_below = not below[gates[neighbour]]
        edge = -overhang if side_below else finger_width + overhang
        pad = mos.gate_bar(cell, [gate], edge, below=side_below)
        left = min(strips[outer][0], strips[inner][0])
        right = max(strips[outer][2], strips[inner][2])
        if side_below:
            tie = (left, pad[1], right, strips[outer][1] + finger_width / 2)
        else:
            tie = (left, strips[outer][3] - finger_width / 2, right, pad[3])
        draw.box(cell, "Metal1.drawing", *tie)
        ties.append(tie)

    # three Metal2 rows
    via_reach = kit.rule("V1_a") / 2 + kit.rule("Mn_c1")
    rails = {}
    for row, net in enumerate(buses):
        chosen = [index for index, strip_net in enumerate(strip_nets) if strip_net == net]
        if not chosen:
            raise ValueError(f"no strip of the row is on bus net {net}")
        centres = [(strips[index][0] + strips[index][2]) / 2 for index in chosen]
        y = finger_width * (2 * row + 1) / (2 * len(buses))

        # a short bus, such as one with a single via, is stretched to the minimum Metal2 area
        reach = max(via_reach, draw.snap(kit.rule("Mn_d") / mos.BUS_HEIGHT / 2 + draw.GRID))
        middle = (min(centres) + max(centres)) / 2
        left = min(min(centres) - via_reach, middle - reach)
        right = max(max(centres) + via_reach, middle + reach)
        rails[net] = mos.bus(cell, strips, chosen, y, left, right)

    # tap ring, inside NWell for pmos
    shapes = [(0.0, 0.0, active_right, finger_width), *joined.values(), *ties, *rails.values()]
    inner = (
        min(b[0] for b in shapes) - CLEARANCE,
        min(b[1] for b in shapes) - CLEARANCE,
        max(b[2] for b in shapes) + CLEARANCE,
        max(b[3] for b in shapes) + CLEARANCE,
    )
    kind = "ptap" if model == "nmos" else "ntap"
    outer = guardring.ring(cell, kind, inner)
    if kind == "ntap":
        draw.box(cell, "NWell.drawing", *outer)

    # ports, labelled in the schematic's order because the LEF keeps label order
    pins = {net: ("Metal1", line) for net, line in joined.items()}
    pins.update({net: ("Metal2", rail) for net, rail in rails.items()})
    pins["b"] = ("Metal1", (outer[0], outer[1], outer[2], outer[1] + guardring.ring_width()))
    if sorted(pins) != sorted(ports):
        raise ValueError(f"row nets {sorted(pins)} are not the ports {list(ports)}")
    for net in ports:
        metal, box = pins[net]
        draw.label(cell, metal, net, *box)
    return cell


def pair_cell(layout, name, size):
    order = arrangement(size.fingers // 2, size.fingers // 2, "a", "b")
    return draw_row(
        layout, name, size.model, size.width / size.fingers, size.length, order,
        drains={"a": "da", "b": "db"}, gates={"a": "ga", "b": "gb"}, buses=("da", "s", "db"),
        ports=("da", "db", "ga", "gb", "s", "b"),
    )


def mirror_cell(layout, name, size):
    order = arrangement(size.fingers // 2, size.ratio * size.fingers // 2, "r", "o")
    return draw_row(
        layout, name, size.model, size.width / size.fingers, size.length, order,
        drains={"r": "iin", "o": "iout"}, gates={"r": "iin", "o": "iin"}, buses=("iin", "s", "iout"),
        ports=("iin", "iout", "s", "b"),
    )
