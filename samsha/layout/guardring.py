from samsha import kit
from samsha.layout import draw, mos

IMPLANT_MARGIN = 0.1


def ring_width():
    return draw.snap(kit.rule("Cnt_a") + 2 * (kit.rule("Cnt_c") + 0.03))


def ring(cell, kind, inner, width=None):
    """Draw a closed tap ring around inner (left, bottom, right, top); return its outer box.

    kind is "ptap" (substrate contacts in pSD) or "ntap" (well contacts, NWell around the ring).
    """
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"guard ring kind '{kind}' is neither ptap nor ntap")
    width = width or ring_width()
    left, bottom, right, top = (draw.snap(value) for value in inner)
    if right - left < width or top - bottom < width:
        raise ValueError(f"guard ring inner box {inner} is too small")

    draw.annulus(cell, "Activ.drawing", (left, bottom, right, top), width)
    draw.annulus(cell, "Metal1.drawing", (left, bottom, right, top), width)

    # implant or well
    if kind == "ptap":
        grown = (left + IMPLANT_MARGIN, bottom + IMPLANT_MARGIN, right - IMPLANT_MARGIN, top - IMPLANT_MARGIN)
        draw.annulus(cell, "pSD.drawing", grown, width + 2 * IMPLANT_MARGIN)
    else:
        enclosure = kit.rule("NW_e") + 0.06
        grown = (left + enclosure, bottom + enclosure, right - enclosure, top - enclosure)
        draw.annulus(cell, "NWell.drawing", grown, width + 2 * enclosure)

    # contacts on the centre line
    size = kit.rule("Cnt_a")
    pitch = size + kit.rule("Cnt_b") + 0.02
    half = width / 2
    x0, x1 = left - half, right + half
    y0, y1 = bottom - half, top + half
    draw.cut_row(cell, "Cont.drawing", (x0, y0), (x1, y0), size, pitch)
    draw.cut_row(cell, "Cont.drawing", (x0, y1), (x1, y1), size, pitch)
    inset = pitch
    if y1 - y0 > 2 * inset:
        draw.cut_row(cell, "Cont.drawing", (x0, y0 + inset), (x0, y1 - inset), size, pitch)
        draw.cut_row(cell, "Cont.drawing", (x1, y0 + inset), (x1, y1 - inset), size, pitch)

    return (left - width, bottom - width, right + width, top + width)


def guardring_cell(layout, name, kind, inner_width, inner_height, port="ring"):
    """A standalone ring around one small test transistor whose body is the ring, so LVS sees the tie."""
    if kind != "ptap":
        raise ValueError("the standalone guard ring cell is drawn as ptap only")
    cell = layout.create_cell(name)
    outer = ring(cell, kind, (0.0, 0.0, inner_width, inner_height))
    width = ring_width()
    draw.label(cell, "Metal1", port, outer[0], outer[1], outer[0] + width, outer[3])

    # test transistor at the centre
    device = mos.device(layout, "nmos", 1.0, 0.13, 1)
    active = draw.boxes_on(device, "Activ.drawing")
    device_width = max(b[2] for b in active)
    x, y = draw.snap((inner_width - device_width) / 2), draw.snap(inner_height / 2 - 0.5)
    draw.place(cell, device, x, y)
    gates = [(g[0] + x, g[1] + y, g[2] + x, g[3] + y) for g in mos.gates(device)]
    gate_bar = mos.gate_bar(cell, gates, gates[0][1], below=True)
    strips = [(s[0] + x, s[1] + y, s[2] + x, s[3] + y) for s in mos.source_drain_strips(device)]
    draw.label(cell, "Metal1", "d", *strips[0])
    draw.label(cell, "Metal1", "s", *strips[-1])
    draw.label(cell, "Metal1", "g", *gate_bar)
    return cell
