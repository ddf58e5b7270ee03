
import klayout.db as db

from kavit import pdk
from kavit.layout import device, guard_ring
from kavit.layout.device import D, Nfet, Shapes, edges, mcon_at, snap_up

NAME = "kavit_cascode_mirror"
PORTS = ("VBN", "VBC", "AVDD", "VSS")
SIZES = device.SIZES
KEYS = ("unit_w", "unit_l", "cas_w", "cas_l", "mirror_pfet_w", "mirror_pfet_l", "mirror_pfet_nf",
        "mirror_bottom_w", "mirror_bottom_l")

LAYERS = (pdk.DIFF, pdk.POLY, pdk.NPC, pdk.LICON, pdk.LI, pdk.MCON, pdk.MET1, pdk.VIA1, pdk.MET2)
VIA_PAD = D(pdk.VIA1_SIZE) + 2 * max(D(pdk.MET1_VIA1_END_ENCLOSURE), D(pdk.MET2_VIA1_END_ENCLOSURE))
TRACK = D(pdk.VIA1_SIZE) + 2 * D(pdk.MET2_VIA1_ENCLOSURE)
GAP = snap_up(max(D(pdk.DIFF_SPACE), D(pdk.POLY_SPACE), D(pdk.NPC_SPACE), D(pdk.LI_SPACE),
                  D(pdk.MET1_SPACE), D(pdk.MET2_SPACE)))


def read_sizes(path=SIZES):
    return device.read_sizes(KEYS, path)


# CUTS
def via(shapes, x, y):
    """A via1 centred on (x, y) with square met1 and met2 pads that hold both end enclosures."""
    half, pad = D(pdk.VIA1_SIZE) // 2, VIA_PAD // 2
    shapes.add(pdk.VIA1, x - half, y - half, x + half, y + half)
    shapes.add(pdk.MET1, x - pad, y - pad, x + pad, y + pad)
    shapes.add(pdk.MET2, x - pad, y - pad, x + pad, y + pad)


