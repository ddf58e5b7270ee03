import math

import klayout.db as db

from kavit import pdk
from kavit.layout import amux, clock_buffer, dac_core, device, driver_strip, guard_ring, load
from kavit.layout.device import D, GRID, Shapes, edges, row, snap_up

NAME = "kavit_dac"
SIDES = ("A", "B")
CELLS = driver_strip.CELLS
BINARY = {"4": 2, "2": 1, "1": 0}


def data_pin(side, cell):
    """The block's data port that feeds the driver of one cell: DA_T[k] for A's 8_k, DA_B[2] for A's 4."""
    if cell.startswith("8_"):
        return f"D{side}_T[{cell[2:]}]"
    return f"D{side}_B[{BINARY[cell]}]"


PORTS = ("AVDD", "DVDD", "VSS", "IREF", "CK",
         *(f"D{side}_{kind}[{bit}]" for side in SIDES
           for kind, bits in (("T", range(6, -1, -1)), ("B", range(2, -1, -1))) for bit in bits),
         "OUTP", "OUTN")

# CURRENT, from the AMUX's densities
LINE_CURRENT = amux.SWITCH_CURRENT          # mA in each of the four lines and the four outputs
AVDD_CURRENT = 2 * amux.SWITCH_CURRENT      # mA into the loads

# ROUTING, nm
VIA1 = D(pdk.VIA1_SIZE)
VIA2 = D(pdk.VIA2_SIZE)
VIA1_END = D(pdk.MET1_VIA1_END_ENCLOSURE)   # 0.085 um, also met2's end enclosure of via1
VIA1_SIDE = D(pdk.MET1_VIA1_ENCLOSURE)
VIA2_BELOW = D(pdk.MET2_VIA2_END_ENCLOSURE)
VIA2_BELOW_SIDE = D(pdk.MET2_VIA2_ENCLOSURE)
VIA2_ABOVE = D(pdk.MET3_VIA2_ENCLOSURE)
MET3_SPACE = D(pdk.MET3_SPACE)
OVERLAP = 100               # a wire runs this far into the port it joins
COLUMN_GAP = 500            # between the last line column and the AMUX
LOAD_GAP = 1000             # between the AMUX and the loads, where the output pins leave
PIN_STUB = 500              # from a strip's or the buffer's lower edge to the block's edge
STRAP = 1000                # met2 straps of AVDD and the buffer's VSS, and the DVDD bus
RISER = 2000                # met2 of the VSS risers beside the strips
RISER_GAP = 1000            # from a strip's end to its VSS riser
JOG = 500                   # from the buffer's top edge to the phases' via2
TIE = 500                   # met1 ties between rings
TIES = 6                    # ties on each side of the core
AVDD_STRAPS = 4


def read_sizes(path=device.SIZES):
    keys = (dac_core.read_sizes(path).keys() | amux.KEYS | load.KEYS | clock_buffer.KEYS | driver_strip.KEYS)
    return device.read_sizes(tuple(sorted(keys)), path)


# READING THE PLACED CELLS
def ports(layout, cell, trans=db.Trans()):
    """{text: (layer, point)} of a cell's own labels on met1 to met3, in the frame of trans."""
    found = dac_core.labels(layout, cell, (pdk.MET1_LABEL, pdk.MET2_LABEL, pdk.MET3_LABEL))
    return {text: (layer, trans * point) for text, (layer, point) in found.items()}


def metal(layout, cell, layer, trans=db.Trans()):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged().transformed(trans)


def piece(region, point):
    found = region.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    if found.is_empty():
        raise ValueError(f"no metal under ({point.x}, {point.y}) nm")
    return found


def across(region, point, horizontal):
    """(low, high) of the metal under point along a line through it, horizontal or vertical."""
    shape = piece(region, point)
    box = shape.bbox()
    line = db.Box(box.left, point.y - 1, box.right, point.y + 1) if horizontal else \
        db.Box(point.x - 1, box.bottom, point.x + 1, box.top)
    for polygon in (shape & db.Region(line)).merged().each():
        span = polygon.bbox()
        low, high = (span.left, span.right) if horizontal else (span.bottom, span.top)
        if low <= (point.x if horizontal else point.y) <= high:
            return low, high
    raise ValueError(f"no metal along a line through ({point.x}, {point.y}) nm")


