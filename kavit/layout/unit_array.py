
import klayout.db as db

from kavit import pdk
from kavit.check import arrangement as rules
from kavit.layout import device, guard_ring, unit_source
from kavit.layout.device import D, Shapes, edges, length_for_area, snap_down, snap_up

NAME = "kavit_unit_array"
SIZES = device.SIZES
KEYS = unit_source.KEYS + ("ref_units",)
DUMMY = rules.DUMMY
SHIELD = "shield"

# ARRANGEMENT
# Written by interleave() below and kept as data; rows top first, dummies in the ring.
ARRANGEMENT = (
    "dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy",
    "dummy B8_0  A8_5  B8_2  A8_0  B8_4  A8_2  B8_6  B4    A4    A8_6  B8_2  A8_4  B8_0  A8_2  B8_5  A8_0  dummy",
    "dummy A8_4  B8_1  A8_6  B8_3  A8_1  B8_5  A8_3  A4    B4    B8_3  A8_5  B8_1  A8_3  B8_6  A8_1  B8_4  dummy",
    "dummy B8_4  A8_1  B8_6  A8_3  B8_1  A8_5  B8_3  B2    A2    A8_3  B8_5  A8_1  B8_3  A8_6  B8_1  A8_4  dummy",
    "dummy A8_0  B8_5  A8_2  B8_0  A8_4  B8_2  A8_6  REF   B1    B8_6  A8_2  B8_4  A8_0  B8_2  A8_5  B8_0  dummy",
    "dummy B8_0  A8_5  B8_2  A8_0  B8_4  A8_2  B8_6  REF   A1    A8_6  B8_2  A8_4  B8_0  A8_2  B8_5  A8_0  dummy",
    "dummy A8_4  B8_1  A8_6  B8_3  A8_1  B8_5  A8_3  A2    B2    B8_3  A8_5  B8_1  A8_3  B8_6  A8_1  B8_4  dummy",
    "dummy B8_4  A8_1  B8_6  A8_3  B8_1  A8_5  B8_3  B4    A4    A8_3  B8_5  A8_1  B8_3  A8_6  B8_1  A8_4  dummy",
    "dummy A8_0  B8_5  A8_2  B8_0  A8_4  B8_2  A8_6  A4    B4    B8_6  A8_2  B8_4  A8_0  B8_2  A8_5  B8_0  dummy",
    "dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy",
)


def interleave():
    """The committed arrangement: 16 x 8 units inside a one-cell dummy ring.

    Column pair (p, 15 - p) holds unary cells p and (p + 4) mod 7 of both sub-DACs, two units of each
    in every column, on a checkerboard of A and B. Every group but REF, A1 and B1 is point-symmetric
    about the centre, so its centroid is the centre. The two middle columns hold the binary cells,
    REF in the middle of the left one and A1 and B1 in the middle of the right one. Flipping the
    array upside down turns every A group into its B group, so A's tracks, which run down to the
    buses below, mirror B's.
    """
    columns, rows = 16, 8
    grid = {}

    # Unary cells, left half; the right half is the point image
    for pair in range(7):
        first, second = f"8_{pair}", f"8_{(pair + 4) % 7}"
        if pair % 2 == 0:
            order = (("A", first), ("B", second), ("A", second), ("B", first))
        else:
            order = (("B", second), ("A", first), ("B", first), ("A", second))
        for offset, (side, cell) in enumerate(order):
            for row in (offset, offset + 4):
                grid[pair, row] = side + cell

    # Middle columns, bottom to top
    for row, group in enumerate(("A4", "B4", "A2", "REF", "REF", "B2", "A4", "B4")):
        grid[7, row] = group
    for (column, row), group in list(grid.items()):
        grid[columns - 1 - column, rows - 1 - row] = group
    grid[8, 3], grid[8, 4] = "A1", "B1"

    lines = [" ".join([DUMMY] * (columns + 2))]
    for row in reversed(range(rows)):
        names = [DUMMY] + [grid[column, row] for column in range(columns)] + [DUMMY]
        lines.append(" ".join(f"{name:5}" for name in names).rstrip())
    lines.append(lines[0])
    return tuple(lines)


