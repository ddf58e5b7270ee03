
import klayout.db as db

from kavit import pdk
from kavit.layout import device
from kavit.layout.device import D, DIFF_TAP_SPACE, IMPLANT_SPLIT, PAD_HALF, TAP_WIDTH, Row, Shapes, check_size, edges, npc_box, nsdm_inside, snap_up, tap_ring

WEIGHTS = (1, 2, 4, 8)
PORTS = ("CS", "DP", "DN", "GP", "GN", "VSS")
SIZES = device.SIZES
KEYS = ("switch_w_per_unit", "switch_l")


def name(weight):
    return f"kavit_switch_pair_w{weight}"


def check_weight(weight):
    if isinstance(weight, bool) or not isinstance(weight, int) or weight not in WEIGHTS:
        raise ValueError(f"weight must be one of {', '.join(map(str, WEIGHTS))}, got {weight!r}")
    return weight


def read_sizes(path=SIZES):
    return device.read_sizes(KEYS, path)


class Quad:
    """Geometry of the quad in nm, centred on (0, 0).

    The top row is drain | gate | source | gate | drain around a shared source strip on x = 0, with
    weight fingers of switch_w_per_unit / 2 in each half: the N switch on the left with its gate bar
    above the row, the P switch on the right with its gate bar below. The lower half of the cell is
    the upper half mirrored about y = 0 with N and P exchanged, so both switches see the same wiring.
    Sources (even strips) run in li1 from row to row over the CS rail on y = 0, and no drain crosses
    a gate bar.
    """

    def __init__(self, weight, sizes):
        self.weight = check_weight(weight)
        device.require(sizes, KEYS)
        per_unit, length = sizes["switch_w_per_unit"], sizes["switch_l"]
        if isinstance(per_unit, bool) or not isinstance(per_unit, (int, float)) or per_unit <= 0:
            raise ValueError(f"switch_w_per_unit must be a positive number of um, got {per_unit!r}")
        if not pdk.on_grid(per_unit / 2):
            raise ValueError(f"switch_w_per_unit {per_unit} um gives fingers of {per_unit / 2:g} um, "
                             f"off the {pdk.GRID} um grid")
        if per_unit / 2 < pdk.GATE_WIDTH - 1e-9:
            raise ValueError(f"switch_w_per_unit {per_unit} um gives fingers of {per_unit / 2:g} um, "
                             f"below the kit minimum of {pdk.GATE_WIDTH} um (difftap.2)")
        check_size(weight * per_unit / 2, length, weight)

        licon = D(pdk.LICON_SIZE)
        npc = D(pdk.NPC_LICON_ENCLOSURE)
        finger = Row(per_unit / 2, length, 1)
        self.licon = licon
        self.half_licon = finger.half_licon
        self.length = finger.length
        self.finger_width = finger.finger_width
        self.pitch = finger.pitch
        self.end = finger.end
        self.contacts = finger.contacts
        self.strip_bottom = finger.strip_bottom
        self.strip_top = finger.strip_top
        self.pad_half = PAD_HALF
        if self.pitch - self.pad_half - self.half_licon < D(pdk.LI_SPACE):
            raise ValueError("gate contact pads too close to the source strips")

        # Rails take an mcon or a via1
        self.rail_half = max(self.half_licon + D(pdk.MET1_MCON_ENCLOSURE),
                             D(pdk.VIA1_SIZE) // 2 + D(pdk.MET1_VIA1_ENCLOSURE))
        self.rail_pitch = 2 * self.rail_half + D(pdk.MET1_SPACE)
        self.mcon_reach = self.half_licon + D(pdk.MET1_MCON_END_ENCLOSURE)
        self.via_reach = D(pdk.VIA1_SIZE) // 2 + D(pdk.MET1_VIA1_END_ENCLOSURE)

        # MIDDLE: CS rail on y = 0, then the DN rail (left) and the GP bar and strap (right)
        self.level = self.rail_pitch
        self.p_ks = [k for k in range(1, weight + 1, 2)]
        self.n_ks = [-k for k in self.p_ks]
        self.bar_half = self.half_licon + D(pdk.POLY_LICON_ENCLOSURE)
        contact_top = self.level + self.half_licon
        self.middle = snap_up(max(
            contact_top + D(pdk.POLY_LICON_DIFF_SPACE),
            contact_top + npc + D(pdk.NPC_GATE_SPACE),
            contact_top + D(pdk.LI_SPACE) - self.strip_bottom,
            contact_top + npc + D(pdk.LICON_NPC_SPACE) - self.contacts[0],
            D(pdk.DIFF_SPACE) // 2))
        end = self.half_licon + D(pdk.POLY_LICON_END_ENCLOSURE)
        self.gp_bar = db.Box(min(self.gate(0)[0], self.p_ks[0] * self.pitch - end), self.level - self.bar_half,
                             max(self.gate(weight - 1)[1], self.p_ks[-1] * self.pitch + end), self.level + self.bar_half)
        if self.gp_bar.left - D(pdk.POLY_SPACE) < self.gate(-1)[1]:
            raise ValueError("GP bar too close to the N fingers")

        # TOP: GN bar over the N half, its strap, then the DP rail
        top = self.middle + self.finger_width
        rise = [D(pdk.POLY_LICON_DIFF_SPACE),
                D(pdk.NPC_GATE_SPACE) + npc,
                self.strip_top - self.finger_width + D(pdk.LI_SPACE),
                self.contacts[-1] + licon - self.finger_width + D(pdk.LICON_NPC_SPACE) + npc]
        self.gn_contact = top + snap_up(max(rise))
        self.gn_bar = db.Box(min(self.gate(-weight)[0], self.n_ks[-1] * self.pitch - end),
                             self.gn_contact - D(pdk.POLY_LICON_ENCLOSURE),
                             max(self.gate(-1)[1], self.n_ks[0] * self.pitch + end),
                             self.gn_contact + licon + D(pdk.POLY_LICON_ENCLOSURE))
        if self.gn_bar.right + D(pdk.POLY_SPACE) > self.gate(0)[0]:
            raise ValueError("GN bar too close to the P fingers")
        self.gn_strap = self.gn_contact + self.half_licon
        self.dp_rail = self.gn_strap + self.rail_pitch

        # Met2 columns sit half a pitch off the strips, clear of every mcon
        inner = snap_up(3 * self.pitch // 2)
        self.columns = {"DN": -inner, "DP": -inner - self.pitch, "GP": inner, "GN": inner + self.pitch}
        self.rail_end = max(weight * self.pitch + self.mcon_reach, inner + self.pitch + self.via_reach)
        self.split = self.pitch - self.mcon_reach
        if inner - self.via_reach < self.split:
            raise ValueError("met2 column too close to the middle of the quad")
        if self.pitch - D(pdk.VIA1_SIZE) - 2 * D(pdk.MET2_VIA1_ENCLOSURE) < D(pdk.MET2_SPACE):
            raise ValueError("met2 columns too close to each other")

    def gate(self, k):
        """Left and right edge of the gate right of strip k."""
        left = k * self.pitch + self.half_licon + D(pdk.LICON_GATE_SPACE)
        return left, left + self.length

    def strips(self):
        return range(-self.weight, self.weight + 1)

    def row(self):
        """Diffusion of the top row."""
        reach = self.weight * self.pitch + self.end
        return db.Box(-reach, self.middle, reach, self.middle + self.finger_width)

    def contact(self, shapes, x, y):
        """Poly contact under an mcon, with its li1 pad; y is the licon's lower edge."""
        left, right = x - self.half_licon, x + self.half_licon
        shapes.add(pdk.LICON, left, y, right, y + self.licon)
        shapes.add(pdk.MCON, left, y, right, y + self.licon)
        shapes.add(pdk.LI, x - self.pad_half, y, x + self.pad_half, y + self.licon)


    def rail(self, shapes, centre, left, right, ks=()):
        shapes.add(pdk.MET1, left, centre - self.rail_half, right, centre + self.rail_half)
        for k in ks:
            x = k * self.pitch
            shapes.add(pdk.MCON, x - self.half_licon, centre - self.half_licon, x + self.half_licon, centre + self.half_licon)

    def draw_half(self, shapes):
        """Upper half: top row, its two gate bars, the DN and DP rails and the GN and GP straps."""
        diff = self.row()
        bottom, top = diff.bottom, diff.top
        shapes.add(pdk.DIFF, *edges(diff))

        # Gates, N up into the GN bar, P down into the GP bar
        poly_end = D(pdk.POLY_GATE_EXTENSION)
        for k in range(-self.weight, self.weight):
            left, right = self.gate(k)
            if k < 0:
                shapes.add(pdk.POLY, left, bottom - poly_end, right, self.gn_bar.top)
            else:
                shapes.add(pdk.POLY, left, self.gp_bar.bottom, right, top + poly_end)
        shapes.add(pdk.POLY, *edges(self.gn_bar))
        shapes.add(pdk.POLY, *edges(self.gp_bar))

        # Strips: sources down to y = 0, N drains down to the DN rail, P drains up to the DP rail
        for k in self.strips():
            x = k * self.pitch
            left, right = x - self.half_licon, x + self.half_licon
            for y in self.contacts:
                shapes.add(pdk.LICON, left, bottom + y, right, bottom + y + self.licon)
            if k % 2 == 0:
                shapes.add(pdk.LI, left, 0, right, bottom + self.strip_top)
            elif k < 0:
                shapes.add(pdk.LI, left, self.level - self.half_licon, right, bottom + self.strip_top)
            else:
                shapes.add(pdk.LI, left, bottom + self.strip_bottom, right, self.dp_rail + self.half_licon)

        # Gate contacts beside the drains, away from where each drain runs
        for k in self.p_ks:
            self.contact(shapes, k * self.pitch, self.level - self.half_licon)
        for k in self.n_ks:
            self.contact(shapes, k * self.pitch, self.gn_contact)
        shapes.add(pdk.NPC, *edges(npc_box([k * self.pitch for k in self.p_ks], self.level - self.half_licon)))
        shapes.add(pdk.NPC, *edges(npc_box([k * self.pitch for k in self.n_ks], self.gn_contact)))

        # Rails and straps
        self.rail(shapes, self.level, -self.rail_end, -self.split, self.n_ks)
        self.rail(shapes, self.level, self.split, self.rail_end)
        # The GN strap reaches over the P half only as far as its column, to keep off the P drains
        reach = self.columns["GN"] + self.via_reach
        self.rail(shapes, self.gn_strap, -self.rail_end, reach)
        self.rail(shapes, self.dp_rail, -reach, self.rail_end, self.p_ks)

    def draw_middle(self, shapes):
        self.rail(shapes, 0, -self.rail_end, self.rail_end, [k for k in self.strips() if k % 2 == 0])

    def ends(self):
        """Upper and lower rail of each net's met2 column."""
        return {"DN": (self.level, -self.dp_rail), "DP": (self.dp_rail, -self.level),
                "GP": (self.level, -self.gn_strap), "GN": (self.gn_strap, -self.level)}

    def draw_columns(self, shapes):
        via = D(pdk.VIA1_SIZE) // 2
        side = via + D(pdk.MET2_VIA1_ENCLOSURE)
        end = via + D(pdk.MET2_VIA1_END_ENCLOSURE)
        for net, (upper, lower) in self.ends().items():
            x = self.columns[net]
            for y in (upper, lower):
                shapes.add(pdk.VIA1, x - via, y - via, x + via, y + via)
            shapes.add(pdk.MET2, x - side, lower - end, x + side, upper + end)


def clearance(shapes, layer, space):
    """Half width and half height that the ring's inner edge needs around one layer."""
    region = shapes.regions.get(layer)
    if region is None or region.is_empty():
        return 0, 0
    box = region.bbox()
    return max(-box.left, box.right) + space, max(-box.bottom, box.top) + space


def draw(layout, weight, sizes=None):
    """The switch pair of one weight inside a P+ tap ring, as a new top cell."""
    sizes = read_sizes() if sizes is None else sizes
    quad = Quad(weight, sizes)

    # Upper half as drawn, lower half its mirror image about y = 0
    inside, half = Shapes(), Shapes()
    quad.draw_half(half)
    mirror = db.Trans(db.Trans.M0)
    for layer, region in half.regions.items():
        inside.add_region(layer, region)
        inside.add_region(layer, region.transformed(mirror))
    quad.draw_middle(inside)
    quad.draw_columns(inside)

    # RING: inner edge clear of everything inside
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
    inner_x = snap_up(max(x for x, _ in needs))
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

    # Port labels, DN and GP on the upper middle rails, DP and GN on the lower ones
    labels = {"CS": (0, 0), "DN": (quad.columns["DN"], quad.level), "GP": (quad.columns["GP"], quad.level),
              "DP": (quad.columns["DP"], -quad.level), "GN": (quad.columns["GN"], -quad.level),
              "VSS": (0, sum(ring_rails["bottom"]) // 2)}
    for text, (x, y) in labels.items():
        shapes.label(pdk.MET1_LABEL, text, x, y)

    cell = layout.create_cell(name(weight))
    shapes.write(layout, cell, dx=half_width, dy=half_height)
    return cell


def write(path, weight, sizes=None):
    return device.write_layout(path, draw, weight, sizes)


class Cell:
    """One weight, as kavit.layout.CELLS holds it."""

    def __init__(self, weight):
        self.weight = check_weight(weight)
        self.NAME = name(weight)

    def write(self, path, sizes=None):
        return write(path, self.weight, sizes)


CELLS = {name(weight): Cell(weight) for weight in WEIGHTS}
