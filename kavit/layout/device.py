import math
import tomllib
from pathlib import Path

import klayout.db as db

from kavit import pdk

D = pdk.to_dbu
GRID = D(pdk.GRID)
SIZES = Path(__file__).resolve().parents[1] / "sizes.toml"


def write_layout(path, draw, *args):
    """A new layout at the kit's grid, drawn by draw(layout, *args), written to path."""
    layout = db.Layout()
    layout.dbu = pdk.DBU
    draw(layout, *args)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def require(sizes, keys, holder="sizes have"):
    """Raise ValueError unless sizes holds every key."""
    missing = [key for key in keys if key not in sizes]
    if missing:
        raise ValueError(f"{holder} no {', '.join(missing)}")


def read_sizes(keys, path=SIZES):
    """The named keys of the sizes file written by python -m kavit.sizing."""
    with open(path, "rb") as file:
        sizes = tomllib.load(file)
    require(sizes, keys, f"{path} has")
    return {key: sizes[key] for key in keys}


def snap_down(value):
    return value // GRID * GRID


def snap_up(value):
    return -(-value // GRID) * GRID


def length_for_area(area, width):
    """The shortest grid length in nm that gives a shape width nm wide an area of area um2."""
    return snap_up(math.ceil(round(area / pdk.DBU**2) / width))


# Poly contact pads are one grid step over the li1 minimum area
PAD_HALF = max(D(pdk.LICON_SIZE) // 2 + D(pdk.LI_LICON_ENCLOSURE),
               length_for_area(pdk.LI_AREA, D(pdk.LICON_SIZE)) // 2 + GRID)


def npc_box(xs, y):
    """NPC over poly contacts centred on xs with lower edge y, widened to the kit's minimum."""
    half = D(pdk.LICON_SIZE) // 2
    enclosure = D(pdk.NPC_LICON_ENCLOSURE)
    box = db.Box(min(xs) - half - enclosure, y - enclosure, max(xs) + half + enclosure,
                 y + D(pdk.LICON_SIZE) + enclosure)
    shortfall = D(pdk.NPC_WIDTH) - box.width()
    if shortfall > 0:
        box = box.enlarged(snap_up(-(-shortfall // 2)), 0)
    return box


def row(start, stop, size, space):
    """Lower edges of cuts of one size and space, centred in [start, stop], on the grid."""
    count = (stop - start - size) // (size + space) + 1
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = snap_down(start + (stop - start - span) // 2)
    return [first + index * (size + space) for index in range(count)]


def edges(box):
    return box.left, box.bottom, box.right, box.top


class Shapes:
    """Regions per layer in nm, merged when written to a cell."""

    def __init__(self):
        self.regions = {}
        self.labels = []

    def add(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty box on {layer[0]}/{layer[1]}: ({left}, {bottom}) ({right}, {top})")
        self.regions.setdefault(layer, db.Region()).insert(db.Box(left, bottom, right, top))

    def add_region(self, layer, region):
        self.regions.setdefault(layer, db.Region()).insert(region)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def write(self, layout, cell, dx=0, dy=0):
        for layer, region in self.regions.items():
            # Cuts stay as drawn, every other layer is merged
            shapes = region if layer in (pdk.LICON, pdk.MCON) else region.merged()
            cell.shapes(layout.layer(*layer)).insert(shapes.moved(dx, dy))
        for layer, text, x, y in self.labels:
            cell.shapes(layout.layer(*layer)).insert(db.Text(text, x + dx, y + dy))


# CHECKS
def fingers_count(fingers):
    if isinstance(fingers, float) and fingers.is_integer():
        fingers = int(fingers)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a whole number of at least 1, got {fingers!r}")
    return fingers


def check_size(width, length, fingers):
    """Raise ValueError on a total width, length (um) or finger count that the kit or the grid refuses."""
    fingers = fingers_count(fingers)
    for name, value in (("width", width), ("length", length)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise ValueError(f"{name} must be a positive number of um, got {value!r}")
        if not pdk.on_grid(value):
            raise ValueError(f"{name} {value} um is off the {pdk.GRID} um grid")
    finger_width = width / fingers
    if not pdk.on_grid(finger_width):
        raise ValueError(f"finger width {width} um / {fingers} = {finger_width:g} um is off the {pdk.GRID} um grid")
    if finger_width < pdk.GATE_WIDTH - 1e-9:
        raise ValueError(f"finger width {finger_width:g} um is below the kit minimum of {pdk.GATE_WIDTH} um (difftap.2)")
    if length < pdk.POLY_WIDTH - 1e-9:
        raise ValueError(f"length {length} um is below the kit minimum of {pdk.POLY_WIDTH} um (poly.1a)")
    return fingers


# DEVICE ROWS
class Row:
    """Single-finger devices side by side on one diffusion of width W, strip 0 centred on x = 0.

    Gate k lies between strips k and k + 1. The row draws diffusion, contacts and li1 only. The cell
    draws the poly, the implants and, for pfets, the N-well, and decides which strips share a net.
    """

    def __init__(self, width, length, gates):
        check_size(width, length, 1)
        if isinstance(gates, bool) or not isinstance(gates, int) or gates < 1:
            raise ValueError(f"gates must be a whole number of at least 1, got {gates!r}")
        licon = D(pdk.LICON_SIZE)
        gate_space = D(pdk.LICON_GATE_SPACE)
        self.finger_width = D(width)
        self.length = D(length)
        self.half_licon = licon // 2
        self.pitch = self.length + 2 * gate_space + licon
        self.strips = [index * self.pitch for index in range(gates + 1)]
        self.gates = [x + self.half_licon + gate_space for x in self.strips[:-1]]
        self.end = max(self.half_licon + D(pdk.DIFF_LICON_ENCLOSURE),
                       D(pdk.DIFF_GATE_EXTENSION) - self.half_licon - gate_space)
        self.diff = db.Box(-self.end, 0, self.strips[-1] + self.end, self.finger_width)

        end_enclosure = D(pdk.DIFF_LICON_END_ENCLOSURE)
        self.contacts = row(end_enclosure, self.finger_width - end_enclosure, licon, D(pdk.LICON_SPACE))
        if not self.contacts:
            raise ValueError(f"finger width {width:g} um holds no diffusion contact")
        self.strip_bottom = self.contacts[0] - D(pdk.LI_LICON_ENCLOSURE)
        self.strip_top = self.contacts[-1] + licon + D(pdk.LI_LICON_ENCLOSURE)

    def gate_middle(self, index):
        return self.gates[index] + self.length // 2

    def draw(self, shapes, dx, dy, reach=None):
        """Draw at (dx, dy) nm; reach maps a strip index to the y (cell nm) that its li1 runs to."""
        reach = reach or {}
        licon = D(pdk.LICON_SIZE)
        shapes.add(pdk.DIFF, *edges(self.diff.moved(dx, dy)))
        for index, x in enumerate(self.strips):
            for y in self.contacts:
                shapes.add(pdk.LICON, dx + x - self.half_licon, dy + y, dx + x + self.half_licon, dy + y + licon)
            bottom, top = dy + self.strip_bottom, dy + self.strip_top
            target = reach.get(index)
            if target is not None:
                bottom, top = min(bottom, target), max(top, target)
            shapes.add(pdk.LI, dx + x - self.half_licon, bottom, dx + x + self.half_licon, top)


# NFET
class Nfet(Row):
    """An nfet_01v8 of total width W in local nm: diffusion from y = 0 up to W / nf, strip 0 centred on x = 0.

    Strips run source, drain, source, ... from the left. The gates join in a poly bar on gate_side
    ("bottom" or "top"). The strips of the kind named by crossing leave the device across that bar in
    li1, so the poly contacts sit beside the strips of the other kind. contact_space (nm) holds the poly
    contacts at least that far from the diffusion, which a pfet under psdm needs (licon.9).
    """

    def __init__(self, width, length, fingers, gate_side="bottom", crossing="source", contact_space=0):
        fingers = check_size(width, length, fingers)
        if gate_side not in ("bottom", "top"):
            raise ValueError(f"gate_side must be bottom or top, got {gate_side!r}")
        if crossing not in ("source", "drain"):
            raise ValueError(f"crossing must be source or drain, got {crossing!r}")
        super().__init__(width / fingers, length, fingers)
        self.fingers = fingers
        self.gate_side = gate_side
        self.crossing = crossing
        licon = D(pdk.LICON_SIZE)

        # Gate contact row
        source_crosses = crossing == "source"
        self.contact_strips = [i for i in range(fingers + 1) if (i % 2 == 0) != source_crosses]
        npc = D(pdk.NPC_LICON_ENCLOSURE)
        if gate_side == "bottom":
            top = min(-D(pdk.POLY_LICON_DIFF_SPACE),
                      -D(pdk.NPC_GATE_SPACE) - npc,
                      self.strip_bottom - D(pdk.LI_SPACE),
                      self.contacts[0] - D(pdk.LICON_NPC_SPACE) - npc,
                      -contact_space)
            self.gate_contact_y = top - licon
        else:
            self.gate_contact_y = max(self.finger_width + D(pdk.POLY_LICON_DIFF_SPACE),
                                      self.finger_width + D(pdk.NPC_GATE_SPACE) + npc,
                                      self.strip_top + D(pdk.LI_SPACE),
                                      self.contacts[-1] + licon + D(pdk.LICON_NPC_SPACE) + npc,
                                      self.finger_width + contact_space)

        # Poly bar, NPC and li1 pads
        contact_xs = [self.strips[i] for i in self.contact_strips]
        poly_enclosure = D(pdk.POLY_LICON_ENCLOSURE)
        poly_end = D(pdk.POLY_LICON_END_ENCLOSURE)
        self.bar = db.Box(
            min(self.gates[0], contact_xs[0] - self.half_licon - poly_end),
            self.gate_contact_y - poly_enclosure,
            max(self.gates[-1] + self.length, contact_xs[-1] + self.half_licon + poly_end),
            self.gate_contact_y + licon + poly_enclosure)
        self.npc = npc_box(contact_xs, self.gate_contact_y)
        self.pad_half = PAD_HALF

    def kind(self, index):
        return "source" if index % 2 == 0 else "drain"

    def strip_xs(self, kind):
        return [x for index, x in enumerate(self.strips) if self.kind(index) == kind]

    def middle(self):
        """Offset that puts the device's middle on x = 0, on the grid."""
        return -snap_down(self.strips[-1] // 2)

    def gate_contacts(self):
        """Bounding box of the poly contacts."""
        xs = [self.strips[i] for i in self.contact_strips]
        return db.Box(xs[0] - self.half_licon, self.gate_contact_y, xs[-1] + self.half_licon,
                      self.gate_contact_y + D(pdk.LICON_SIZE))

    def extent(self):
        box = self.diff + self.bar + self.npc
        return box + db.Box(self.strips[0] - self.pad_half, self.gate_contact_y,
                            self.strips[-1] + self.pad_half, self.gate_contact_y + D(pdk.LICON_SIZE))

    def draw(self, shapes, dx, dy, reach=None):
        """Draw at (dx, dy) nm; reach maps "source" or "drain" to the y each such strip's li1 runs to."""
        reach = reach or {}
        licon = D(pdk.LICON_SIZE)
        super().draw(shapes, dx, dy, {index: reach[self.kind(index)] for index in range(len(self.strips))
                                      if self.kind(index) in reach})

        # Gates
        for x in self.gates:
            if self.gate_side == "bottom":
                bottom, top = self.bar.bottom, self.finger_width + D(pdk.POLY_GATE_EXTENSION)
            else:
                bottom, top = -D(pdk.POLY_GATE_EXTENSION), self.bar.top
            shapes.add(pdk.POLY, dx + x, dy + bottom, dx + x + self.length, dy + top)
        shapes.add(pdk.POLY, *edges(self.bar.moved(dx, dy)))
        shapes.add(pdk.NPC, *edges(self.npc.moved(dx, dy)))

        # Gate contacts up to mcon
        y = dy + self.gate_contact_y
        for index in self.contact_strips:
            x = dx + self.strips[index]
            shapes.add(pdk.LICON, x - self.half_licon, y, x + self.half_licon, y + licon)
            shapes.add(pdk.MCON, x - self.half_licon, y, x + self.half_licon, y + licon)
            shapes.add(pdk.LI, x - self.pad_half, y, x + self.pad_half, y + licon)

    def strap_span(self, dy):
        """Bottom and top (nm) of a met1 strap over the gate contacts of a device drawn at dy."""
        enclosure = D(pdk.MET1_MCON_ENCLOSURE)
        return dy + self.gate_contact_y - enclosure, dy + self.gate_contact_y + D(pdk.MCON_SIZE) + enclosure


# TAPS
TAP_WIDTH = D(pdk.LICON_SIZE) + 2 * D(pdk.DIFF_LICON_ENCLOSURE)

# The N+ and P+ implants meet this far inside the ring's inner edge
IMPLANT_SPLIT = max(D(pdk.PSDM_TAP_ENCLOSURE), D(pdk.OPPOSITE_IMPLANT_SPACE))

# Closest N+ diffusion to the ring's inner edge
DIFF_TAP_SPACE = max(D(pdk.DIFF_SPACE), IMPLANT_SPLIT + D(pdk.NSDM_DIFF_ENCLOSURE),
                     IMPLANT_SPLIT + D(pdk.OPPOSITE_IMPLANT_SPACE))


def tap_ring(shapes, outline, margin):
    """A P+ tap ring set in by margin from outline, with li1 all round and met1 rails on the top and bottom sides.

    Returns the inner edge of the tap and the rails as {"bottom": (y0, y1), "top": (y0, y1)}.
    """
    licon = D(pdk.LICON_SIZE)
    licon_space = D(pdk.LICON_SPACE)
    side = D(pdk.DIFF_LICON_ENCLOSURE)
    along = D(pdk.TAP_LICON_END_ENCLOSURE)
    outer = outline.enlarged(-margin, -margin)
    inner = outer.enlarged(-TAP_WIDTH, -TAP_WIDTH)
    if inner.empty():
        raise ValueError("outline too small for a tap ring")

    shapes.add_region(pdk.TAP, db.Region(outer) - db.Region(inner))
    shapes.add_region(pdk.PSDM, db.Region(outline) - db.Region(inner.enlarged(-IMPLANT_SPLIT, -IMPLANT_SPLIT)))
    shapes.add_region(pdk.LI, db.Region(outer.enlarged(-side, -side)) - db.Region(inner.enlarged(side, side)))

    # Tap contacts, off the corners
    bottom_row = outer.bottom + side
    top_row = outer.top - side - licon
    for x in row(outer.left + along, outer.right - along, licon, licon_space):
        for y in (bottom_row, top_row):
            shapes.add(pdk.LICON, x, y, x + licon, y + licon)
    for y in row(bottom_row + licon + licon_space, top_row - licon_space, licon, licon_space):
        for x in (outer.left + side, outer.right - side - licon):
            shapes.add(pdk.LICON, x, y, x + licon, y + licon)

    # Met1 rails, edge to edge so that abutting cells share them
    mcon = D(pdk.MCON_SIZE)
    enclosure = D(pdk.MET1_MCON_ENCLOSURE)
    rails = {}
    for name, y in (("bottom", bottom_row), ("top", top_row)):
        for x in row(outer.left + side, outer.right - side, mcon, D(pdk.MCON_SPACE)):
            shapes.add(pdk.MCON, x, y, x + mcon, y + mcon)
        rails[name] = (y - enclosure, y + mcon + enclosure)
        shapes.add(pdk.MET1, outline.left, y - enclosure, outline.right, y + mcon + enclosure)
    return inner, rails


def tap_ring_rows(bottom, margin):
    """Where a ring whose outline starts at y = bottom puts its li1 and its met1 rail: (li top, rail top)."""
    side = D(pdk.DIFF_LICON_ENCLOSURE)
    li_top = bottom + margin + side + D(pdk.LICON_SIZE)
    return li_top, li_top + D(pdk.MET1_MCON_ENCLOSURE)


def nsdm_inside(shapes, inner):
    """N+ implant over the whole ring interior, butting the ring's P+ implant."""
    shapes.add(pdk.NSDM, *edges(inner.enlarged(-IMPLANT_SPLIT, -IMPLANT_SPLIT)))


# MET1
def mcon_at(shapes, x, y):
    """An mcon centred on (x, y)."""
    half = D(pdk.MCON_SIZE) // 2
    shapes.add(pdk.MCON, x - half, y - half, x + half, y + half)


def met1_pad(shapes, xs, y):
    """Mcons with lower edge y centred on each x, under one met1 pad of at least the minimum area."""
    mcon = D(pdk.MCON_SIZE)
    half = mcon // 2
    enclosure = D(pdk.MET1_MCON_ENCLOSURE)
    end = D(pdk.MET1_MCON_END_ENCLOSURE)
    for x in xs:
        shapes.add(pdk.MCON, x - half, y, x + half, y + mcon)
    height = mcon + 2 * enclosure
    left, right = min(xs) - half - end, max(xs) + half + end
    shortfall = length_for_area(pdk.MET1_AREA, height) - (right - left)
    if shortfall > 0:
        grow = snap_up(-(-shortfall // 2))
        left, right = left - grow, right + grow
    box = db.Box(left, y - enclosure, right, y + mcon + enclosure)
    shapes.add(pdk.MET1, *edges(box))
    return box


# TAP ROWS
def tap_row(shapes, outline, bottom, margin):
    """A straight tap from margin inside the outline's sides, lower edge at y = bottom, with li1 along it and a met1 rail edge to edge.

    The implant, and the N-well for an N+ tap, are the cell's. Returns the tap box, the li1 box and the rail as (y0, y1).
    """
    licon = D(pdk.LICON_SIZE)
    side = D(pdk.DIFF_LICON_ENCLOSURE)
    tap = db.Box(outline.left + margin, bottom, outline.right - margin, bottom + TAP_WIDTH)
    if tap.width() < licon + 2 * D(pdk.TAP_LICON_END_ENCLOSURE):
        raise ValueError("outline too narrow for a tap row")
    li = tap.enlarged(-side, -side)
    shapes.add(pdk.TAP, *edges(tap))
    shapes.add(pdk.LI, *edges(li))

    y = bottom + side
    along = D(pdk.TAP_LICON_END_ENCLOSURE)
    for x in row(tap.left + along, tap.right - along, licon, D(pdk.LICON_SPACE)):
        shapes.add(pdk.LICON, x, y, x + licon, y + licon)

    mcon = D(pdk.MCON_SIZE)
    enclosure = D(pdk.MET1_MCON_ENCLOSURE)
    for x in row(li.left, li.right, mcon, D(pdk.MCON_SPACE)):
        shapes.add(pdk.MCON, x, y, x + mcon, y + mcon)
    rail = (y - enclosure, y + mcon + enclosure)
    shapes.add(pdk.MET1, outline.left, rail[0], outline.right, rail[1])
    return tap, li, rail
