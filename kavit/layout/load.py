import klayout.db as db

from kavit import pdk
from kavit.layout import device, guard_ring
from kavit.layout.device import D, Shapes, edges, row, snap_down, snap_up
from kavit.sizing import load as sizing

NAME = "kavit_load"
PORTS = ("OUTP", "OUTN", "DUMPP", "DUMPN", "AVDD", "VSS")
SIZES = device.SIZES
KEYS = ("load_w", "load_l", "load_bodies")

# Left to right between the dummies. The two bodies of each load sit at mirrored places, so every
# load's centroid is the middle of the row and a linear gradient along it moves all four alike.
ORDER = ("DUMPP", "OUTP", "OUTN", "DUMPN", "DUMPN", "OUTN", "OUTP", "DUMPP")
DUMMY = "dummy"

# Each port's bar below the row has its half length over its width equal to this, so that the
# nested bars add the same wiring resistance to every load.
BAR_SQUARES = 3
AVDD_BAR = 6.0                          # um, the bar over the top heads


def read_sizes(path=SIZES):
    return device.read_sizes(KEYS, path)


def check_sizes(sizes):
    device.require(sizes, KEYS)
    width, length, bodies = (sizes[key] for key in KEYS)
    if width not in sizing.WIDTHS:
        raise ValueError(f"load_w {width!r} um is not one of the kit's widths {', '.join(map(str, sizing.WIDTHS))} um")
    if isinstance(length, bool) or not isinstance(length, (int, float)) or length <= 0:
        raise ValueError(f"load_l must be a positive number of um, got {length!r}")
    if not pdk.on_grid(length):
        raise ValueError(f"load_l {length} um is off the {pdk.GRID} um grid")
    if bodies != 2 or isinstance(bodies, bool):
        raise ValueError(f"load_bodies must be 2, the mirrored order holds two bodies a load, got {bodies!r}")
    return D(width), D(length)