def edge_width(region, point, edge):
    """Width of the wire under a port label where it meets the cell's edge at y = edge."""
    low, high = across(region, db.Point(point.x, edge + (1 if edge < point.y else -1)), True)
    return high - low, (low + high) // 2


# CUTS
def cuts(shapes, layer, box, size, space, end, side=None, needed=1, what="cuts"):
    """An array of square cuts inside box, end from its left and right edges and side from its lower and
    upper edges; raises ValueError when fewer than needed fit."""
    side = end if side is None else side
    xs = row(box.left + end, box.right - end, size, space)
    ys = row(box.bottom + side, box.top - side, size, space)
    if len(xs) * len(ys) < needed:
        raise ValueError(f"{what}: {len(xs) * len(ys)} cuts fit in {box}, {needed} needed")
    for x in xs:
        for y in ys:
            shapes.add(layer, x, y, x + size, y + size)
    return len(xs) * len(ys)


def via1s(shapes, box, needed=1, what="via1"):
    return cuts(shapes, pdk.VIA1, box, VIA1, D(pdk.VIA1_SPACE), VIA1_END, VIA1_SIDE, needed, what)


def via1s_upright(shapes, box, needed=1, what="via1"):
    return cuts(shapes, pdk.VIA1, box, VIA1, D(pdk.VIA1_SPACE), VIA1_SIDE, VIA1_END, needed, what)


def via2s(shapes, box, needed=1, what="via2"):
    return cuts(shapes, pdk.VIA2, box, VIA2, D(pdk.VIA2_SPACE), max(VIA2_BELOW, VIA2_ABOVE), None, needed, what)


