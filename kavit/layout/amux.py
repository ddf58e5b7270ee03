import math

import klayout.db as db

from kavit import pdk
from kavit.layout import device, switch_pair
from kavit.layout.device import D, DIFF_TAP_SPACE, IMPLANT_SPLIT, TAP_WIDTH, Row, Shapes, check_size, edges, npc_box, nsdm_inside, row, snap_down, snap_up, tap_ring

NAME = "kavit_amux"
PORTS = ("A_P", "A_N", "B_P", "B_N", "OUTP", "OUTN", "DUMPP", "DUMPN", "PHA", "PHB", "VSS")
SIZES = device.SIZES
KEYS = ("amux_w", "amux_l")
FINGERS = 10  # per switch, half in each of its two rows

# Switches as (drain, gate, source); the schematic names them M1 to M8 in this order
SWITCHES = (("OUTP", "PHA", "A_P"), ("OUTN", "PHA", "A_N"), ("DUMPP", "PHB", "A_P"), ("DUMPN", "PHB", "A_N"),
            ("OUTP", "PHB", "B_P"), ("OUTN", "PHB", "B_N"), ("DUMPP", "PHA", "B_P"), ("DUMPN", "PHA", "B_N"))
LINES = ("A_P", "B_P", "A_N", "B_N")
OUTPUTS = ("OUTP", "DUMPP", "OUTN", "DUMPN")

# The lower half is the upper half mirrored about y = 0 with A and B, and PHA and PHB, exchanged
SWAP = {"A_P": "B_P", "B_P": "A_P", "A_N": "B_N", "B_N": "A_N", "PHA": "PHB", "PHB": "PHA"}

# Strips of the upper rows from the left, repeating; the gate between strips k and k + 1 is PHA for even k
STRIPS = {"P": ("A_P", "OUTP", "B_P", "DUMPP"), "N": ("A_N", "OUTN", "B_N", "DUMPN")}

# CURRENT
SWITCH_CURRENT = 1.0        # mA, a sub-DAC's full scale through one switch
MET1_CURRENT_DENSITY = 2.8  # mA/um, Iavg_max at Tj = 90 C, sky130_fd_sc_hd techlef
MET2_CURRENT_DENSITY = 2.8  # mA/um, the same
MET3_CURRENT_DENSITY = 6.8  # mA/um, the same
MCON_CURRENT = 0.36         # mA per cut, the same
VIA1_CURRENT = 0.29         # mA per cut, the same
VIA2_CURRENT = 0.48         # mA per cut, the same

