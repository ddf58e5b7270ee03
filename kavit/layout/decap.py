from kavit import pdk
from kavit.layout import device, guard_ring
from kavit.layout.cascode_mirror import GAP, TRACK, VIA_PAD, bbox, contact_ends, strap, strip_li, track, via
from kavit.layout.device import D, Nfet, Shapes, edges

NAME = "kavit_decap"
PORTS = ("TOP", "VSS")

# SIZE: one nfet_01v8 of FINGERS gates, each WIDTH x LENGTH um; xschem/kavit_decap.sch carries the same
WIDTH = 16.0
LENGTH = 5.6
FINGERS = 5


def size():
    return WIDTH, LENGTH, FINGERS


def check(width, length, fingers):
    """Raise ValueError on a size that the kit or the grid refuses; returns the finger count."""
    device.check_size(width, length, 1)
    return device.fingers_count(fingers)


def gate_area(width=WIDTH, length=LENGTH, fingers=FINGERS):
    """Gate area in um2."""
    return width * length * fingers


def draw(layout, width=WIDTH, length=LENGTH, fingers=FINGERS):
    """An nfet_01v8 as a capacitor, gate on TOP, source, drain and body on VSS, inside a P+ ring to VSS.

    The gates join in a poly bar below the diffusion under one met1 strap. TOP leaves the strap through
    a via1 at its left end and runs down over the ring in met2 to the bottom edge. Every diffusion strip
    runs up in li1 into the ring.
    """
    fingers = check(width, length, fingers)
    fet = Nfet(width * fingers, length, fingers, gate_side="bottom", crossing="source")

    # DEVICE, the TOP column one gap left of it
    shapes = Shapes()
    top_x = 0
    fet_x = top_x + VIA_PAD // 2 + GAP - fet.extent().left
    fet.draw(shapes, fet_x, 0)
    top_y = strap(shapes, fet, 0, top_x, contact_ends(fet, fet_x)[1])
    via(shapes, top_x, top_y)
    nsdm = bbox(shapes, (pdk.DIFF, pdk.POLY, pdk.NPC)).enlarged(D(pdk.NSDM_DIFF_ENCLOSURE), D(pdk.NSDM_DIFF_ENCLOSURE))
    shapes.add(pdk.NSDM, *edges(nsdm))

    # P+ RING, every strip up into its li1
    inner = bbox(shapes) + nsdm
    ring = guard_ring.ring(shapes, inner, "ptap", "VSS")
    outline = ring.outer
    vss = ring.tap_inner.top + guard_ring.TAP_HALF
    for index in range(len(fet.strips)):
        strip_li(shapes, fet, fet_x, index, fet.strip_top, vss)
    shapes.add(pdk.BOUNDARY, *edges(outline))

    # TOP out at the bottom edge
    end = D(pdk.MET2_VIA1_END_ENCLOSURE) + D(pdk.VIA1_SIZE) // 2
    track(shapes, top_x, outline.bottom, top_y)
    shapes.label(pdk.MET2_LABEL, "TOP", top_x, outline.bottom + end)

    cell = layout.create_cell(NAME)
    shapes.write(layout, cell, dx=-outline.left, dy=-outline.bottom)
    return cell


def write(path, width=WIDTH, length=LENGTH, fingers=FINGERS):
    return device.write_layout(path, draw, width, length, fingers)
