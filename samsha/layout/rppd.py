from dataclasses import dataclass

import pya

from samsha import kit
from samsha.layout import draw, guardring

CLEARANCE = 0.6


@dataclass(frozen=True)
class RppdSize:
    width: float
    length: float
    segments: int

    def __post_init__(self):
        low_width, low_length = (draw.snap(float(kit.rules()[name].rstrip("u"))) for name in ("rppd_minW", "rppd_minL"))
        if self.width < low_width or self.length < low_length:
            raise ValueError(f"rppd segments must be at least {low_width} um wide and {low_length} um long")
        if self.segments < 1:
            raise ValueError("rppd needs one segment or more")
        if draw.snap(self.width) != self.width or draw.snap(self.length) != self.length:
            raise ValueError(f"rppd width and length must lie on the {draw.GRID} um grid")


def spacing(width):
    """Segment pitch: the salicide block around each body, and the block's spacing to itself and to the next pSD."""
    block = kit.rule("Sal_c")
    gap = max(kit.rule("Sal_b"), kit.rule("EXTB_b"), kit.rule("EXTB_c") + kit.rule("Rppd_b") - block)
    return draw.snap(width + 2 * block + gap)


def end_pads(device):
    """Metal1 pads of the serpentine that no jumper joins, left to right: the resistor's two ends."""
    metal = pya.Region(device.begin_shapes_rec(draw.layer_index(device.layout(), "Metal1.drawing"))).merged()
    pads = [polygon.bbox().to_dtype(device.layout().dbu) for polygon in metal.each()]
    narrowest = min(pad.width() for pad in pads)
    ends = sorted((pad for pad in pads if pad.width() <= narrowest + 1e-6), key=lambda pad: (pad.left, pad.bottom))
    if len(ends) != 2:
        raise ValueError(f"the serpentine has {len(ends)} free ends, not 2")
    return [(pad.left, pad.bottom, pad.right, pad.top) for pad in ends]


def rppd_cell(layout, name, size):
    cell = layout.create_cell(name)
    device = kit.pcell(layout, "rppd", w=f"{size.width:g}u", l=f"{size.length:g}u", b=0,
                       NumberOfSegments=size.segments, SegmentConnection="Serial",
                       SegmentSpacing=f"{spacing(size.width):g}u")
    draw.place(cell, device)

    # ptap ring, the resistor's body
    extent = device.dbbox()
    inner = (extent.left - CLEARANCE, extent.bottom - CLEARANCE, extent.right + CLEARANCE, extent.top + CLEARANCE)
    outer = guardring.ring(cell, "ptap", inner)
    width = guardring.ring_width()

    # ports
    first, last = end_pads(device)
    draw.label(cell, "Metal1", "p", *first)
    draw.label(cell, "Metal1", "n", *last)
    draw.label(cell, "Metal1", "b", outer[0], outer[1], outer[2], outer[1] + width)
    return cell
