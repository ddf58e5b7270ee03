import klayout.db as db

from kavit import pdk
from kavit.layout import device, switch_pair
from kavit.layout.device import D, Shapes, edges, row, snap_up

NAME = "kavit_subdac"
SIZES = device.SIZES
KEYS = switch_pair.KEYS

# Row order, left to right: port suffix and weight of each pair
ROW = tuple((f"8_{index}", 8) for index in range(7)) + (("4", 4), ("2", 2), ("1", 1))
PORTS = (tuple(f"CS{cell}" for cell, _ in ROW)
         + tuple(f"{gate}{cell}" for cell, _ in ROW for gate in ("GP", "GN"))
         + ("P", "N", "VSS"))

# LINES
LINE_CURRENT = 1.0          # mA, the sub-DAC's full scale on one line
MET3_CURRENT_DENSITY = 6.8  # mA/um, met3 Iavg_max at Tj = 90 C, sky130_fd_sc_hd techlef
LINE_WIDTH = 2.0            # um, for about 1 mV of IR drop at full scale

# ROUTING, nm
VIA1 = D(pdk.VIA1_SIZE)
VIA2 = D(pdk.VIA2_SIZE)
COLUMN = VIA1 + 2 * D(pdk.MET2_VIA1_ENCLOSURE)  # met2 width, as the pairs draw their columns
VIA2_PAD = VIA2 + 2 * D(pdk.MET2_VIA2_ENCLOSURE)  # across a column
VIA2_END = VIA2 // 2 + D(pdk.MET2_VIA2_END_ENCLOSURE)  # along a column
LINE_END = VIA2 // 2 + D(pdk.MET3_VIA2_ENCLOSURE)
LINE_GAP = snap_up(-(-D(pdk.MET3_SPACE) // 2))  # each line from the pairs' middle


def read_sizes(path=SIZES):
    return switch_pair.read_sizes(path)


def check_line_width(width):
    """A line width in um that carries LINE_CURRENT and lands a via2, or ValueError."""
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not pdk.on_grid(width):
        raise ValueError(f"line width must be a number of um on the {pdk.GRID} um grid, got {width!r}")
    if width * MET3_CURRENT_DENSITY < LINE_CURRENT - 1e-9:
        raise ValueError(f"a met3 line of {width:g} um carries {width * MET3_CURRENT_DENSITY:g} mA, "
                         f"less than the {LINE_CURRENT:g} mA of full scale")
    if D(width) < max(D(pdk.MET3_WIDTH), 2 * LINE_END):
        raise ValueError(f"a met3 line of {width:g} um holds no via2")
    return D(width)


class Pair:
    """A drawn switch pair, found through its labels: outline, middle, met2 columns and VSS rail."""

    def __init__(self, layout, cell):
        outline = db.Region(cell.shapes(layout.layer(*pdk.BOUNDARY)))
        if outline.count() != 1:
            raise ValueError(f"{cell.name} has no single outline")
        self.cell = cell
        self.outline = outline.bbox()
        met2 = db.Region(cell.shapes(layout.layer(*pdk.MET2))).merged()
        labels = {shape.text.string: shape.text.trans.disp
                  for shape in cell.shapes(layout.layer(*pdk.MET1_LABEL)).each() if shape.is_text()}
        missing = [port for port in switch_pair.PORTS if port not in labels]
        if missing:
            raise ValueError(f"{cell.name} has no {', '.join(missing)} label")
        self.middle = labels["CS"]
        self.vss = labels["VSS"]
        self.columns = {}
        for net in ("DP", "DN", "GP", "GN"):
            point = labels[net]
            touched = met2.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            if touched.count() != 1:
                raise ValueError(f"{cell.name} has no met2 column under its {net} label")
            self.columns[net] = touched.bbox()


def via2_column(shapes, x, bottom, top):
    """Via2 cuts centred on x between bottom and top, in one met2 pad."""
    cuts = row(bottom, top, VIA2, D(pdk.VIA2_SPACE))
    for y in cuts:
        shapes.add(pdk.VIA2, x - VIA2 // 2, y, x + VIA2 // 2, y + VIA2)
    middle = cuts[0] + VIA2 // 2, cuts[-1] + VIA2 // 2
    shapes.add(pdk.MET2, x - VIA2_PAD // 2, middle[0] - VIA2_END, x + VIA2_PAD // 2, middle[1] + VIA2_END)


def draw(layout, sizes=None, line_width=LINE_WIDTH):
    """Ten switch pairs in a row with their P and N lines, CS ports at the top and gate ports at the bottom."""
    sizes = read_sizes() if sizes is None else sizes
    device.require(sizes, KEYS)
    width = check_line_width(line_width)
    pairs = {weight: Pair(layout, switch_pair.draw(layout, weight, sizes)) for weight in sorted({w for _, w in ROW})}
    heights = {pair.outline.height() for pair in pairs.values()}
    if len(heights) != 1:
        raise ValueError("the switch pairs differ in height")
    height = heights.pop()
    top = layout.create_cell(NAME)
    shapes = Shapes()

    # PAIRS, abutted so that their VSS rails join
    places = []
    x = 0
    for cell, weight in ROW:
        pair = pairs[weight]
        dx, dy = x - pair.outline.left, -pair.outline.bottom
        top.insert(db.CellInstArray(pair.cell.cell_index(), db.Trans(dx, dy)))
        places.append((cell, pair, dx, dy))
        x += pair.outline.width()
    right = x
    outline = db.Box(0, 0, right, height)

    # Lines either side of the pairs' middle, P above and N below
    middle = {dy + pair.middle.y for _, pair, _, dy in places}
    if len(middle) != 1:
        raise ValueError("the switch pairs' middles do not line up")
    centre = middle.pop()
    lines = {"P": (centre + LINE_GAP, centre + LINE_GAP + width), "N": (centre - LINE_GAP - width, centre - LINE_GAP)}
    cover = LINE_GAP + width + D(pdk.MET2_VIA2_END_ENCLOSURE)

    # DRAINS: each DP and DN column to its line through a row of via2
    drains = {"P": "DP", "N": "DN"}
    for _, pair, dx, dy in places:
        for line, net in drains.items():
            column = pair.columns[net].moved(dx, dy)
            bottom, top_edge = lines[line]
            if column.bottom > bottom or column.top < top_edge:
                raise ValueError(f"the {net} column of {pair.cell.name} does not span the {line} line")
            via2_column(shapes, column.center().x, bottom + D(pdk.MET3_VIA2_ENCLOSURE),
                        top_edge - D(pdk.MET3_VIA2_ENCLOSURE))
    _, first, dx, dy = places[0]
    start = min(first.columns[net].moved(dx, dy).center().x for net in drains.values()) - LINE_END
    for line, (bottom, top_edge) in lines.items():
        shapes.add(pdk.MET3, start, bottom, right, top_edge)
        shapes.label(pdk.MET3_LABEL, line, right - width // 2, (bottom + top_edge) // 2)

    # COMMON SOURCES: up from the CS rail to the top edge
    # Each column also runs down under the N line, so that CS couples to both lines alike
    half = COLUMN // 2
    for cell, pair, dx, dy in places:
        x, y = dx + pair.middle.x, dy + pair.middle.y
        shapes.add(pdk.VIA1, x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)
        shapes.add(pdk.MET2, x - half, centre - cover, x + half, height)
        shapes.label(pdk.MET2_LABEL, f"CS{cell}", x, height - half)

    # GATES: GP and GN columns down to the bottom edge
    # Both also reach over the P line, for the same reason
    for cell, pair, dx, dy in places:
        for net in ("GP", "GN"):
            column = pair.columns[net].moved(dx, dy)
            shapes.add(pdk.MET2, column.left, 0, column.right, max(column.top, centre + cover))
            shapes.label(pdk.MET2_LABEL, f"{net}{cell}", column.center().x, half)

    # VSS on the first pair's bottom rail
    _, pair, dx, dy = places[0]
    shapes.label(pdk.MET1_LABEL, "VSS", dx + pair.vss.x, dy + pair.vss.y)

    shapes.add(pdk.BOUNDARY, *edges(outline))
    shapes.write(layout, top)
    return top


def write(path, sizes=None, line_width=LINE_WIDTH):
    return device.write_layout(path, draw, sizes, line_width)
