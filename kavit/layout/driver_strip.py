import klayout.db as db

from kavit import pdk
from kavit.layout import device, subdac, switch_driver
from kavit.layout.device import D, Shapes, edges

NAME = "kavit_driver_strip"
SIZES = device.SIZES
KEYS = tuple(dict.fromkeys(switch_driver.KEYS + subdac.KEYS))

# One driver a switch pair, in the sub-DAC's row order
CELLS = tuple(cell for cell, _ in subdac.ROW)
PORTS = (tuple(f"D{cell}" for cell in CELLS)
         + tuple(f"{gate}{cell}" for cell in CELLS for gate in ("GP", "GN"))
         + ("DVDD", "VSS"))

# VIA1 PADS, nm
VIA1 = D(pdk.VIA1_SIZE)
MET1_PAD = (VIA1 + 2 * D(pdk.MET1_VIA1_END_ENCLOSURE), VIA1 + 2 * D(pdk.MET1_VIA1_ENCLOSURE))  # x, y
MET2_END = VIA1 // 2 + D(pdk.MET2_VIA1_END_ENCLOSURE)


def read_sizes(path=SIZES):
    return device.read_sizes(KEYS, path)


def under(region, point):
    return region.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))


def span_at(region, x, y):
    """Bottom and top of the metal of region in the column through x that holds y."""
    column = region & db.Region(db.Box(x - 1, region.bbox().bottom, x + 1, region.bbox().top))
    for polygon in column.merged().each():
        box = polygon.bbox()
        if box.bottom <= y <= box.top:
            return box.bottom, box.top
    raise ValueError(f"no metal at ({x}, {y}) nm")


class Frame:
    """The sub-DAC's x frame: its outline and the x and met2 width of each gate port."""

    def __init__(self, sizes):
        scratch = db.Layout()
        scratch.dbu = pdk.DBU
        row = subdac.draw(scratch, {key: sizes[key] for key in subdac.KEYS})
        self.outline = db.Region(row.shapes(scratch.layer(*pdk.BOUNDARY))).bbox()
        points = {shape.text.string: db.Point(shape.text.trans.disp)
                  for shape in row.shapes(scratch.layer(*pdk.MET2_LABEL)).each() if shape.is_text()}
        self.gates = {}
        widths = set()
        for cell in CELLS:
            for gate in ("GP", "GN"):
                point = points[f"{gate}{cell}"]
                self.gates[f"{gate}{cell}"] = point.x
                widths.add(under(db.Region(row.shapes(scratch.layer(*pdk.MET2))).merged(), point).bbox().width())
        if len(widths) != 1:
            raise ValueError(f"the sub-DAC's gate ports differ in width: {sorted(widths)} nm")
        self.column = widths.pop()
        pitches = {self.gates[f"GN{cell}"] - self.gates[f"GP{cell}"] for cell in CELLS}
        if len(pitches) != 1:
            raise ValueError(f"the sub-DAC's GP to GN spacing differs between cells: {sorted(pitches)} nm")
        self.pitch = pitches.pop()


