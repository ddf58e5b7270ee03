from dataclasses import dataclass

import klayout.db as db

from kavit import pdk
from kavit.layout.device import D, GRID, edges, snap_down, snap_up

KINDS = ("ptap", "nwell")
SIDES = ("bottom", "top", "left", "right")

# Half widths of the loops about the contact centre line. The tap and li1 enclose every contact by
# their along-run enclosure on both sides, so a contact on a corner needs no pad.
TAP_HALF = D(pdk.LICON_SIZE) // 2 + D(pdk.TAP_LICON_END_ENCLOSURE)
LI_HALF = D(pdk.LICON_SIZE) // 2 + D(pdk.LI_LICON_ENCLOSURE)
MET1_HALF = D(pdk.MCON_SIZE) // 2 + D(pdk.MET1_MCON_END_ENCLOSURE)
TAP_WIDTH = 2 * TAP_HALF

LICON_PITCH = D(pdk.LICON_SIZE) + D(pdk.LICON_SPACE)
MCON_PITCH = D(pdk.MCON_SIZE) + D(pdk.MCON_SPACE)

IMPLANT = {"ptap": pdk.PSDM, "nwell": pdk.NSDM}
IMPLANT_ENCLOSURE = {"ptap": D(pdk.PSDM_TAP_ENCLOSURE), "nwell": D(pdk.NSDM_TAP_ENCLOSURE)}
WELL_ENCLOSURE = snap_up(max(D(pdk.NWELL_NTAP_ENCLOSURE), -(-(D(pdk.NWELL_WIDTH) - TAP_WIDTH) // 2)))


@dataclass(frozen=True)
class Ring:
    """Boxes in nm. The caller may draw anything outside outer and inside inside."""

    outer: db.Box
    inside: db.Box
    tap_outer: db.Box
    tap_inner: db.Box
    metal_outer: db.Box
    metal_inner: db.Box


def clearance(kind):
    """Distance in nm from the tap's edges to the nearest shape the caller may draw, on either side."""
    implant = IMPLANT_ENCLOSURE[kind]
    li_inset = TAP_HALF - LI_HALF
    met1_inset = TAP_HALF - MET1_HALF
    cut_inset = D(pdk.TAP_LICON_END_ENCLOSURE)
    space = max(
        # Front end
        D(pdk.DIFF_SPACE), D(pdk.GATE_TAP_SPACE), D(pdk.POLY_TAP_SPACE), D(pdk.POLY_LICON_DIFF_SPACE),
        # Implants
        implant + D(pdk.IMPLANT_SPACE), implant + D(pdk.OPPOSITE_IMPLANT_SPACE), implant + D(pdk.POLY_LICON_PSDM_SPACE),
        # Contacts and metal
        D(pdk.LICON_SPACE) - cut_inset, D(pdk.LICON_NPC_SPACE) - cut_inset, D(pdk.MCON_SPACE) - cut_inset,
        D(pdk.LI_SPACE) - li_inset, D(pdk.MET1_SPACE) - met1_inset)
    if kind == "ptap":
        space = max(space, D(pdk.PTAP_NWELL_SPACE))
    else:
        space = max(space, WELL_ENCLOSURE + max(D(pdk.NWELL_SPACE), D(pdk.NDIFF_NWELL_SPACE), D(pdk.PTAP_NWELL_SPACE)))
    return snap_up(space)


def check(inner, kind, net):
    if kind not in KINDS:
        raise ValueError(f"kind must be ptap or nwell, got {kind!r}")
    if not isinstance(net, str) or not net or net.split() != [net]:
        raise ValueError(f"net must be a name without spaces, got {net!r}")
    if not isinstance(inner, db.Box) or inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise ValueError(f"inner must be a klayout.db.Box of positive width and height in nm, got {inner!r}")
    if any(value % GRID for value in edges(inner)):
        raise ValueError(f"inner {inner} is off the {pdk.GRID} um grid")


def side_box(outer, width, side):
    """One side of a loop of the given width inside outer. The bottom and top sides own the corners."""
    if side == "bottom":
        return db.Box(outer.left, outer.bottom, outer.right, outer.bottom + width)
    if side == "top":
        return db.Box(outer.left, outer.top - width, outer.right, outer.top)
    if side == "left":
        return db.Box(outer.left, outer.bottom + width, outer.left + width, outer.top - width)
    return db.Box(outer.right - width, outer.bottom + width, outer.right, outer.top - width)


def centres(middle, side, pitch):
    """Cut centres on one side of the centre line, at least pitch apart; the bottom and top sides own the corners."""
    horizontal = side in ("bottom", "top")
    length = middle.width() if horizontal else middle.height()
    count = length // pitch
    step = snap_down(length // count)
    offsets = [index * step for index in range(count)] + [length] if horizontal else \
        [index * step for index in range(1, count)]
    if side == "bottom":
        return [(middle.left + offset, middle.bottom) for offset in offsets]
    if side == "top":
        return [(middle.left + offset, middle.top) for offset in offsets]
    if side == "left":
        return [(middle.left, middle.bottom + offset) for offset in offsets]
    return [(middle.right, middle.bottom + offset) for offset in offsets]


def ring(shapes, inner, kind, net):
    """Draw a closed guard ring around the box inner (nm) into shapes and return its Ring.

    kind "ptap" is a P+ tap to net (normally VSS), kind "nwell" an N-well with an N+ tap to net
    (normally AVDD). The ring keeps clearance(kind) on both sides of its tap, which meets the
    kit's spacings to any diffusion, tap, poly, contact, li1, met1, implant or N-well of the caller's.
    """
    check(inner, kind, net)
    space = clearance(kind)

    # Each side of the centre line is a whole number of contact pitches, the slack going into the clearance
    slack_x = -(inner.width() + 2 * space + TAP_WIDTH) % LICON_PITCH
    slack_y = -(inner.height() + 2 * space + TAP_WIDTH) % LICON_PITCH
    low_x, low_y = snap_down(slack_x // 2), snap_down(slack_y // 2)
    tap_inner = db.Box(inner.left - space - low_x, inner.bottom - space - low_y,
                       inner.right + space + slack_x - low_x, inner.top + space + slack_y - low_y)
    middle = tap_inner.enlarged(TAP_HALF, TAP_HALF)

    implant = IMPLANT_ENCLOSURE[kind]
    loops = [(pdk.TAP, TAP_HALF), (IMPLANT[kind], TAP_HALF + implant), (pdk.LI, LI_HALF), (pdk.MET1, MET1_HALF)]
    if kind == "nwell":
        loops.append((pdk.NWELL, TAP_HALF + WELL_ENCLOSURE))

    licon = D(pdk.LICON_SIZE) // 2
    mcon = D(pdk.MCON_SIZE) // 2
    for side in SIDES:
        for layer, half in loops:
            shapes.add(layer, *edges(side_box(middle.enlarged(half, half), 2 * half, side)))
        for x, y in centres(middle, side, LICON_PITCH):
            shapes.add(pdk.LICON, x - licon, y - licon, x + licon, y + licon)
        for x, y in centres(middle, side, MCON_PITCH):
            shapes.add(pdk.MCON, x - mcon, y - mcon, x + mcon, y + mcon)

    shapes.label(pdk.MET1_LABEL, net, middle.left + snap_down(middle.width() // 2), middle.bottom)

    tap_outer = middle.enlarged(TAP_HALF, TAP_HALF)
    return Ring(outer=tap_outer.enlarged(space, space), inside=tap_inner.enlarged(-space, -space),
                tap_outer=tap_outer, tap_inner=tap_inner,
                metal_outer=middle.enlarged(MET1_HALF, MET1_HALF), metal_inner=middle.enlarged(-MET1_HALF, -MET1_HALF))