def landing(shapes, box, what):
    """A met1 pad of a strap's width on a thin rail where it meets a met2 strap, with its via1s."""
    middle = (box.bottom + box.top) // 2
    pad = db.Box(box.left, min(box.bottom, middle - STRAP // 4), box.right, max(box.top, middle + STRAP // 4))
    shapes.add(pdk.MET1, *edges(pad))
    shapes.add(pdk.MET2, *edges(pad))
    via1s(shapes, pad, 2, what)


def count(current, per_cut):
    return math.ceil(current / per_cut - 1e-9)


def box_of(x0, y0, x1, y1):
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


class Route:
    """Boxes per layer of one side's wiring, so that B's can be drawn as A's mirror image."""

    def __init__(self):
        self.boxes = []

    def add(self, layer, box):
        self.boxes.append((layer, box))

    def draw(self, shapes, trans=db.Trans()):
        for layer, box in self.boxes:
            shapes.add(layer, *edges(trans * box))


def draw(layout, sizes=None):
    """The core in the middle, the AMUX and the loads on its axis at the right, inside a P+ ring to VSS
    and an N-well ring to AVDD; A's driver strip and the clock buffer below the rings, B's strip above."""
    core = dac_core.draw(layout, sizes)
    mux = amux.draw(layout, sizes)
    loads = load.draw(layout, sizes)
    buffer = clock_buffer.draw(layout, sizes)
    strip = driver_strip.draw(layout, sizes)
    top = layout.create_cell(NAME)
    shapes = Shapes()

    # CORE at the origin; the block's axis is its lines' axis
    core_box = core.bbox()
    core_ports = ports(layout, core)
    core_met2 = metal(layout, core, pdk.MET2)
    core_met3 = metal(layout, core, pdk.MET3)
    y = {name: core_ports[name][1].y for name in ("A_P", "A_N", "B_P", "B_N")}
    axis = (y["A_P"] + y["B_P"]) // 2
    if y["A_P"] + y["B_P"] != 2 * axis or y["A_N"] + y["B_N"] != 2 * axis:
        raise ValueError(f"the core's A and B lines do not mirror about one axis: {y}")
    if core_box.bottom + core_box.top != 2 * axis:
        raise ValueError(f"the core's outline {core_box} is not centred on its lines' axis {axis} nm")
    mirror = db.Trans(db.Trans.M0, 0, 2 * axis)

    # LINE COLUMNS right of the core, the line nearer the axis in the nearer column
    lines = sorted(("P", "N"), key=lambda line: axis - y[f"A_{line}"])
    widths = {}
    for line in lines:
        point = core_ports[f"A_{line}"][1]
        low, high = across(core_met3, db.Point(core_box.right - 1, point.y), False)
        widths[line] = (low, high)
        mirrored = across(core_met3, db.Point(core_box.right - 1, 2 * axis - point.y), False)
        if mirrored != (2 * axis - high, 2 * axis - low):
            raise ValueError(f"the core's B_{line} line is no mirror image of A_{line}")
    geometry = amux.Amux(amux.read_sizes() if sizes is None else sizes)
    lane = geometry.lane_width
    column = snap_up(max(max(high - low for low, high in widths.values()),
                         2 * VIA2 + D(pdk.VIA2_SPACE) + 2 * VIA2_ABOVE, geometry.trunk_width))
    column += column % (2 * GRID)
    columns = {line: core_box.right + MET3_SPACE + column // 2 + index * (column + MET3_SPACE)
               for index, line in enumerate(lines)}

    # AMUX on the axis
    mux_box = mux.bbox()
    if (mux_box.bottom + mux_box.top) % 2:
        raise ValueError("the AMUX's height is an odd number of nm, so it cannot be centred on the axis")
    mux_left = max(columns.values()) + column // 2 + COLUMN_GAP
    mux_trans = db.Trans(mux_left - mux_box.left, axis - (mux_box.bottom + mux_box.top) // 2)
    mux_placed = mux_trans * mux_box
    top.insert(db.CellInstArray(mux.cell_index(), mux_trans))
    mux_ports = ports(layout, mux, mux_trans)
    mux_centre = mux_placed.center()
    lanes = {net: sorted(mux_centre.y + bottom for bottom in bottoms) for net, bottoms in geometry.lanes_of().items()}
    for net in amux.LINES + amux.OUTPUTS:
        if not any(bottom + lane // 2 == mux_ports[net][1].y for bottom in lanes[net]):
            raise ValueError(f"the AMUX's {net} label lies on none of the lanes its geometry gives")

    # LINES: A's below the axis into A's lower lanes, B's their mirror image
    route = Route()
    needed = count(LINE_CURRENT, amux.VIA2_CURRENT)
    for line in lines:
        low, high = widths[line]
        x = columns[line]
        bottom = lanes[f"A_{line}"][0]
        if bottom + lane > axis:
            raise ValueError(f"A_{line}'s lowest AMUX lane is not below the axis")
        route.add(pdk.MET3, db.Box(core_box.right - OVERLAP, low, x + column // 2, high))
        route.add(pdk.MET3, db.Box(x - column // 2, low, x + column // 2, bottom + lane))
        route.add(pdk.MET2, db.Box(x - column // 2, bottom, mux_placed.left + OVERLAP, bottom + lane))
        via2s(shapes, db.Box(x - column // 2, bottom, x + column // 2, bottom + lane), needed, f"A_{line}")
        via2s(shapes, mirror * db.Box(x - column // 2, bottom, x + column // 2, bottom + lane), needed, f"B_{line}")
        if mirror * db.Box(0, bottom, 1, bottom + lane) != db.Box(0, lanes[f"B_{line}"][-1], 1,
                                                                   lanes[f"B_{line}"][-1] + lane):
            raise ValueError(f"B_{line}'s highest AMUX lane is no mirror image of A_{line}'s lowest")
    route.draw(shapes)
    route.draw(shapes, mirror)

    # LOADS turned a quarter clockwise right of the AMUX, their ports facing it
    load_box = loads.bbox()
    if load_box.width() % 2:
        raise ValueError("the loads' width is an odd number of nm, so they cannot be centred on the axis")
    turn = db.Trans(db.Trans.R270, 0, 0)
    turned = turn * load_box
    load_left = mux_placed.right + LOAD_GAP
    load_trans = db.Trans(load_left - turned.left, axis - (turned.bottom + turned.top) // 2) * turn
    load_placed = load_trans * load_box
    top.insert(db.CellInstArray(loads.cell_index(), load_trans))
    load_ports = ports(layout, loads)
    load_met1 = metal(layout, loads, pdk.MET1)

    def bar(net):
        """The placed box of a load port's bar, from the metal under its label."""
        point = load_ports[net][1]
        left, right = across(load_met1, point, True)
        bottom, top_edge = across(load_met1, point, False)
        return load_trans * db.Box(left, bottom, right, top_edge)

    needed = count(LINE_CURRENT, amux.VIA1_CURRENT)
    for net in amux.OUTPUTS:
        target = bar(net)
        for bottom in lanes[net]:
            if bottom - VIA1_SIDE < target.bottom or bottom + lane + VIA1_SIDE > target.top:
                raise ValueError(f"the AMUX's {net} lane at {bottom} nm misses the loads' {net} bar {target}")
            shapes.add(pdk.MET2, mux_placed.right - OVERLAP, bottom, target.right, bottom + lane)
            via1s(shapes, db.Box(target.left, bottom, target.right, bottom + lane), needed, f"{net} into the loads")

    # RINGS round the analog part
    content = db.Box(core_box.left, core_box.bottom, load_placed.right, core_box.top)
    if not content.contains(mux_placed.p1) or not content.contains(mux_placed.p2) or \
            load_placed.bottom < content.bottom or load_placed.top > content.top:
        raise ValueError("the AMUX or the loads reach past the core's height")
    ptap = guard_ring.ring(shapes, content, "ptap", "VSS")
    nwell = guard_ring.ring(shapes, ptap.outer, "nwell", "AVDD")
    ring_met1 = 2 * guard_ring.MET1_HALF

    # STRIPS AND BUFFER below the rings for A, the strip mirrored above them for B
    strip_box = strip.bbox()
    buffer_box = buffer.bbox()
    band_top = min(nwell.outer.bottom, 2 * axis - nwell.outer.top)
    band_bottom = band_top - max(strip_box.height(), buffer_box.height())
    strip_ports = ports(layout, strip)
    dx = core_ports[f"A{CELLS[0]}_GP"][1].x - strip_ports[f"GP{CELLS[0]}"][1].x
    strip_trans = db.Trans(dx, band_bottom - strip_box.bottom)
    strip_placed = strip_trans * strip_box
    top.insert(db.CellInstArray(strip.cell_index(), strip_trans))
    top.insert(db.CellInstArray(strip.cell_index(), mirror * strip_trans))
    strip_met1 = metal(layout, strip, pdk.MET1, strip_trans)
    strip_met2 = metal(layout, strip, pdk.MET2, strip_trans)
    strip_ports = ports(layout, strip, strip_trans)

    mux_pha, mux_phb = mux_ports["PHA"][1], mux_ports["PHB"][1]
    middle = (mux_pha.x + mux_phb.x) // 2
    if (mux_pha.x + mux_phb.x) % (2 * GRID):
        raise ValueError("the AMUX's phases have no middle on the grid")
    flip = db.Trans(db.Trans.M90, 0, 0)
    flipped = flip * buffer_box
    buffer_trans = db.Trans(0, band_bottom - flipped.bottom) * flip
    buffer_ports = ports(layout, buffer, buffer_trans)
    if (buffer_ports["PHA"][1].x + buffer_ports["PHB"][1].x) % (2 * GRID):
        raise ValueError("the clock buffer's phases have no middle on the grid")
    shift = middle - (buffer_ports["PHA"][1].x + buffer_ports["PHB"][1].x) // 2
    buffer_trans = db.Trans(shift, 0) * buffer_trans
    buffer_placed = buffer_trans * buffer_box
    top.insert(db.CellInstArray(buffer.cell_index(), buffer_trans))
    buffer_ports = ports(layout, buffer, buffer_trans)
    buffer_met1 = metal(layout, buffer, pdk.MET1, buffer_trans)
    buffer_met2 = metal(layout, buffer, pdk.MET2, buffer_trans)
    if buffer_placed.left < strip_placed.right + RISER_GAP + STRAP:
        raise ValueError(f"the clock buffer at {buffer_placed} comes too near A's strip at {strip_placed}")
    if (buffer_ports["PHA"][1].x < buffer_ports["PHB"][1].x) != (mux_pha.x < mux_phb.x):
        raise ValueError("the buffer's phases leave in the other order from the AMUX's")

    # OUTLINE
    bottom_edge = band_bottom - PIN_STUB
    top_edge = 2 * axis - bottom_edge
    left_edge = nwell.outer.left - STRAP
    right_edge = nwell.outer.right
    outline = db.Box(left_edge, bottom_edge, right_edge, top_edge)

    # GATES straight from each strip's top edge to the core
    side_a = Route()
    for cell in CELLS:
        for gate in ("GP", "GN"):
            point = core_ports[f"A{cell}_{gate}"][1]
            width, x = edge_width(core_met2, point, core_box.bottom)
            strip_point = strip_ports[f"{gate}{cell}"][1]
            strip_width, strip_x = edge_width(strip_met2, strip_point, strip_placed.top)
            if strip_x != x:
                raise ValueError(f"the strip's {gate}{cell} at {strip_x} nm does not meet the core's A{cell}_{gate} "
                                 f"at {x} nm")
            side_a.add(pdk.MET2, db.Box(x - width // 2, strip_placed.top, x + width - width // 2,
                                        core_box.bottom + OVERLAP))
            side_a.add(pdk.MET2, db.Box(x - strip_width // 2, strip_placed.top - OVERLAP,
                                        x + strip_width - strip_width // 2, strip_placed.top))

    # DATA down to the block's edges
    for cell in CELLS:
        point = strip_ports[f"D{cell}"][1]
        width, x = edge_width(strip_met2, point, strip_placed.bottom)
        stub = db.Box(x - width // 2, bottom_edge, x + width - width // 2, strip_placed.bottom + OVERLAP)
        side_a.add(pdk.MET2, stub)
        shapes.label(pdk.MET2_LABEL, data_pin("A", cell), x, bottom_edge + width // 2)
        shapes.label(pdk.MET2_LABEL, data_pin("B", cell), x, top_edge - width // 2)

    # SUPPLIES of the strips: DVDD left to the bus, VSS up to the P+ ring
    def rail(region, name, placed, labelled, end):
        """Bottom and top of a supply rail where it meets the cell's end at x = end."""
        point = labelled[name][1]
        left, right = across(region, point, True)
        if left > placed.left or right < placed.right:
            raise ValueError(f"the {name} rail does not run the whole length of {placed}")
        inward = 1 if end == placed.left else -1
        return across(region, db.Point(end + inward, point.y), False)

    dvdd_low, dvdd_high = rail(strip_met1, "DVDD", strip_placed, strip_ports, strip_placed.left)
    if rail(strip_met1, "DVDD", strip_placed, strip_ports, strip_placed.right) != (dvdd_low, dvdd_high):
        raise ValueError("the strip's DVDD rail is not level from end to end")
    vss_low, vss_high = rail(strip_met1, "VSS", strip_placed, strip_ports, strip_placed.left)
    riser = strip_placed.left - RISER_GAP - RISER // 2
    side_a.add(pdk.MET1, db.Box(left_edge, dvdd_low, strip_placed.left + OVERLAP, dvdd_high))
    side_a.add(pdk.MET1, db.Box(riser - RISER // 2, vss_low, strip_placed.left + OVERLAP, vss_high))
    side_a.add(pdk.MET2, db.Box(left_edge, dvdd_low, left_edge + STRAP, axis))
    side_a.draw(shapes)
    side_a.draw(shapes, mirror)
    for trans in (db.Trans(), mirror):
        landing(shapes, trans * db.Box(left_edge, dvdd_low, left_edge + STRAP, dvdd_high), "DVDD bus")
        landing(shapes, trans * db.Box(riser - RISER // 2, vss_low, riser + RISER // 2, vss_high), "strip VSS")
    shapes.label(pdk.MET2_LABEL, "DVDD", left_edge + STRAP // 2, axis)

    # VSS: a riser from each edge over the N-well ring to the P+ ring, tied on to the core's ring. A's
    # riser carries both sub-DACs' current to the pin.
    core_ring = piece(metal(layout, core, pdk.MET1), core_ports["VSS"][1]).bbox()
    needed = count(2 * LINE_CURRENT, amux.VIA1_CURRENT)
    for edge, ring_edge, core_edge, ring_end in (
            (bottom_edge, ptap.metal_outer.bottom, core_box.bottom, core_ring.bottom + ring_met1),
            (top_edge, ptap.metal_outer.top, core_box.top, core_ring.top - ring_met1)):
        shapes.add(pdk.MET2, *edges(box_of(riser - RISER // 2, edge, riser + RISER // 2, core_edge)))
        shapes.add(pdk.MET1, *edges(box_of(riser - RISER // 2, ring_edge, riser + RISER // 2, ring_end)))
        via1s(shapes, box_of(riser - RISER // 2, ring_edge, riser + RISER // 2, core_edge), needed, "VSS riser")
    shapes.label(pdk.MET2_LABEL, "VSS", riser, bottom_edge + STRAP // 2)

    # CLOCK BUFFER: CK down to the edge, DVDD over to A's strip, VSS up to the P+ ring
    point = buffer_ports["CK"][1]
    width, x = edge_width(buffer_met2, point, buffer_placed.bottom)
    shapes.add(pdk.MET2, x - width // 2, bottom_edge, x + width - width // 2, buffer_placed.bottom + OVERLAP)
    shapes.label(pdk.MET2_LABEL, "CK", x, bottom_edge + width // 2)

    low, high = rail(buffer_met1, "DVDD", buffer_placed, buffer_ports, buffer_placed.left)
    joint = (strip_placed.right + buffer_placed.left) // 2
    joint -= joint % GRID
    shapes.add(pdk.MET1, strip_placed.right - OVERLAP, dvdd_low, joint + STRAP // 2, dvdd_high)
    shapes.add(pdk.MET1, joint - STRAP // 2, min(low, dvdd_low), joint + STRAP // 2, max(high, dvdd_high))
    shapes.add(pdk.MET1, joint - STRAP // 2, low, buffer_placed.left + OVERLAP, high)

    low, high = rail(buffer_met1, "VSS", buffer_placed, buffer_ports, buffer_placed.right)
    ring_bottom = ptap.metal_outer.bottom
    riser = buffer_placed.right + RISER_GAP + STRAP // 2
    shapes.add(pdk.MET1, buffer_placed.right - OVERLAP, low, riser + STRAP // 2, high)
    shapes.add(pdk.MET2, riser - STRAP // 2, low, riser + STRAP // 2, ring_bottom + ring_met1)
    landing(shapes, db.Box(riser - STRAP // 2, low, riser + STRAP // 2, high), "buffer VSS")
    via1s(shapes, db.Box(riser - STRAP // 2, ring_bottom, riser + STRAP // 2, ring_bottom + ring_met1), 2,
          "buffer VSS riser")

    # PHASES: met2 from the buffer, a jog in, via2 and met3 columns up to the AMUX, as mirror images
    jog = buffer_placed.top + JOG
    pad_x, pad_y = VIA2 // 2 + VIA2_BELOW, VIA2 // 2 + VIA2_BELOW_SIDE
    mux_met3 = metal(layout, mux, pdk.MET3, mux_trans)
    for phase in ("PHA", "PHB"):
        start = buffer_ports[phase][1]
        width, x = edge_width(buffer_met2, start, buffer_placed.top)
        end = mux_ports[phase][1]
        column_width, column_x = edge_width(mux_met3, end, mux_placed.bottom)
        shapes.add(pdk.MET2, x - width // 2, buffer_placed.top - OVERLAP, x + width - width // 2, jog + pad_y)
        shapes.add(pdk.MET2, min(x - width // 2, column_x - pad_x), jog - pad_y,
                   max(x + width - width // 2, column_x + pad_x), jog + pad_y)
        shapes.add(pdk.VIA2, column_x - VIA2 // 2, jog - VIA2 // 2, column_x + VIA2 // 2, jog + VIA2 // 2)
        shapes.add(pdk.MET3, column_x - column_width // 2, jog - VIA2 // 2 - VIA2_ABOVE,
                   column_x + column_width - column_width // 2, mux_placed.bottom + OVERLAP)

    # OUTPUT PINS in met3 from the upper lanes to the right edge
    gap_x = mux_placed.right + LOAD_GAP // 2
    for net in ("OUTP", "OUTN"):
        bottom = lanes[net][-1]
        centre = bottom + lane // 2
        via2s(shapes, db.Box(gap_x - VIA2 // 2 - VIA2_BELOW, bottom, gap_x + VIA2 // 2 + VIA2_BELOW, bottom + lane))
        shapes.add(pdk.MET3, gap_x - VIA2 // 2 - VIA2_ABOVE, bottom, right_edge, bottom + lane)
        shapes.label(pdk.MET3_LABEL, net, right_edge - lane // 2, centre)

    # AVDD: straps from the loads' top bar over the rings to the right edge, tied to the N-well ring
    avdd = bar("AVDD")
    needed = count(AVDD_CURRENT / AVDD_STRAPS, amux.VIA1_CURRENT)
    ring_right = nwell.metal_outer.right - ring_met1
    centres = []
    for index in range(AVDD_STRAPS):
        centre = avdd.bottom + (2 * index + 1) * avdd.height() // (2 * AVDD_STRAPS)
        centre -= centre % GRID
        centres.append(centre)
        strap = db.Box(avdd.left, centre - STRAP // 2, right_edge, centre + STRAP // 2)
        shapes.add(pdk.MET2, *edges(strap))
        via1s(shapes, db.Box(avdd.left, strap.bottom, avdd.right, strap.top), needed, "AVDD into the loads")
        via1s_upright(shapes, db.Box(ring_right, strap.bottom, ring_right + ring_met1, strap.top), 1, "AVDD ring")
    shapes.label(pdk.MET2_LABEL, "AVDD", right_edge - STRAP // 2, centres[0])

    # The core's AVDD down to the N-well ring
    point = core_ports["AVDD"][1]
    width, x = edge_width(core_met2, point, core_box.bottom)
    ring_bottom_n = nwell.metal_outer.bottom
    shapes.add(pdk.MET2, x - width // 2, ring_bottom_n, x + width - width // 2, core_box.bottom + OVERLAP)
    via1s(shapes, db.Box(x - width // 2, ring_bottom_n, x + width - width // 2, ring_bottom_n + ring_met1), 1,
          "core AVDD")

    # IREF out at the left edge on the core's met3
    point = core_ports["IREF"][1]
    low, high = across(core_met3, db.Point(core_box.left + 1, point.y), False)
    shapes.add(pdk.MET3, left_edge, low, core_box.left + OVERLAP, high)
    shapes.label(pdk.MET3_LABEL, "IREF", left_edge + (high - low) // 2, (low + high) // 2)

    # VSS: ties from the core's, the AMUX's and the loads' rings to the block's P+ ring
    inner = ptap.metal_inner
    for index in range(TIES):
        y_tie = core_ring.bottom + (index + 1) * core_ring.height() // (TIES + 1)
        y_tie -= y_tie % GRID
        shapes.add(pdk.MET1, inner.left - ring_met1, y_tie - TIE // 2, core_ring.left + ring_met1, y_tie + TIE // 2)
        x_tie = core_ring.left + (index + 1) * core_ring.width() // (TIES + 1)
        x_tie -= x_tie % GRID
        shapes.add(pdk.MET1, x_tie - TIE // 2, inner.bottom - ring_met1, x_tie + TIE // 2, core_ring.bottom + ring_met1)
        shapes.add(pdk.MET1, x_tie - TIE // 2, core_ring.top - ring_met1, x_tie + TIE // 2, inner.top + ring_met1)

    mux_met1 = metal(layout, mux, pdk.MET1, mux_trans)
    low_rail = piece(mux_met1, mux_ports["VSS"][1]).bbox()
    for rail_box in (low_rail, mirror * low_rail):
        if piece(mux_met1, rail_box.center()).bbox() != rail_box:
            raise ValueError("the AMUX's VSS rails are not mirror images about the axis")
        shapes.add(pdk.MET1, core_ring.right - ring_met1, rail_box.bottom, rail_box.left + OVERLAP, rail_box.top)

    load_ring = piece(metal(layout, loads, pdk.MET1, load_trans), load_trans * load_ports["VSS"][1]).bbox()
    for index in range(TIES):
        y_tie = load_ring.bottom + (index + 1) * load_ring.height() // (TIES + 1)
        y_tie -= y_tie % GRID
        shapes.add(pdk.MET1, load_ring.right - ring_met1, y_tie - TIE // 2, inner.right + ring_met1, y_tie + TIE // 2)

    top.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    shapes.add(pdk.BOUNDARY, *edges(outline))
    shapes.write(layout, top)
    return top


def write(path, sizes=None):
    return device.write_layout(path, draw, sizes)