# ROUTING, nm
VIA1 = D(pdk.VIA1_SIZE)
VIA2 = D(pdk.VIA2_SIZE)
MET1_SPACE = D(pdk.MET1_SPACE)
VIA1_PAD_WIDTH = VIA1 + 2 * D(pdk.MET1_VIA1_END_ENCLOSURE)  # across a track
VIA1_PAD_HEIGHT = VIA1 + 2 * D(pdk.MET1_VIA1_ENCLOSURE)
TRACK = snap_up(max(D(pdk.MET2_WIDTH), VIA1 + 2 * D(pdk.MET2_VIA1_ENCLOSURE),
                    VIA2 + 2 * D(pdk.MET2_VIA2_ENCLOSURE)))
TRACK_PITCH = TRACK + D(pdk.MET2_SPACE)
BUS = snap_up(max(D(pdk.MET3_WIDTH), VIA2 + 2 * D(pdk.MET3_VIA2_ENCLOSURE)))
BUS_PITCH = BUS + D(pdk.MET3_SPACE)
BUS_END = VIA2 // 2 + D(pdk.MET3_VIA2_ENCLOSURE)
EDGE_MARGIN = snap_up(max(D(pdk.MET3_SPACE) // 2, D(pdk.MET2_VIA2_END_ENCLOSURE)))
STACK = snap_up(max(VIA1 + 2 * D(pdk.MET2_VIA1_END_ENCLOSURE), VIA2 + 2 * D(pdk.MET2_VIA2_END_ENCLOSURE)))
STRAP = 2000  # met3 VSS strap over each inner row boundary, and the spines that join them


def read_sizes(path=SIZES):
    return device.read_sizes(KEYS, path)


def ports(ref_units):
    return list(rules.groups(ref_units)) + ["VBN", "VBC", "VSS"]


class Unit:
    """Met1 of the drawn unit cell, found through its labels: D pad, VBN and VBC straps, VSS rails."""

    def __init__(self, layout, cell):
        outline = db.Region(cell.shapes(layout.layer(*pdk.BOUNDARY)))
        if outline.count() != 1:
            raise ValueError(f"{cell.name} has no single outline")
        self.outline = outline.bbox()
        self.width, self.height = self.outline.width(), self.outline.height()
        metal = db.Region(cell.shapes(layout.layer(*pdk.MET1))).merged()
        labels = {shape.text.string: shape.text.trans.disp
                  for shape in cell.shapes(layout.layer(*pdk.MET1_LABEL)).each() if shape.is_text()}

        def piece(name):
            if name not in labels:
                raise ValueError(f"{cell.name} has no {name} label")
            point = labels[name]
            return metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).bbox()

        self.pad, self.vbn, self.vbc, self.bottom_rail = (piece(name) for name in ("D", "VBN", "VBC", "VSS"))
        straps = sorted((polygon.bbox() for polygon in metal.each()
                         if polygon.bbox().left == self.outline.left and polygon.bbox().right == self.outline.right),
                        key=lambda box: box.bottom)
        self.top_rail = straps[-1]
        if [self.bottom_rail, self.vbn, self.vbc, self.top_rail] != straps:
            raise ValueError(f"{cell.name}: expected a VSS rail, VBN, VBC and a VSS rail edge to edge, bottom to top")
        if not self.vbc.top < self.pad.bottom < self.pad.top < self.top_rail.bottom:
            raise ValueError(f"{cell.name}: the D pad does not lie between VBC and the top rail")


class Plan:
    """Where every column, row, track and bus of an arrangement goes, in nm."""

    def __init__(self, report, unit):
        self.report, self.unit = report, unit
        self.columns, self.rows = report.columns, report.rows
        self.cells = {cell: group for group, cells in report.places.items() for cell in cells}
        self.bar = unit.pad.height()

        # Tracks, in the channel right of each column
        self.tracks = {column: self.track_order(column) for column in range(1, self.columns - 1)}
        self.track_start = MET1_SPACE + VIA1_PAD_WIDTH // 2
        self.bias_start = self.bar + MET1_SPACE + VIA1_PAD_WIDTH // 2
        most = max(len(tracks) for tracks in self.tracks.values())
        self.channel = snap_up(max(self.track_start + (most - 1) * TRACK_PITCH,
                                   self.bias_start + TRACK_PITCH) + VIA1_PAD_WIDTH // 2 + MET1_SPACE)
        self.pitch = (unit.width + self.channel, unit.height)

        # Via pads stay clear of the next row's VSS bridge
        if unit.pad.bottom + VIA1_PAD_HEIGHT + MET1_SPACE > unit.top_rail.top:
            raise ValueError("no room above the D pad for a via1")

        # Buses: A and the reference below the array, B above, the reference outermost
        groups = rules.groups(len(report.places[rules.REFERENCE]))
        self.below = [group for group in groups if rules.side(group) != "B"]
        self.above = [group for group in groups if rules.side(group) == "B"]
        self.bottom = -(len(self.below) * BUS_PITCH - D(pdk.MET3_SPACE)) - EDGE_MARGIN
        self.top = self.rows * unit.height + len(self.above) * BUS_PITCH - D(pdk.MET3_SPACE) + EDGE_MARGIN
        self.right = self.x(self.columns - 1) + unit.width + self.bar
        self.outline = db.Box(0, self.bottom, self.right, self.top)

    def track_order(self, column):
        """A's tracks, a VSS shield and B's tracks, B first right of the centre, and then any reference.

        A's groups go by their lowest unit and B's by their highest, so in an arrangement that turns
        into itself upside down with A and B exchanged, each B track sits at the mirror place of its
        A track about the shield.
        """
        rows = {}
        for (place_column, row), group in self.cells.items():
            if place_column == column:
                rows.setdefault(group, []).append(row)
        keys = {"A": min, "B": max}
        sides = [sorted((group for group in rows if rules.side(group) == name), key=lambda group: keys[name](rows[group]))
                 for name in rules.SIDES]
        blocks = sides if column <= self.report.centre[0] else sides[::-1]
        tracks = []
        for block in blocks:
            if block:
                tracks += ([SHIELD] if tracks else []) + block

        # A reference block gets a shield at each end of the sub-DAC tracks, so that A and B see alike
        reference = sorted(group for group in rows if rules.side(group) is None)
        if reference:
            tracks = [SHIELD] + tracks + [SHIELD] + reference
        return tracks

    def x(self, column):
        return column * self.pitch[0]

    def y(self, row):
        return row * self.pitch[1]

    def track_x(self, column, index):
        return self.x(column) + self.unit.width + self.track_start + index * TRACK_PITCH

    def bias_x(self, index):
        return self.x(0) + self.unit.width + self.bias_start + index * TRACK_PITCH

    def net_tracks(self):
        """Every drain track as (group, column, x), left to right."""
        return [(group, column, self.track_x(column, index))
                for column, tracks in self.tracks.items() for index, group in enumerate(tracks) if group != SHIELD]

    def shields(self):
        return [self.track_x(column, index)
                for column, tracks in self.tracks.items() for index, group in enumerate(tracks) if group == SHIELD]

    def bus(self, group):
        if group in self.below:
            top = -self.below.index(group) * BUS_PITCH
            return top - BUS, top
        bottom = self.rows * self.unit.height + self.above.index(group) * BUS_PITCH
        return bottom, bottom + BUS

    def span(self, group, column):
        """Bottom and top of a drain track: from its bus to the far edge of the last row it serves."""
        rows = [row for (place_column, row), name in self.cells.items() if place_column == column and name == group]
        bottom, top = self.bus(group)
        via = (bottom + top) // 2 + (VIA2 // 2 + D(pdk.MET2_VIA2_END_ENCLOSURE)) * (-1 if group in self.below else 1)
        if group in self.below:
            return snap_down(via), self.y(max(rows) + 1)
        return self.y(min(rows)), snap_up(via)

    def vss_bridge(self, row):
        """Bottom and top of the VSS bridge across a channel at a row."""
        bottom = self.y(row) + (self.unit.bottom_rail.bottom if row == 0 else self.unit.top_rail.top - self.unit.height)
        return bottom, self.y(row) + self.unit.bottom_rail.top


def via1(shapes, x, bottom):
    """Via1 centred on x in a met1 pad whose lower edge is bottom."""
    half = VIA1_PAD_WIDTH // 2
    shapes.add(pdk.MET1, x - half, bottom, x + half, bottom + VIA1_PAD_HEIGHT)
    cut = bottom + (VIA1_PAD_HEIGHT - VIA1) // 2
    shapes.add(pdk.VIA1, x - VIA1 // 2, cut, x + VIA1 // 2, cut + VIA1)


def drain(shapes, plan, column, row):
    """A unit's D pad to its track through a via1 in the channel, or a dummy's D pad to VSS."""
    unit, x, y = plan.unit, plan.x(column), plan.y(row)
    group = plan.cells.get((column, row))
    pad_bottom, pad_top = y + unit.pad.bottom, y + unit.pad.top
    if group is None:
        # A ring dummy's straps are its own and go to VSS with its drain
        ring = column in (0, plan.columns - 1) or row in (0, plan.rows - 1)
        shapes.add(pdk.MET1, x + unit.pad.left, pad_bottom, x + unit.width + plan.bar, pad_top)
        bottom = y + unit.bottom_rail.bottom if ring else pad_bottom
        shapes.add(pdk.MET1, x + unit.width, bottom, x + unit.width + plan.bar, y + unit.top_rail.top)
        return
    track = plan.track_x(column, plan.tracks[column].index(group))
    shapes.add(pdk.MET1, x + unit.pad.left, pad_bottom, track, pad_top)
    via1(shapes, track, pad_bottom)


def draw(layout, sizes=None, arrangement=ARRANGEMENT):
    """Both sub-DACs' units and the reference units, placed as the arrangement says, routed to ports."""
    sizes = sizes or read_sizes()
    device.require(sizes, KEYS)
    report = rules.check(arrangement, sizes["ref_units"])
    unit_cell = unit_source.draw(layout, {key: sizes[key] for key in unit_source.KEYS})
    unit = Unit(layout, unit_cell)
    plan = Plan(report, unit)
    top = layout.create_cell(NAME)
    shapes = Shapes()
    width, height = unit.width, unit.height
    last_column, last_row = plan.columns - 1, plan.rows - 1

    # UNITS
    for row in range(plan.rows):
        for column in range(plan.columns):
            top.insert(db.CellInstArray(unit_cell.cell_index(), db.Trans(plan.x(column), plan.y(row))))

    # VSS: rails joined between rows, bridged across channels
    for row in range(plan.rows):
        y = plan.y(row)
        for column in range(plan.columns):
            left = plan.x(column)
            if row:
                shapes.add(pdk.MET1, left, y - height + unit.top_rail.bottom, left + width, y + unit.bottom_rail.top)
            if column < last_column:
                low, high = plan.vss_bridge(row)
                shapes.add(pdk.MET1, left + width, low, plan.x(column + 1), high)

    # VBN AND VBC: straps bridged across the inner channels, joined by two tracks left of column 1
    for row in range(1, last_row):
        y = plan.y(row)
        for strap in (unit.vbn, unit.vbc):
            for column in range(1, last_column - 1):
                shapes.add(pdk.MET1, plan.x(column) + width, y + strap.bottom, plan.x(column + 1), y + strap.top)
        for index, strap in enumerate((unit.vbn, unit.vbc)):
            x = plan.bias_x(index)
            bottom = y + strap.bottom if strap is unit.vbn else y + strap.top - VIA1_PAD_HEIGHT
            via1(shapes, x, bottom)
            shapes.add(pdk.MET1, x, y + strap.bottom, plan.x(1), y + strap.top)
    for index in range(2):
        x = plan.bias_x(index)
        shapes.add(pdk.MET2, x - TRACK // 2, plan.bottom, x + TRACK // 2, plan.y(last_row))

    # DRAINS: units to their track, dummies to VSS
    for row in range(plan.rows):
        for column in range(plan.columns):
            drain(shapes, plan, column, row)

    # SHIELDS: VSS tracks between A, B and the reference, on every bridge they cross
    bottom, top_edge = plan.vss_bridge(1)[0], plan.vss_bridge(last_row)[1]
    for x in plan.shields():
        shapes.add(pdk.MET2, x - TRACK // 2, bottom, x + TRACK // 2, top_edge)
        for row in range(1, plan.rows):
            low, high = plan.vss_bridge(row)
            via1(shapes, x, (low + high - VIA1_PAD_HEIGHT) // 2)

    # TRACKS AND BUSES: the leftmost track of each group runs on to the edge as its port
    tracks = plan.net_tracks()
    ports = {}
    for group, column, x in tracks:
        ports.setdefault(group, x)
        low, high = plan.span(group, column)
        if ports[group] == x:
            low, high = (plan.bottom, high) if group in plan.below else (low, plan.top)
        shapes.add(pdk.MET2, x - TRACK // 2, low, x + TRACK // 2, high)
        bus_bottom, bus_top = plan.bus(group)
        middle = (bus_bottom + bus_top) // 2
        shapes.add(pdk.VIA2, x - VIA2 // 2, middle - VIA2 // 2, x + VIA2 // 2, middle + VIA2 // 2)
    shortest = length_for_area(pdk.MET3_AREA, BUS)
    for group in plan.below + plan.above:
        xs = [x for name, _, x in tracks if name == group]
        left, right = min(xs) - BUS_END, max(xs) + BUS_END
        grow = snap_up(max(0, shortest - (right - left)) // 2)
        bus_bottom, bus_top = plan.bus(group)
        shapes.add(pdk.MET3, left - grow, bus_bottom, right + grow, bus_top)

    # GUARD RING, tied to the VSS rails of both side columns
    ring = guard_ring.ring(shapes, plan.outline, "ptap", "VSS")
    outline = ring.outer
    for row in range(plan.rows):
        y = plan.y(row)
        for rail in (unit.bottom_rail, unit.top_rail):
            shapes.add(pdk.MET1, ring.metal_inner.left, y + rail.bottom, plan.x(0), y + rail.top)
            shapes.add(pdk.MET1, plan.x(last_column) + width, y + rail.bottom, ring.metal_inner.right, y + rail.top)
    low, high = plan.vss_bridge(0)
    shapes.label(pdk.MET1_LABEL, "VSS", plan.x(0) + width + plan.channel // 2, (low + high) // 2)

    # VSS STRAPS: met3 over every inner row boundary, on the rails through a via stack over each unit,
    # joined by a met3 spine over each side of the ring. The met1 rails alone left the middle of the
    # array 14 mV above the VSS label at 2 mA.
    left, right = outline.left + EDGE_MARGIN, outline.right - EDGE_MARGIN
    for row in range(1, plan.rows):
        middle = plan.y(row)
        for column in range(plan.columns):
            x = plan.x(column) + width // 2
            via1(shapes, x, middle - VIA1_PAD_HEIGHT // 2)
            shapes.add(pdk.MET2, x - STACK // 2, middle - STACK // 2, x + STACK // 2, middle + STACK // 2)
            shapes.add(pdk.VIA2, x - VIA2 // 2, middle - VIA2 // 2, x + VIA2 // 2, middle + VIA2 // 2)
        shapes.add(pdk.MET3, left, middle - STRAP // 2, right, middle + STRAP // 2)
    for x in (left, right - STRAP):
        shapes.add(pdk.MET3, x, plan.y(1) - STRAP // 2, x + STRAP, plan.y(plan.rows - 1) + STRAP // 2)

    # PORTS: drain tracks out over the ring at their bus side, bias tracks at the bottom
    end = TRACK // 2
    for group, x in ports.items():
        if group in plan.below:
            shapes.add(pdk.MET2, x - end, outline.bottom, x + end, plan.bottom)
            shapes.label(pdk.MET2_LABEL, group, x, outline.bottom + end)
        else:
            shapes.add(pdk.MET2, x - end, plan.top, x + end, outline.top)
            shapes.label(pdk.MET2_LABEL, group, x, outline.top - end)
    for index, name in enumerate(("VBN", "VBC")):
        x = plan.bias_x(index)
        shapes.add(pdk.MET2, x - end, outline.bottom, x + end, plan.bottom)
        shapes.label(pdk.MET2_LABEL, name, x, outline.bottom + end)

    shapes.add(pdk.BOUNDARY, *edges(outline))
    shapes.write(layout, top)
    return top


def write(path, sizes=None, arrangement=ARRANGEMENT):
    return device.write_layout(path, draw, sizes, arrangement)