# BODY
class Body:
    """One res_high_po body in nm: poly from x = 0 to W, the marked body from y = 0 to L, a slot head at each end."""

    def __init__(self, width, length):
        self.width, self.length = width, length
        slot, space = D(sizing.SLOT_WIDTH), D(sizing.SLOT_SPACE)
        count = sizing.slots(width * pdk.DBU)
        span = count * slot + (count - 1) * space
        self.slots = [snap_down((width - span) // 2) + index * (slot + space) for index in range(count)]
        self.head = D(pdk.SLOT_LENGTH) + D(pdk.POLY_LICON_END_ENCLOSURE)
        self.poly = db.Box(0, -self.head, width, length + self.head)

    def heads(self):
        """The slot spans (y0, y1) at the bottom and the top."""
        return {"bottom": (-D(pdk.SLOT_LENGTH), 0), "top": (self.length, self.length + D(pdk.SLOT_LENGTH))}

    def draw(self, shapes, dx):
        """Draw at x = dx; returns the met1 pad of each head."""
        shapes.add(pdk.POLY, *edges(self.poly.moved(dx, 0)))
        shapes.add(pdk.POLYRES, dx, 0, dx + self.width, self.length)
        slot, enclosure = D(sizing.SLOT_WIDTH), D(pdk.LI_LICON_ENCLOSURE)
        mcon, end = D(pdk.MCON_SIZE), D(pdk.MET1_MCON_END_ENCLOSURE)
        pads = {}
        for side, (bottom, top) in self.heads().items():
            for x in self.slots:
                shapes.add(pdk.LICON, dx + x, bottom, dx + x + slot, top)
            li = db.Box(dx + self.slots[0], bottom, dx + self.slots[-1] + slot, top).enlarged(enclosure, enclosure)
            shapes.add(pdk.LI, *edges(li))
            xs = row(li.left, li.right, mcon, D(pdk.MCON_SPACE))
            ys = row(li.bottom, li.top, mcon, D(pdk.MCON_SPACE))
            for x in xs:
                for y in ys:
                    shapes.add(pdk.MCON, x, y, x + mcon, y + mcon)
            pads[side] = db.Box(xs[0] - end, ys[0] - end, xs[-1] + mcon + end, ys[-1] + mcon + end)
            shapes.add(pdk.MET1, *edges(pads[side]))
        return pads


def bar_width(half_span):
    return max(D(pdk.MET1_WIDTH), snap_up(-(-half_span // BAR_SQUARES)))


def draw(layout, sizes=None):
    """Four loads of two bodies each, a dummy at each end, AVDD on top, ports below, inside a P+ ring to VSS."""
    sizes = sizes or read_sizes()
    width, length = check_sizes(sizes)
    body = Body(width, length)
    pitch = width + D(pdk.RESISTOR_SPACE)
    nets = (DUMMY, *ORDER, DUMMY)
    shapes = Shapes()

    # BODIES
    pads = [body.draw(shapes, index * pitch) for index in range(len(nets))]
    poly = db.Box(0, body.poly.bottom, (len(nets) - 1) * pitch + width, body.poly.top)
    shapes.add(pdk.RPM, *edges(poly.enlarged(D(pdk.RPM_ENCLOSURE), D(pdk.RPM_ENCLOSURE))))
    shapes.add(pdk.PSDM, *edges(poly.enlarged(D(pdk.PSDM_RESISTOR_ENCLOSURE), D(pdk.PSDM_RESISTOR_ENCLOSURE))))
    shapes.add(pdk.NPC, *edges(poly.enlarged(D(pdk.NPC_RESISTOR_ENCLOSURE), D(pdk.NPC_RESISTOR_ENCLOSURE))))

    # AVDD over every top head; the dummies' bottom heads come up over their own bodies
    tops = [pad["top"] for pad in pads]
    avdd = db.Box(tops[0].left, tops[0].bottom, tops[-1].right, tops[0].bottom + D(AVDD_BAR))
    shapes.add(pdk.MET1, *edges(avdd))
    for index in (0, len(nets) - 1):
        bottom = pads[index]["bottom"]
        shapes.add(pdk.MET1, bottom.left, bottom.bottom, bottom.right, tops[index].top)
    middle = snap_down((poly.left + poly.right) // 2)
    shapes.label(pdk.MET1_LABEL, "AVDD", middle, (avdd.bottom + avdd.top) // 2)

    # PORTS: nested bars, the innermost pair's right under its heads
    loads = len(ORDER) // 2
    top = pads[1]["bottom"].bottom
    for level in range(loads):
        left, right = loads - level, loads + 1 + level
        net = nets[left]
        if nets[right] != net:
            raise ValueError(f"bodies {left} and {right} are {net} and {nets[right]}; the order must be mirrored")
        thickness = bar_width((right - left) * pitch // 2)
        bar = db.Box(pads[left]["bottom"].left, top - thickness, pads[right]["bottom"].right, top)
        shapes.add(pdk.MET1, *edges(bar))
        for index in (left, right):
            pad = pads[index]["bottom"]
            shapes.add(pdk.MET1, pad.left, bar.top - 1, pad.right, pad.bottom + 1)
        shapes.label(pdk.MET1_LABEL, net, middle, (bar.bottom + bar.top) // 2)
        top = bar.bottom - D(pdk.WIDE_MET1_SPACE)

    # P+ RING to VSS, clear of every layer drawn
    inner = db.Box()
    for layer in (pdk.POLY, pdk.RPM, pdk.PSDM, pdk.NPC, pdk.LI, pdk.MET1):
        inner += shapes.regions[layer].bbox()
    inner = inner + poly.enlarged(D(pdk.RESISTOR_SPACE), D(pdk.RESISTOR_SPACE))
    inner = db.Box(snap_down(inner.left), snap_down(inner.bottom), snap_up(inner.right), snap_up(inner.top))
    ring = guard_ring.ring(shapes, inner, "ptap", "VSS")
    outline = ring.outer
    shapes.add(pdk.BOUNDARY, *edges(outline))

    cell = layout.create_cell(NAME)
    shapes.write(layout, cell, dx=-outline.left, dy=-outline.bottom)
    return cell


def write(path, sizes=None):
    return device.write_layout(path, draw, sizes)
