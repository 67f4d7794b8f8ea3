from dataclasses import dataclass

from samsha import centroid, kit, sizing
from samsha.layout import draw, guardring

TRACK_WIDTH = 0.3
TRACK_SPACE = 0.6
TRACK_MARGIN = 0.4
TAB_HEIGHT = 1.0
BUS_WIDTH = 0.5
BUS_SPACE = 0.5
LINK_WIDTH = 2.0
MIN_GAP = 3.0
TM1_GRACE = 0.1
CLEARANCE = 1.0
DROP_OFFSET = 1.5
ISLAND_WIDTH = 0.8
ISLAND_HEIGHT = 1.2
TAB_GRACE = 0.05
BOTTOM_VIA_PITCH = 0.5
BOTTOM_LINE_GRACE = 0.1
PLATES = ("bottom", "top")


@dataclass(frozen=True)
class CapArraySize:
    unit: float
    bits: int
    fixed: tuple = ()
    switched: str | None = None

    def __post_init__(self):
        if self.switched not in (None, *PLATES):
            raise ValueError(f"switched plate {self.switched!r} is not one of {', '.join(PLATES)}")
        if self.unit < kit.rule("Mim_a") or self.unit**2 > kit.rule("Mim_g"):
            raise ValueError(f"unit side {self.unit} um is outside the MIM width and area rules")
        if round(self.unit * 100) != round(self.unit * 100, 6):
            raise ValueError(f"unit side {self.unit} um is not a multiple of 10 nm")
        centroid.plan(self.counts)

    @property
    def counts(self):
        return centroid.counts(self.bits, self.fixed)


def switched_plate(name):
    """The plate that sizing/primitives.toml switches in the named array, bottom for an array it does not hold."""
    for kind, cell, params in sizing.cells():
        if kind == "caparray" and cell == name:
            return params["switched"]
    return "bottom"


def pad_size():
    return draw.snap(max(kit.rule("Vn_a") + 2 * kit.rule("Vn_c1"), kit.rule("Mn_d") ** 0.5 + 0.02))


def via_stack(cell, x, y, low, high, count=1, pitch=0.5):
    """A column of count cuts on every level from Metal<low> up to Metal<high>, centred at (x, y),
    with one pad on every metal between."""
    cut = kit.rule("Vn_a")
    pad = pad_size()
    offsets = [(index - (count - 1) / 2) * pitch for index in range(count)]
    for level in range(low, high):
        for offset in offsets:
            draw.box(cell, f"Via{level}.drawing", x - cut / 2, y + offset - cut / 2, x + cut / 2, y + offset + cut / 2)
    for level in range(low + 1, high):
        draw.box(cell, f"Metal{level}.drawing", x - pad / 2, y + offsets[0] - pad / 2, x + pad / 2, y + offsets[-1] + pad / 2)