# ROUTING, nm
VIA1 = D(pdk.VIA1_SIZE)
VIA2 = D(pdk.VIA2_SIZE)
MCON = D(pdk.MCON_SIZE)
STRAP_HALF = max(MCON // 2 + D(pdk.MET1_MCON_ENCLOSURE), VIA1 // 2 + D(pdk.MET1_VIA1_ENCLOSURE))
VIA1_REACH = VIA1 // 2 + D(pdk.MET1_VIA1_END_ENCLOSURE)
STACK_HALF = max(VIA1 // 2 + D(pdk.MET2_VIA1_END_ENCLOSURE), VIA2 // 2 + D(pdk.MET2_VIA2_END_ENCLOSURE))
COLUMN_HALF = VIA2 // 2 + D(pdk.MET3_VIA2_ENCLOSURE)


def read_sizes(path=SIZES):
    return device.read_sizes(KEYS, path)


def check_fingers(fingers):
    fingers = device.fingers_count(fingers)
    if fingers % 2:
        raise ValueError(f"fingers must be even, half in each row of a switch, got {fingers}")
    return fingers


def carried(width, density):
    """mA that a wire of width nm carries at a density in mA/um."""
    return width * pdk.DBU * density


class Amux:
    """Geometry of the eight switches in nm, centred on (0, 0).

    The upper half holds row P1 on top and row N1 below it. Each row repeats the strips of STRIPS, so
    every strip is shared by two switches and the gates alternate PHA and PHB. In P1 the PHA gates
    rise to a bar along its top and the PHB gates fall to a bar shared with N1, whose rows mirror P1's
    about that bar. N1's PHA gates fall to a bar next to the axis. Every strip carries a met1 strip
    up to one of four met2 lanes across its row.
    """

    def __init__(self, sizes, fingers=FINGERS):
        device.require(sizes, KEYS)
        width, length = sizes["amux_w"], sizes["amux_l"]
        self.fingers = check_fingers(fingers)
        check_size(width, length, self.fingers)
        self.per_row = self.fingers // 2
        self.device = Row(width / self.fingers, length, 4 * self.per_row)
        self.finger_width = self.device.finger_width
        self.finger_current = SWITCH_CURRENT / self.fingers
        licon = D(pdk.LICON_SIZE)
        self.licon = licon
        shift = -self.device.strips[2 * self.per_row]
        self.xs = [x + shift for x in self.device.strips]
        self.gates = [x + shift for x in self.device.gates]

        # S/D met1 strips over the li1 strips
        self.mcons = row(self.device.strip_bottom, self.device.strip_top, MCON, D(pdk.MCON_SPACE))
        if not self.mcons:
            raise ValueError("finger too short for an mcon")
        self.strip_half = STRAP_HALF
        self.m1_bottom = self.mcons[0] - D(pdk.MET1_MCON_END_ENCLOSURE)
        self.m1_top = self.mcons[-1] + MCON + D(pdk.MET1_MCON_END_ENCLOSURE)
        strip_current = 2 * self.finger_current
        if carried(2 * self.strip_half, MET1_CURRENT_DENSITY) < strip_current - 1e-9:
            raise ValueError(f"a met1 strip of {2 * self.strip_half * pdk.DBU:g} um carries "
                             f"{carried(2 * self.strip_half, MET1_CURRENT_DENSITY):.3g} mA, less than the "
                             f"{strip_current:.3g} mA of two fingers")
        if len(self.mcons) * MCON_CURRENT < strip_current - 1e-9:
            raise ValueError(f"{len(self.mcons)} mcons carry less than the {strip_current:.3g} mA of two fingers")
        if VIA1_CURRENT < strip_current - 1e-9:
            raise ValueError(f"one via1 carries less than the {strip_current:.3g} mA of two fingers")

        # Four met2 lanes per row, each sized for a whole switch's current
        space = D(pdk.MET2_SPACE)
        # Twice a grid width, so that the via1 in a lane's middle stays on the grid
        self.lane_width = 2 * snap_down((self.m1_top - self.m1_bottom - 3 * space) // 8)
        lane_ma = carried(self.lane_width, MET2_CURRENT_DENSITY)
        if lane_ma < SWITCH_CURRENT - 1e-9:
            raise ValueError(f"a met2 lane of {self.lane_width * pdk.DBU:g} um carries {lane_ma:.3g} mA, "
                             f"less than the {SWITCH_CURRENT:g} mA of a switch")
        if self.lane_width < 2 * VIA1_REACH:
            raise ValueError("met2 lanes too narrow for a via1")
        self.lanes = [self.m1_bottom + k * (self.lane_width + space) for k in range(4)]

        # Gate bars: gap from a diffusion edge to the licons of the bar beyond it
        npc = D(pdk.NPC_LICON_ENCLOSURE)
        fw = self.finger_width
        self.gap = snap_up(max(
            D(pdk.POLY_LICON_DIFF_SPACE),
            D(pdk.NPC_GATE_SPACE) + npc,
            D(pdk.POLY_GATE_EXTENSION) + D(pdk.POLY_SPACE) + D(pdk.POLY_LICON_ENCLOSURE),
            max(self.device.strip_top - fw, -self.device.strip_bottom) + D(pdk.LI_SPACE),
            max(self.device.contacts[-1] + licon - fw, -self.device.contacts[0]) + D(pdk.LICON_NPC_SPACE) + npc,
            max(self.m1_top - fw, -self.m1_bottom) + D(pdk.MET1_SPACE) + STRAP_HALF - licon // 2,
            max(self.lanes[-1] + self.lane_width - fw, -self.lanes[0]) + D(pdk.MET2_SPACE) + STACK_HALF - licon // 2))
        self.axis = snap_up(max(
            -(-D(pdk.NPC_SPACE) // 2) + npc,
            -(-D(pdk.POLY_SPACE) // 2) + D(pdk.POLY_LICON_ENCLOSURE),
            -(-D(pdk.LI_SPACE) // 2),
            -(-D(pdk.MET1_SPACE) // 2) + STRAP_HALF - licon // 2))

        # Upper half from the axis: N1's bar, N1, the shared bar, P1, P1's bar
        self.n_bottom = self.axis + licon + self.gap
        self.shared = self.n_bottom + fw + self.gap
        self.p_bottom = self.shared + licon + self.gap
        self.top_bar = self.p_bottom + fw + self.gap
        self.bars = [(self.axis, "PHA"), (self.shared, "PHB"), (self.top_bar, "PHA")]

        # Phase columns either side of x = 0, over the rows
        self.column = snap_up(-(-(2 * COLUMN_HALF + D(pdk.MET3_SPACE)) // 2))
        self.phase_x = {"PHA": -self.column, "PHB": self.column}

        # Trunks, via2 arrays where a lane crosses a trunk
        enclosure = D(pdk.MET2_VIA2_ENCLOSURE)
        self.via2_rows = row(enclosure, self.lane_width - enclosure, VIA2, D(pdk.VIA2_SPACE))
        if not self.via2_rows:
            raise ValueError("met2 lanes too narrow for a via2")
        needed = math.ceil(SWITCH_CURRENT / VIA2_CURRENT - 1e-9)
        columns = -(-needed // len(self.via2_rows))
        self.trunk_width = snap_up(max(columns * VIA2 + (columns - 1) * D(pdk.VIA2_SPACE) + 2 * D(pdk.MET3_VIA2_ENCLOSURE),
                                       D(pdk.MET3_WIDTH), math.ceil(SWITCH_CURRENT / MET3_CURRENT_DENSITY / pdk.DBU)))
        pitch = self.trunk_width + D(pdk.MET3_SPACE)
        first = self.column + COLUMN_HALF + D(pdk.MET3_SPACE)
        self.trunks = {}
        for index, (line, output) in enumerate(zip(LINES, OUTPUTS)):
            self.trunks[line] = -(first + index * pitch + self.trunk_width)
            self.trunks[output] = first + index * pitch

    def rows(self):
        """(kind, diffusion bottom, strips listed from the bottom lane up, phase that rises) of the upper rows."""
        p, n = STRIPS["P"], STRIPS["N"]
        return [("P", self.p_bottom, p, "PHA"), ("N", self.n_bottom, n[::-1], "PHB")]

    def net(self, kind, k):
        return STRIPS[kind][k % 4]

    def phase(self, j):
        return "PHA" if j % 2 == 0 else "PHB"

    def draw_row(self, shapes, kind, bottom, order, rising):
        """One row: diffusion, poly fingers, li1, mcons, met1 strips and via1 to the lanes."""
        fw = self.finger_width
        self.device.draw(shapes, self.xs[0] - self.device.strips[0], bottom)
        poly_end = D(pdk.POLY_GATE_EXTENSION)
        bar_half = self.licon // 2 + D(pdk.POLY_LICON_ENCLOSURE)
        above = bottom + fw + self.gap + self.licon // 2 + bar_half
        below = bottom - self.gap - self.licon // 2 - bar_half
        for j, x in enumerate(self.gates):
            if self.phase(j) == rising:
                shapes.add(pdk.POLY, x, bottom - poly_end, x + self.device.length, above)
            else:
                shapes.add(pdk.POLY, x, below, x + self.device.length, bottom + fw + poly_end)

        for k, x in enumerate(self.xs):
            for y in self.mcons:
                shapes.add(pdk.MCON, x - MCON // 2, bottom + y, x + MCON // 2, bottom + y + MCON)
            shapes.add(pdk.MET1, x - self.strip_half, bottom + self.m1_bottom, x + self.strip_half, bottom + self.m1_top)
            lane = bottom + self.lanes[order.index(self.net(kind, k))] + self.lane_width // 2
            shapes.add(pdk.VIA1, x - VIA1 // 2, lane - VIA1 // 2, x + VIA1 // 2, lane + VIA1 // 2)

    def draw_bar(self, shapes, y, phase):
        """Poly bar with licons at its lower edge y, li1 over them, mcons and a met1 strap."""
        gates = [x for j, x in enumerate(self.gates) if self.phase(j) == phase]
        enclosure = D(pdk.POLY_LICON_ENCLOSURE)
        left, right = gates[0], gates[-1] + self.device.length
        end = D(pdk.POLY_LICON_END_ENCLOSURE)
        xs = row(left + end, right - end, self.licon, D(pdk.LICON_SPACE))
        shapes.add(pdk.POLY, left, y - enclosure, right, y + self.licon + enclosure)
        for x in xs:
            shapes.add(pdk.LICON, x, y, x + self.licon, y + self.licon)
        li_left, li_right = xs[0] - D(pdk.LI_LICON_ENCLOSURE), xs[-1] + self.licon + D(pdk.LI_LICON_ENCLOSURE)
        shapes.add(pdk.LI, li_left, y, li_right, y + self.licon)
        shapes.add(pdk.NPC, *edges(npc_box([x + self.licon // 2 for x in xs], y)))
        mcons = row(li_left, li_right, MCON, D(pdk.MCON_SPACE))
        for x in mcons:
            shapes.add(pdk.MCON, x, y, x + MCON, y + MCON)
        centre = y + self.licon // 2
        shapes.add(pdk.MET1, mcons[0] - D(pdk.MET1_MCON_END_ENCLOSURE), centre - STRAP_HALF,
                   mcons[-1] + MCON + D(pdk.MET1_MCON_END_ENCLOSURE), centre + STRAP_HALF)

    def draw_half(self, shapes):
        for kind, bottom, order, rising in self.rows():
            self.draw_row(shapes, kind, bottom, order, rising)
        for y, phase in self.bars:
            self.draw_bar(shapes, y, phase)

    def straps(self):
        """Centre y and phase of every gate strap, both halves."""
        upper = [(y + self.licon // 2, phase) for y, phase in self.bars]
        return upper + [(-y, SWAP[phase]) for y, phase in upper]

    def lanes_of(self):
        """Bottom y of every lane, both halves, by net."""
        found = {}
        for kind, bottom, order, _ in self.rows():
            for index, net in enumerate(order):
                lane = bottom + self.lanes[index]
                found.setdefault(net, []).append(lane)
                found.setdefault(SWAP.get(net, net), []).append(-lane - self.lane_width)
        return found

    def strip_ends(self):
        return self.xs[0] - VIA1_REACH, self.xs[-1] + VIA1_REACH


def clearance(shapes, layer, space):
    return switch_pair.clearance(shapes, layer, space)


def stack(shapes, x, y):
    """Via1, met2 pad and via2 centred on (x, y)."""
    shapes.add(pdk.VIA1, x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)
    shapes.add(pdk.MET2, x - STACK_HALF, y - STACK_HALF, x + STACK_HALF, y + STACK_HALF)
    shapes.add(pdk.VIA2, x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)


def draw(layout, sizes=None, fingers=FINGERS):
    """The eight AMUX switches inside a P+ tap ring, as a new top cell."""
    sizes = read_sizes() if sizes is None else sizes
    amux = Amux(sizes, fingers)

    # Upper half as drawn, lower half its mirror image about y = 0
    inside, half = Shapes(), Shapes()
    amux.draw_half(half)
    mirror = db.Trans(db.Trans.M0)
    for layer, region in half.regions.items():
        inside.add_region(layer, region)
        inside.add_region(layer, region.transformed(mirror))

    # RING: inner edge clear of the devices and their met1, and round the trunks
    side = D(pdk.DIFF_LICON_ENCLOSURE)
    ring_rail = TAP_WIDTH - side - D(pdk.LICON_SIZE) - D(pdk.MET1_MCON_ENCLOSURE)
    contact_tap = max(D(pdk.POLY_LICON_DIFF_SPACE), D(pdk.POLY_LICON_PSDM_SPACE) + IMPLANT_SPLIT)
    spaces = {
        pdk.DIFF: DIFF_TAP_SPACE,
        pdk.POLY: D(pdk.POLY_TAP_SPACE),
        pdk.LICON: contact_tap,
        pdk.NPC: D(pdk.LICON_NPC_SPACE) - side,
        pdk.LI: D(pdk.LI_SPACE) - side,
        pdk.MET1: D(pdk.MET1_SPACE) - ring_rail,
    }
    needs = [clearance(inside, layer, space) for layer, space in spaces.items()]
    trunk_reach = max(abs(x) for x in amux.trunks.values()) + amux.trunk_width
    inner_x = snap_up(max([x for x, _ in needs] + [trunk_reach]))
    inner_y = snap_up(max(y for _, y in needs))
    margin = max(snap_up(-(-D(pdk.DIFF_SPACE) // 2)), D(pdk.PSDM_TAP_ENCLOSURE))
    half_width = inner_x + TAP_WIDTH + margin
    half_height = inner_y + TAP_WIDTH + margin
    outline = db.Box(-half_width, -half_height, half_width, half_height)

    shapes = Shapes()
    inner, ring_rails = tap_ring(shapes, outline, margin)
    nsdm_inside(shapes, inner)
    shapes.add(pdk.BOUNDARY, *edges(outline))
    for layer, region in inside.regions.items():
        shapes.add_region(layer, region)

    # LANES: lines out to the left edge, outputs out to the right edge
    left, right = amux.strip_ends()
    lanes = amux.lanes_of()
    for net, bottoms in lanes.items():
        start, stop = (outline.left, right) if net in LINES else (left, outline.right)
        for bottom in bottoms:
            shapes.add(pdk.MET2, start, bottom, stop, bottom + amux.lane_width)

    # TRUNKS join each net's lanes in met3 through via2 arrays
    enclosure = D(pdk.MET3_VIA2_ENCLOSURE)
    for net, x in amux.trunks.items():
        bottoms = lanes[net]
        xs = row(x + enclosure, x + amux.trunk_width - enclosure, VIA2, D(pdk.VIA2_SPACE))
        for bottom in bottoms:
            for cut_y in amux.via2_rows:
                for cut_x in xs:
                    shapes.add(pdk.VIA2, cut_x, bottom + cut_y, cut_x + VIA2, bottom + cut_y + VIA2)
        low = min(bottoms) + amux.via2_rows[0] - enclosure
        high = max(bottoms) + amux.via2_rows[-1] + VIA2 + enclosure
        shapes.add(pdk.MET3, x, low, x + amux.trunk_width, high)

    # PHASES: a met3 column each, from above the highest strap down to the bottom edge
    # Both columns span the same height, so that PHA and PHB carry the same metal
    straps = amux.straps()
    top = max(y for y, _ in straps) + COLUMN_HALF
    for phase, x in amux.phase_x.items():
        for y, owner in straps:
            if owner == phase:
                stack(shapes, x, y)
        shapes.add(pdk.MET3, x - COLUMN_HALF, outline.bottom, x + COLUMN_HALF, top)
        shapes.label(pdk.MET3_LABEL, phase, x, outline.bottom + COLUMN_HALF)

    # Port labels, A's lines and the outputs on the upper lanes, B's lines on their mirror images
    middle = amux.lane_width // 2
    for net in LINES:
        bottom = max(lanes[net]) if net.startswith("A") else min(lanes[net])
        shapes.label(pdk.MET2_LABEL, net, outline.left + middle, bottom + middle)
    for net in OUTPUTS:
        shapes.label(pdk.MET2_LABEL, net, outline.right - middle, max(lanes[net]) + middle)
    shapes.label(pdk.MET1_LABEL, "VSS", 0, sum(ring_rails["bottom"]) // 2)

    cell = layout.create_cell(NAME)
    shapes.write(layout, cell, dx=half_width, dy=half_height)
    return cell


def write(path, sizes=None, fingers=FINGERS):
    return device.write_layout(path, draw, sizes, fingers)
