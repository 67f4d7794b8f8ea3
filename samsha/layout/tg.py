from dataclasses import dataclass

from samsha import kit
from samsha.layout import draw, guardring, mos

STRAP_WIDTH = 0.4
CLEARANCE = 0.6


@dataclass(frozen=True)
class TgSize:
    wn: float
    wp: float
    fingers: int
    length: float = 0.13

    def __post_init__(self):
        if self.fingers < 2 or self.fingers % 2:
            raise ValueError("tg needs an even number of fingers, so that both outer strips are port a")
        for width in (self.wn, self.wp):
            if width / self.fingers < 1.0:
                raise ValueError("tg fingers must be 1 um wide or more to hold both bus rows")


def tg_cell(layout, name, size):
    cell = layout.create_cell(name)
    nmos = mos.device(layout, "nmos", size.wn, size.length, size.fingers)
    pmos = mos.device(layout, "pmos", size.wp, size.length, size.fingers)
    finger_n = size.wn / size.fingers
    finger_p = size.wp / size.fingers
    strips = mos.source_drain_strips(nmos)
    gates = mos.gates(nmos)
    if [(b[0], b[2]) for b in mos.source_drain_strips(pmos)] != [(b[0], b[2]) for b in strips]:
        raise ValueError("nmos and pmos strips do not line up, so the buses cannot share straps")
    active_right = max(b[2] for b in draw.boxes_on(nmos, "Activ.drawing"))
    gate_overhang = gates[0][3] - finger_n
    a_strips = list(range(0, len(strips), 2))
    b_strips = list(range(1, len(strips), 2))
    strip_half = (strips[0][2] - strips[0][0]) / 2
    via_reach = kit.rule("V1_a") / 2 + kit.rule("V1_c1")
    spacing2 = kit.rule("Mn_b")

    # straps: a on the left, b on the right, both Metal2
    a_strap_right = strips[b_strips[0]][0] + strip_half - via_reach - spacing2 - 0.05
    a_strap = (a_strap_right - STRAP_WIDTH, a_strap_right)
    b_strap_left = strips[a_strips[-1]][0] + strip_half + via_reach + spacing2 + 0.05
    b_strap = (b_strap_left, b_strap_left + STRAP_WIDTH)
    last_a_x = strips[a_strips[-1]][0] + strip_half + via_reach
    first_b_x = strips[b_strips[0]][0] + strip_half - via_reach

    # nmos at the origin, en bar below
    draw.place(cell, nmos)
    en_bar = mos.gate_bar(cell, gates, -gate_overhang, below=True)
    n_a = mos.bus(cell, strips, a_strips, 0.25 * finger_n, a_strap[0], last_a_x)
    n_b = mos.bus(cell, strips, b_strips, 0.75 * finger_n, first_b_x, b_strap[1])

    # well ring and pmos above, enb bar on top
    width = guardring.ring_width()
    well_bottom = finger_n + kit.rule("NW_d") + 0.2
    ring_bottom = well_bottom + kit.rule("NW_e") + 0.06 + width
    pmos_y = ring_bottom + CLEARANCE
    draw.place(cell, pmos, 0.0, pmos_y)
    enb_bar = mos.gate_bar(cell, mos.gates(pmos), pmos_y + finger_p + gate_overhang, below=False)
    p_b = mos.bus(cell, strips, b_strips, pmos_y + 0.25 * finger_p, first_b_x, b_strap[1])
    p_a = mos.bus(cell, strips, a_strips, pmos_y + 0.75 * finger_p, a_strap[0], last_a_x)
    ntap_inner = (
        -CLEARANCE,
        ring_bottom,
        active_right + CLEARANCE,
        enb_bar[3] + CLEARANCE / 2,
    )
    ntap_outer = guardring.ring(cell, "ntap", ntap_inner)
    draw.box(cell, "NWell.drawing", ntap_outer[0], ntap_outer[1], ntap_outer[2], ntap_outer[3])

    # straps join the two rows
    draw.box(cell, "Metal2.drawing", a_strap[0], n_a[1], a_strap[1], p_a[3])
    draw.box(cell, "Metal2.drawing", b_strap[0], n_b[1], b_strap[1], p_b[3])

    # substrate ring around everything
    margin = kit.rule("NW_e") + 0.06 + CLEARANCE
    ptap_inner = (
        min(ntap_outer[0], a_strap[0]) - margin,
        en_bar[1] - CLEARANCE,
        max(ntap_outer[2], b_strap[1]) + margin,
        ntap_outer[3] + margin,
    )
    ptap_outer = guardring.ring(cell, "ptap", ptap_inner)

    # ports
    draw.label(cell, "Metal2", "a", a_strap[0], n_a[1], a_strap[1], p_a[3])
    draw.label(cell, "Metal2", "b", b_strap[0], n_b[1], b_strap[1], p_b[3])
    draw.label(cell, "Metal1", "en", *en_bar)
    draw.label(cell, "Metal1", "enb", *enb_bar)
    draw.label(cell, "Metal1", "vdd", ntap_outer[0], ntap_outer[1], ntap_outer[2], ntap_outer[1] + width)
    draw.label(cell, "Metal1", "vss", ptap_outer[0], ptap_outer[1], ptap_outer[2], ptap_outer[1] + width)
    return cell