def caparray_cell(layout, name, size):
    cell = layout.create_cell(name)
    counts = size.counts
    placed = centroid.plan(counts)
    inner_rows, inner_columns = centroid.shape(sum(counts))
    rows, columns = inner_rows + 2, inner_columns + 2
    side = size.unit
    rim = kit.rule("Mim_c")

    # the tracks carry the plate that is switched, one net a group
    switched = size.switched or switched_plate(name)
    nets = [f"{'top' if switched == 'top' else 'bot'}{group}" for group in range(len(counts))]
    groups = len(nets)

    # gap between units: the widest of the track channel and the top-plate bar
    tracks_span = groups * TRACK_WIDTH + (groups - 1) * TRACK_SPACE
    cover = kit.rule("Mim_e")
    bar_room = 2 * cover + kit.rule("TM1_b") + kit.rule("TM1_a") + 2 * TM1_GRACE
    gap = draw.snap(max(MIN_GAP, 2 * rim + TRACK_MARGIN + tracks_span + 0.2, bar_room))
    pitch = side + gap

    def origin(row, column):
        return column * pitch, row * pitch

    def group_of(row, column):
        # inner row 0 of the plan is the top row
        return placed[(rows - 2 - row, column - 1)]

    # units: the inner grid and the dummy ring around it
    unit = kit.pcell(layout, "cmim", w=f"{side:g}u", l=f"{side:g}u")
    inner = [(row, column) for row in range(1, rows - 1) for column in range(1, columns - 1)]
    ring_cells = [(row, column) for row in range(rows) for column in range(columns) if (row, column) not in inner]
    for row, column in inner + ring_cells:
        draw.place(cell, unit, *origin(row, column))

    # dummies: top plate to the own bottom plate through a strip beside the MIM, away from the array
    via_top = kit.rule("TV1_a")
    via_pitch = via_top + kit.rule("TV1_b")
    reach = rim + via_top + kit.rule("TV1_d") + 0.2
    for row, column in ring_cells:
        x, y = origin(row, column)
        if row == 0:
            strip = (x, y - reach, x + side, y)
        elif row == rows - 1:
            strip = (x, y + side, x + side, y + side + reach)
        elif column == 0:
            strip = (x - reach, y, x, y + side)
        else:
            strip = (x + side, y, x + side + reach, y + side)
        left, bottom, right, top = strip
        draw.box(cell, "Metal5.drawing", min(left, x - rim), min(bottom, y - rim), max(right, x + side + rim), max(top, y + side + rim))
        draw.box(cell, "TopMetal1.drawing", min(left, x - cover), min(bottom, y - cover), max(right, x + side + cover), max(top, y + side + cover))
        centre_x, centre_y = (left + right) / 2, (bottom + top) / 2
        if row in (0, rows - 1):
            draw.cut_row(cell, "TopVia1.drawing", (x + 1.0, centre_y), (x + side - 1.0, centre_y), via_top, via_pitch)
        else:
            draw.cut_row(cell, "TopVia1.drawing", (centre_x, y + 1.0), (centre_x, y + side - 1.0), via_top, via_pitch)

    # dummy ring: Metal5 links between neighbours
    for row, column in ring_cells:
        x, y = origin(row, column)
        if (row, column + 1) in ring_cells:
            draw.box(cell, "Metal5.drawing", x + side, y + side / 2 - LINK_WIDTH / 2, x + pitch, y + side / 2 + LINK_WIDTH / 2)
        if (row + 1, column) in ring_cells:
            draw.box(cell, "Metal5.drawing", x + side / 2 - LINK_WIDTH / 2, y + side, x + side / 2 + LINK_WIDTH / 2, y + pitch)

    # active top plates: one TopMetal1 strap a column, joined by a bar above and below
    bar_low = draw.snap(origin(0, 0)[1] + side + cover + kit.rule("TM1_b") + TM1_GRACE)
    bar_high = draw.snap(origin(rows - 1, 0)[1] - cover - kit.rule("TM1_b") - TM1_GRACE)
    first_x = origin(0, 1)[0] - cover
    last_x = origin(0, columns - 2)[0] + side + cover
    bottom_bar = (first_x, bar_low, last_x, origin(1, 0)[1] - cover)
    if switched == "bottom":
        for column in range(1, columns - 1):
            x = origin(0, column)[0]
            draw.box(cell, "TopMetal1.drawing", x - cover, bar_low, x + side + cover, bar_high)
        top_bar = (first_x, origin(rows - 2, 0)[1] + side + cover, last_x, bar_high)
        draw.box(cell, "TopMetal1.drawing", *bottom_bar)
        draw.box(cell, "TopMetal1.drawing", *top_bar)

    # switched plates: each unit drops to a Metal3 tab, which runs to its group's track in the channel on its
    # left. A bottom plate drops under its own rim. A top plate reaches left in TopMetal1 over a Metal5 island
    # in the channel and drops there. Tabs and tracks sit far below the top plate, so their fringe to it stays small.
    def track_x(column, track):
        channel_left = origin(0, column - 1)[0] + side + rim + TRACK_MARGIN
        return channel_left + TRACK_WIDTH / 2 + track * (TRACK_WIDTH + TRACK_SPACE)

    offset = DROP_OFFSET if switched == "top" else 0.0
    bus_top = -reach - CLEARANCE
    bus_y = [bus_top - BUS_WIDTH / 2 - track * (BUS_WIDTH + BUS_SPACE) for track in range(groups + 1)]
    tracks_top = origin(rows - 2, 0)[1] + side / 2 + offset + TAB_HEIGHT / 2
    via = kit.rule("Vn_a")
    pad = pad_size()
    island_x = rim + kit.rule("Mn_b") + TAB_GRACE + ISLAND_WIDTH / 2
    via_top_reach = via_top / 2 + kit.rule("TV1_d")
    for column in range(1, columns - 1):
        for track in range(groups):
            x = track_x(column, track)
            draw.box(cell, "Metal2.drawing", x - TRACK_WIDTH / 2, bus_y[track] - BUS_WIDTH / 2, x + TRACK_WIDTH / 2, tracks_top)
            draw.box(cell, "Via2.drawing", x - via / 2, bus_y[track] - via / 2, x + via / 2, bus_y[track] + via / 2)
        for row in range(1, rows - 1):
            group = group_of(row, column)
            x, y = origin(row, column)
            centre = y + side / 2 + offset
            if switched == "top":
                stack_x = x - island_x
                draw.box(cell, "TopMetal1.drawing", x - cover, y - cover, x + side + cover, y + side + cover)
                draw.box(cell, "TopMetal1.drawing", stack_x - via_top_reach, centre - TAB_HEIGHT, x - cover, centre + TAB_HEIGHT)
                draw.box(cell, "Metal5.drawing", stack_x - ISLAND_WIDTH / 2, centre - ISLAND_HEIGHT / 2,
                         stack_x + ISLAND_WIDTH / 2, centre + ISLAND_HEIGHT / 2)
                draw.box(cell, "TopVia1.drawing", stack_x - via_top / 2, centre - via_top / 2, stack_x + via_top / 2, centre + via_top / 2)
            else:
                stack_x = x - rim / 2
            draw.box(cell, "Metal3.drawing", track_x(column, group) - TRACK_WIDTH / 2, centre - TAB_HEIGHT / 2, stack_x + pad / 2, centre + TAB_HEIGHT / 2)
            via_stack(cell, stack_x, centre, 3, 5, count=2)
            via_stack(cell, track_x(column, group), centre, 2, 3, count=2)

    bus_left = track_x(1, 0) - TRACK_WIDTH / 2 - 0.5
    bus_right = track_x(columns - 2, groups - 1) + TRACK_WIDTH / 2
    buses = []
    for group in range(groups):
        bus = (bus_left, bus_y[group] - BUS_WIDTH / 2, bus_right, bus_y[group] + BUS_WIDTH / 2)
        draw.box(cell, "Metal3.drawing", *bus)
        buses.append(bus)

    # shared bottom plate of a top-switched array: Metal5 links between neighbouring units, below the islands,
    # and one Metal4 line from the middle unit of the lowest row down across the buses. The links cross every
    # channel's tracks alike and the line crosses every bus once, so no group gains more bottom-plate wiring.
    lowest = buses[-1][1]
    if switched == "top":
        inner_cells = set(inner)
        for row, column in inner:
            x, y = origin(row, column)
            if (row + 1, column) in inner_cells:
                draw.box(cell, "Metal5.drawing", x + side / 2 - LINK_WIDTH / 2, y + side, x + side / 2 + LINK_WIDTH / 2, y + pitch)
            if (row, column + 1) in inner_cells:
                link_y = y + side / 2 - DROP_OFFSET
                draw.box(cell, "Metal5.drawing", x + side, link_y - LINK_WIDTH / 2, x + pitch, link_y + LINK_WIDTH / 2)
        x, y = origin(1, columns // 2)
        line_x = x + side / 2
        for shift in (-BOTTOM_VIA_PITCH, 0.0, BOTTOM_VIA_PITCH):
            via_stack(cell, line_x + shift, y - rim / 2, 4, 5)
        half = BOTTOM_VIA_PITCH + via / 2 + BOTTOM_LINE_GRACE
        bottom_pad = (line_x - half, bus_y[groups] - BUS_WIDTH / 2, line_x + half, bus_y[groups] + BUS_WIDTH / 2)
        draw.box(cell, "Metal4.drawing", bottom_pad[0], bottom_pad[1], bottom_pad[2], y - rim / 2 + via / 2 + BOTTOM_LINE_GRACE)
        lowest = bottom_pad[1]

    # guard ring, tied to the dummy ring at both top corners
    outer_top = origin(rows - 1, 0)[1] + side + reach
    ring_inner = (
        -reach - CLEARANCE,
        lowest - CLEARANCE,
        origin(0, columns - 1)[0] + side + reach + CLEARANCE,
        outer_top + CLEARANCE,
    )
    ring = guardring.ring(cell, "ptap", ring_inner)
    width = guardring.ring_width()
    tie_y = draw.snap(outer_top - reach / 2)
    for column in (0, columns - 1):
        x = draw.snap(origin(0, column)[0] + side / 2)
        draw.box(cell, "Metal1.drawing", x - 0.2, tie_y - 0.2, x + 0.2, ring_inner[3])
        via_stack(cell, x, tie_y, 1, 5)

    # ports
    if switched == "bottom":
        draw.label(cell, "TopMetal1", "top", *bottom_bar)
    for net, bus in zip(nets, buses):
        draw.label(cell, "Metal3", net, *bus)
    if switched == "top":
        draw.label(cell, "Metal4", "bot", *bottom_pad)
    draw.label(cell, "Metal1", "vss", ring[0], ring[1], ring[2], ring[1] + width)
    return cell