class Driver:
    """Where one driver, turned half round, takes its vias: points in its own outline from the lower left corner.

    Turned half round, a driver has its P+ tap and VSS rail at the top edge, which faces the N-well ring
    in the block, and its N-well at the bottom edge. GN's via sits at the right end of its track and
    GP's one gate pitch to the left, so that D's via and column fit left of both.
    """

    def __init__(self, layout, cell, pitch, column):
        outline = db.Region(cell.shapes(layout.layer(*pdk.BOUNDARY)))
        if outline.count() != 1:
            raise ValueError(f"{cell.name} has no single outline")
        self.cell = cell
        self.outline = outline.bbox()
        if self.outline.p1 != db.Point(0, 0):
            raise ValueError(f"{cell.name}'s outline does not start at the origin")
        self.turn = db.Trans(db.Trans.R180, self.outline.right, self.outline.top)
        points = {shape.text.string: self.turn * db.Point(shape.text.trans.disp)
                  for shape in cell.shapes(layout.layer(*pdk.MET1_LABEL)).each() if shape.is_text()}
        missing = [port for port in switch_driver.PORTS if port not in points]
        if missing:
            raise ValueError(f"{cell.name} has no {', '.join(missing)} label")
        self.met1 = db.Region(cell.shapes(layout.layer(*pdk.MET1))).merged().transformed(self.turn)
        met1 = {port: under(self.met1, points[port]) for port in ("D", "GP", "GN")}

        gn_x = device.snap_down(met1["GN"].bbox().right - MET1_PAD[0] // 2)
        self.gn = self.place(met1["GN"], "GN", gn_x, points["GN"].y)
        self.gp = self.place(met1["GP"], "GP", gn_x - pitch, points["GP"].y)
        self.d = self.place(met1["D"], "D", points["D"].x, points["D"].y)

        # Met2 columns: the gates' up to the top edge, D's down to the bottom edge
        half = column // 2
        top = self.outline.top
        self.columns = {"GP": db.Box(self.gp.x - half, self.gp.y - MET2_END, self.gp.x + half, top),
                        "GN": db.Box(self.gn.x - half, self.gn.y - MET2_END, self.gn.x + half, top),
                        "D": db.Box(self.d.x - half, 0, self.d.x + half, self.d.y + MET2_END)}
        for first, second in (("D", "GP"), ("D", "GN"), ("GP", "GN")):
            if not db.Region(self.columns[first]).separation_check(
                    db.Region(self.columns[second]), D(pdk.MET2_SPACE)).is_empty():
                raise ValueError(f"the {first} and {second} columns of {cell.name} come within {pdk.MET2_SPACE} um")

    def place(self, net, port, x, y):
        """The via on net's metal at x, in a pad flush with the metal's lower or upper edge, whichever
        keeps a met1 space from the driver's other nets."""
        bottom, top = span_at(net, x, y)
        others = self.met1 - self.met1.interacting(net)
        half = MET1_PAD[1] // 2
        for middle in (bottom + half, top - half):
            point = db.Point(x, middle)
            pad = db.Region(self.pad(point))
            if (pad & others).is_empty() and pad.separation_check(others, D(pdk.MET1_SPACE)).is_empty():
                return point
        raise ValueError(f"no via pad on {port} of {self.cell.name} keeps {pdk.MET1_SPACE} um from the other nets")

    def pad(self, point):
        half_x, half_y = MET1_PAD[0] // 2, MET1_PAD[1] // 2
        return db.Box(point.x - half_x, point.y - half_y, point.x + half_x, point.y + half_y)

    def bands(self, layout):
        """{layer: [(bottom, top)]} of the driver's shapes that run from one side of its outline to the other."""
        found = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if (info.layer, info.datatype) == pdk.BOUNDARY:
                continue
            for polygon in db.Region(self.cell.shapes(index)).merged().transformed(self.turn).each():
                box = polygon.bbox()
                if polygon.is_box() and box.left <= self.outline.left and box.right >= self.outline.right:
                    found.setdefault((info.layer, info.datatype), []).append((box.bottom, box.top))
        return found


def via1(shapes, driver, point):
    shapes.add(pdk.MET1, *edges(driver.pad(point)))
    shapes.add(pdk.VIA1, point.x - VIA1 // 2, point.y - VIA1 // 2, point.x + VIA1 // 2, point.y + VIA1 // 2)


def draw(layout, sizes=None):
    """The ten switch drivers of one sub-DAC in a row, in the sub-DAC's x frame, gates out at the top edge
    and data in at the bottom edge."""
    sizes = read_sizes() if sizes is None else sizes
    device.require(sizes, KEYS)
    frame = Frame(sizes)
    driver = Driver(layout, switch_driver.draw(layout, {key: sizes[key] for key in switch_driver.KEYS}),
                    frame.pitch, frame.column)
    top = layout.create_cell(NAME)
    shapes = Shapes()
    width, height = driver.outline.width(), driver.outline.height()
    outline = db.Box(frame.outline.left, 0, frame.outline.right, height)

    # PLACEMENT: each driver's GP via under the sub-DAC's GP port
    places = []
    for cell in CELLS:
        x = frame.gates[f"GP{cell}"] - driver.gp.x
        places.append((cell, x))
        top.insert(db.CellInstArray(driver.cell.cell_index(), db.Trans(x, 0) * driver.turn))
    for (cell, x), (other, other_x) in zip(places, places[1:]):
        if x + width > other_x:
            raise ValueError(f"the drivers of {cell} and {other} overlap by {x + width - other_x} nm")
    if places[0][1] < outline.left or places[-1][1] + width > outline.right:
        raise ValueError("the drivers do not fit in the sub-DAC's width")

    # Wells, implants and rails run on through the gaps
    for layer, spans in driver.bands(layout).items():
        for bottom, top_edge in spans:
            shapes.add(layer, outline.left, bottom, outline.right, top_edge)

    # GATES up to the top edge, DATA down to the bottom edge
    half = frame.column // 2
    for cell, x in places:
        for port, point in (("GP", driver.gp), ("GN", driver.gn), ("D", driver.d)):
            name = f"{port}{cell}"
            if port != "D" and x + point.x != frame.gates[name]:
                raise ValueError(f"{name} lands at {x + point.x} nm, not under the sub-DAC's port")
            via1(shapes, driver, db.Point(x + point.x, point.y))
            shapes.add(pdk.MET2, *edges(driver.columns[port].moved(x, 0)))
            shapes.label(pdk.MET2_LABEL, name, x + point.x, half if port == "D" else height - half)

    # Supplies on the joined rails
    for port in ("DVDD", "VSS"):
        point = next(driver.turn * db.Point(shape.text.trans.disp)
                     for shape in driver.cell.shapes(layout.layer(*pdk.MET1_LABEL)).each()
                     if shape.is_text() and shape.text.string == port)
        bottom, top_edge = span_at(driver.met1, point.x, point.y)
        shapes.label(pdk.MET1_LABEL, port, (outline.left + outline.right) // 2, (bottom + top_edge) // 2)

    shapes.add(pdk.BOUNDARY, *edges(outline))
    shapes.write(layout, top)
    return top


def write(path, sizes=None):
    return device.write_layout(path, draw, sizes)