def track(shapes, x, bottom, top):
    shapes.add(pdk.MET2, x - TRACK // 2, bottom, x + TRACK // 2, top)


def bbox(shapes, layers=LAYERS):
    box = db.Box()
    for layer in layers:
        if layer in shapes.regions:
            box += shapes.regions[layer].bbox()
    return box


def strip_li(shapes, device, dx, index, bottom, top):
    """li1 on strip index of a device drawn at dx, between bottom and top (nm)."""
    x = dx + device.strips[index]
    shapes.add(pdk.LI, x - device.half_licon, bottom, x + device.half_licon, top)


def strap(shapes, device, dy, left, right):
    """Met1 over the gate contacts of a device drawn at dy, from left to right (nm)."""
    low, high = device.strap_span(dy)
    shapes.add(pdk.MET1, left, low, right, high)
    return (low + high) // 2


def contact_ends(device, dx):
    """Left and right ends (nm) of met1 that covers the gate contacts of a device drawn at dx."""
    xs = [dx + device.strips[index] for index in device.contact_strips]
    end = D(pdk.MCON_SIZE) // 2 + D(pdk.MET1_MCON_END_ENCLOSURE)
    return min(xs) - end, max(xs) + end


# PFETS
class Pfets:
    """The pfet diode and the pfet source side by side, gates on one COPY strap, VBC line below it.

    Both are drawn with Nfet geometry under psdm in an N-well, with the poly contacts held out of the psdm.
    """

    def __init__(self, sizes):
        space = D(pdk.PSDM_DIFF_ENCLOSURE) + D(pdk.POLY_LICON_PSDM_SPACE)
        size = (sizes["mirror_pfet_w"], sizes["mirror_pfet_l"], sizes["mirror_pfet_nf"])
        self.diode = Nfet(*size, gate_side="bottom", crossing="source", contact_space=space)
        self.source = Nfet(*size, gate_side="bottom", crossing="drain", contact_space=space)

    def draw(self, shapes, copy_x, vbc_x, dy):
        """Draw with the COPY via at copy_x and the VBC via at vbc_x; returns the via centres."""
        diode, source = self.diode, self.source
        diode_x = copy_x + VIA_PAD // 2 + GAP - diode.extent().left
        source_x = diode_x + diode.extent().right + GAP - source.extent().left
        if vbc_x - VIA_PAD // 2 - GAP < source_x + source.extent().right:
            raise ValueError("VBC column too close to the pfet source")

        # COPY strap, VBC line one met1 space below it
        copy_y = diode.strap_span(dy)
        line_top = copy_y[0] - D(pdk.MET1_SPACE)
        line_y = line_top - D(pdk.MET1_MCON_ENCLOSURE) - D(pdk.MCON_SIZE) // 2
        drains = [source_x + x for x in source.strip_xs("drain")]

        diode.draw(shapes, diode_x, dy, reach={"drain": dy + diode.gate_contact_y})
        source.draw(shapes, source_x, dy, reach={"drain": line_y - D(pdk.MCON_SIZE) // 2})
        copy_middle = strap(shapes, diode, dy, copy_x, contact_ends(source, source_x)[1])
        for x in drains:
            mcon_at(shapes, x, line_y)
        end = D(pdk.MCON_SIZE) // 2 + D(pdk.MET1_MCON_END_ENCLOSURE)
        enclosure = D(pdk.MCON_SIZE) // 2 + D(pdk.MET1_MCON_ENCLOSURE)
        shapes.add(pdk.MET1, min(drains) - end, line_y - enclosure, vbc_x, line_y + enclosure)
        via(shapes, copy_x, copy_middle)
        via(shapes, vbc_x, line_y)

        # Implant over the diffusions only
        enclosure = D(pdk.PSDM_DIFF_ENCLOSURE)
        psdm = (diode.diff.moved(diode_x, dy) + source.diff.moved(source_x, dy)).enlarged(enclosure, enclosure)
        shapes.add(pdk.PSDM, *edges(psdm))
        self.sources = [(diode, diode_x), (source, source_x)]
        self.dy = dy
        return (copy_x, copy_middle), (vbc_x, line_y)


# NFETS
class Nfets:
    """The copy device on the left; the cascode replica over the bottom device on the right."""

    def __init__(self, sizes):
        self.copy = Nfet(sizes["unit_w"], sizes["unit_l"], 1, gate_side="bottom", crossing="source")
        self.bottom = Nfet(sizes["mirror_bottom_w"], sizes["mirror_bottom_l"], 1, gate_side="bottom",
                           crossing="source")
        self.top = Nfet(sizes["cas_w"], sizes["cas_l"], 1, gate_side="top", crossing="source")

    def place(self):
        """Columns and device offsets (nm), VBN column at x = 0 and the bottom devices' diffusions at y = 0."""
        copy, bottom, top = self.copy, self.bottom, self.top
        li_space = D(pdk.LI_SPACE)
        self.vbn_x = 0
        self.copy_x = VIA_PAD // 2 + GAP - copy.extent().left
        self.copy_column = self.copy_x + copy.strips[1]

        # Replica: the top device over the bottom one, joined by an li1 bar
        self.node_bottom = bottom.strip_top + li_space
        self.node_top = self.node_bottom + D(pdk.LI_WIDTH)
        poly_end = D(pdk.POLY_GATE_EXTENSION)
        self.top_y = snap_up(max(self.node_top + li_space - top.strip_bottom,
                                 bottom.finger_width + D(pdk.DIFF_SPACE),
                                 bottom.finger_width + 2 * poly_end + D(pdk.POLY_SPACE),
                                 bottom.finger_width + poly_end + D(pdk.POLY_DIFF_SPACE)))
        axis = self.copy_x + copy.extent().right + GAP - min(bottom.extent().left + bottom.middle(),
                                                              top.extent().left + top.middle())
        self.bottom_x, self.top_x = axis + bottom.middle(), axis + top.middle()
        self.right = max(self.bottom_x + bottom.extent().right, self.top_x + top.extent().right)

        # COPY pad above the copy device's drain
        self.copy_pad = copy.finger_width + li_space + VIA_PAD // 2

    def draw(self, shapes, vbc_x):
        copy, bottom, top = self.copy, self.bottom, self.top
        if vbc_x - VIA_PAD // 2 - GAP < self.right:
            raise ValueError("VBC column too close to the replica")
        half = D(pdk.LICON_SIZE) // 2

        # Copy device: drain up to the COPY pad, gate strap out to the VBN column
        copy.draw(shapes, self.copy_x, 0, reach={"drain": self.copy_pad + D(pdk.MCON_SIZE) // 2})
        mcon_at(shapes, self.copy_column, self.copy_pad)
        via(shapes, self.copy_column, self.copy_pad)
        vbn_y = strap(shapes, copy, 0, self.vbn_x, contact_ends(copy, self.copy_x)[1])
        via(shapes, self.vbn_x, vbn_y)

        # Replica: bottom drain and top source on the node bar, top drain into its own gate contact
        bottom.draw(shapes, self.bottom_x, 0, reach={"drain": self.node_top})
        top.draw(shapes, self.top_x, self.top_y,
                 reach={"source": self.node_bottom, "drain": self.top_y + top.gate_contact_y + D(pdk.LICON_SIZE)})
        xs = [self.bottom_x + bottom.strips[1], self.top_x + top.strips[0]]
        shapes.add(pdk.LI, min(xs) - half, self.node_bottom, max(xs) + half, self.node_top)
        bottom_y = strap(shapes, bottom, 0, contact_ends(bottom, self.bottom_x)[0], vbc_x)
        top_y = strap(shapes, top, self.top_y, contact_ends(top, self.top_x)[0], vbc_x)
        via(shapes, vbc_x, bottom_y)
        via(shapes, vbc_x, top_y)

        self.sources = [(copy, self.copy_x), (bottom, self.bottom_x)]
        self.vbn_y, self.vbc_y = vbn_y, bottom_y
        return bbox(shapes)


def draw(layout, sizes=None):
    """The VBC branch and the copy of IREF, inside a P+ ring to VSS, the pfets inside an N-well ring to AVDD."""
    sizes = sizes or read_sizes()
    device.require(sizes, KEYS)
    pfets, nfets = Pfets(sizes), Nfets(sizes)
    nfets.place()

    # COLUMNS: COPY over the copy device's drain, VBC right of both groups
    copy_x = nfets.copy_column
    trial = Shapes()
    pfets.draw(trial, copy_x, copy_x + 10 ** 9, 0)
    pfet_right = pfets.sources[1][1] + pfets.source.extent().right
    vbc_x = max(pfet_right, nfets.right) + GAP + VIA_PAD // 2

    # NFETS
    shapes = Shapes()
    nfet_box = nfets.draw(shapes, vbc_x)
    nsdm = bbox(shapes, (pdk.DIFF, pdk.POLY, pdk.NPC)).enlarged(D(pdk.NSDM_DIFF_ENCLOSURE), D(pdk.NSDM_DIFF_ENCLOSURE))
    shapes.add(pdk.NSDM, *edges(nsdm))
    nfet_top = max(nfet_box.top, nsdm.top)

    # PFETS above, their N-well ring's outer edge on the nfets' top
    trial = Shapes()
    pfets.draw(trial, copy_x, vbc_x, 0)
    inner = bbox(trial, LAYERS + (pdk.PSDM,))
    lift = nfet_top - guard_ring.ring(Shapes(), inner, "nwell", "AVDD").outer.bottom
    group = Shapes()
    copy_via, vbc_via = pfets.draw(group, copy_x, vbc_x, lift)
    inner = bbox(group, LAYERS + (pdk.PSDM,))
    nwell = guard_ring.ring(shapes, inner, "nwell", "AVDD")
    for layer, region in group.regions.items():
        shapes.add_region(layer, region)
    well = guard_ring.WELL_ENCLOSURE
    shapes.add(pdk.NWELL, *edges(nwell.tap_outer.enlarged(well, well)))

    # P+ RING around both groups
    ptap = guard_ring.ring(shapes, nwell.outer + nfet_box + nsdm, "ptap", "VSS")
    outline = ptap.outer
    shapes.add(pdk.BOUNDARY, *edges(outline))

    # Sources out to the rings' li1
    avdd = nwell.tap_inner.top + guard_ring.TAP_HALF
    for fet, dx in pfets.sources:
        for index, x in enumerate(fet.strips):
            if fet.kind(index) == "source":
                strip_li(shapes, fet, dx, index, pfets.dy + fet.strip_top, avdd)
    vss = ptap.tap_inner.bottom - guard_ring.TAP_HALF
    for fet, dx in nfets.sources:
        strip_li(shapes, fet, dx, 0, vss, fet.strip_bottom)

    # MET2: COPY down to the copy device, VBN and VBC out at the bottom edge
    end = D(pdk.MET2_VIA1_END_ENCLOSURE) + D(pdk.VIA1_SIZE) // 2
    track(shapes, copy_x, nfets.copy_pad, copy_via[1])
    track(shapes, nfets.vbn_x, outline.bottom, nfets.vbn_y)
    track(shapes, vbc_x, outline.bottom, vbc_via[1])
    shapes.label(pdk.MET2_LABEL, "VBN", nfets.vbn_x, outline.bottom + end)
    shapes.label(pdk.MET2_LABEL, "VBC", vbc_x, outline.bottom + end)

    cell = layout.create_cell(NAME)
    shapes.write(layout, cell, dx=-outline.left, dy=-outline.bottom)
    return cell


def write(path, sizes=None):
    return device.write_layout(path, draw, sizes)
