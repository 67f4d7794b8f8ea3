from samsha import kit
from samsha.layout import draw

BUS_HEIGHT = 0.28


def device(layout, model, width, length, fingers):
    return kit.pcell(layout, model, w=f"{width:g}u", l=f"{length:g}u", ng=fingers)


def source_drain_strips(device):
    """Source and drain Metal1 strips of a PCell transistor, left to right."""
    bottom = min(b[1] for b in draw.boxes_on(device, "Activ.drawing"))
    strips = [b for b in draw.boxes_on(device, "Metal1.drawing") if b[1] <= bottom + 1e-6]
    return sorted(set(strips))


def gates(device):
    return sorted(set(draw.boxes_on(device, "GatPoly.drawing")))


def gate_bar(cell, gates, y_edge, below):
    """Poly bar joining every gate end at y_edge, contacted to a Metal1 bar; return the Metal1 box."""
    cut = kit.rule("Cnt_a")
    poly_enclosure = kit.rule("Cnt_c")
    height = cut + 2 * poly_enclosure
    left = gates[0][0] - 0.1
    right = gates[-1][2] + 0.1
    if below:
        poly = (left, y_edge - height, right, y_edge)
    else:
        poly = (left, y_edge, right, y_edge + height)
    draw.box(cell, "GatPoly.drawing", *poly)
    centre_y = (poly[1] + poly[3]) / 2
    for gate in gates:
        x = (gate[0] + gate[2]) / 2
        draw.box(cell, "Cont.drawing", x - cut / 2, centre_y - cut / 2, x + cut / 2, centre_y + cut / 2)
    metal_height = cut + 0.1
    grow = max(0.0, (kit.rule("M1_d") + 0.02) / metal_height - (right - left)) / 2
    metal = (left - grow, centre_y - metal_height / 2, right + grow, centre_y + metal_height / 2)
    draw.box(cell, "Metal1.drawing", *metal)
    return metal


def bus(cell, strips, chosen, y, x_from, x_to):
    """Metal2 bus at height y, with a via on each chosen strip; return the Metal2 box."""
    via = kit.rule("V1_a")
    pad_x = via / 2 + kit.rule("V1_c")
    pad_y = via / 2 + kit.rule("V1_c1")
    for index in chosen:
        left, _, right, _ = strips[index]
        x = (left + right) / 2
        draw.box(cell, "Metal1.drawing", x - pad_x, y - pad_y, x + pad_x, y + pad_y)
        draw.box(cell, "Via1.drawing", x - via / 2, y - via / 2, x + via / 2, y + via / 2)
    metal = (x_from, y - BUS_HEIGHT / 2, x_to, y + BUS_HEIGHT / 2)
    draw.box(cell, "Metal2.drawing", *metal)
    return metal
