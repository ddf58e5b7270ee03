import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import numpy as np
from scipy import ndimage

from kavit import pdk

KINDS = ("ptap", "nwell")
DVDD_CELLS = ("kavit_switch_driver",)

# Largest distance along the ring between neighbouring contacts: the licon pitch plus two grid steps
CONTACT_LIMIT = pdk.LICON_SIZE + pdk.LICON_SPACE + 2 * pdk.GRID

# Widest gap allowed in the tap or the N-well, in um
GAP_LIMIT = 0.0

# Texts on met1 as label, pin or drawing purpose
LABEL_TYPES = (pdk.MET1_LABEL[1], pdk.MET1_PIN[1], pdk.MET1[1])

FOUR = ndimage.generate_binary_structure(2, 1)
MARGIN = 1000.0
RESOLUTION = 0.1


class CheckError(Exception):
    """The check cannot run on this input."""


@dataclass
class Result:
    passed: list = field(default_factory=list)
    failed: list = field(default_factory=list)

    def add(self, ok, text):
        (self.passed if ok else self.failed).append(text)

    @property
    def ok(self):
        return not self.failed


def um(value):
    return f"{value / 1000:.3f} um"


def where(x, y):
    return f"({x / 1000:.3f}, {y / 1000:.3f})"


# GRID
class Grid:
    """Cells between every x and every y of the shapes given, with a free frame round them. Lengths in nm."""

    def __init__(self, polygons, boxes=()):
        points = [polygon.points for polygon in polygons]
        points += [np.array([[box[0], box[1]], [box[2], box[3]]], dtype=float) for box in boxes]
        if not points:
            raise CheckError("nothing to lay a grid on")
        points = np.round(np.concatenate(points), 3)
        xs, ys = np.unique(points[:, 0]), np.unique(points[:, 1])
        self.xs = np.concatenate([[xs[0] - MARGIN], xs, [xs[-1] + MARGIN]])
        self.ys = np.concatenate([[ys[0] - MARGIN], ys, [ys[-1] + MARGIN]])
        self.shape = (len(self.ys) - 1, len(self.xs) - 1)
        self.border = np.zeros(self.shape, bool)
        self.border[0, :] = self.border[-1, :] = self.border[:, 0] = self.border[:, -1] = True

    def mask(self, polygons):
        """Cells that any of the polygons covers."""
        winding = np.zeros((len(self.ys), len(self.xs)), int)
        for polygon in polygons:
            points = np.round(polygon.points, 3)
            following = np.roll(points, -1, axis=0)
            area = np.sum(points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1])
            sign = 1 if area > 0 else -1
            slanted = (points[:, 0] != following[:, 0]) & (points[:, 1] != following[:, 1])
            if slanted.any():
                x, y = points[np.argmax(slanted)]
                raise CheckError(f"a shape has an edge that is not horizontal or vertical near {where(x, y)}")
            upright = points[:, 0] == following[:, 0]
            x = points[upright, 0]
            low = np.minimum(points[upright, 1], following[upright, 1])
            high = np.maximum(points[upright, 1], following[upright, 1])
            rising = np.where(following[upright, 1] > points[upright, 1], sign, -sign)
            column = np.searchsorted(self.xs, x)
            first, last = np.searchsorted(self.ys, low), np.searchsorted(self.ys, high)
            # Each upright edge adds its direction to every cell to its left between its ends
            np.add.at(winding, (first, 0), rising)
            np.add.at(winding, (last, 0), -rising)
            np.add.at(winding, (first, column), -rising)
            np.add.at(winding, (last, column), rising)
        winding = winding.cumsum(axis=0).cumsum(axis=1)
        return winding[:-1, :-1] > 0

    def box_mask(self, box):
        mask = np.zeros(self.shape, bool)
        left, right = np.searchsorted(self.xs, [box[0], box[2]])
        bottom, top = np.searchsorted(self.ys, [box[1], box[3]])
        mask[bottom:top, left:right] = True
        return mask

    def overlapping(self, box):
        """Cells that overlap the box by more than an edge."""
        mask = np.zeros(self.shape, bool)
        left = max(np.searchsorted(self.xs, box[0], side="right") - 1, 0)
        right = np.searchsorted(self.xs, box[2], side="left")
        bottom = max(np.searchsorted(self.ys, box[1], side="right") - 1, 0)
        top = np.searchsorted(self.ys, box[3], side="left")
        mask[bottom:top, left:right] = True
        return mask

    def beyond(self, box):
        """The box reaches past the grid, which lies wholly outside any ring on it."""
        return box[0] < self.xs[0] or box[1] < self.ys[0] or box[2] > self.xs[-1] or box[3] > self.ys[-1]

    def cell_of(self, x, y):
        column = np.searchsorted(self.xs, x, side="right") - 1
        row = np.searchsorted(self.ys, y, side="right") - 1
        if 0 <= row < self.shape[0] and 0 <= column < self.shape[1]:
            return row, column
        return None

    def bounds(self, mask):
        rows, columns = np.nonzero(mask)
        return (self.xs[columns.min()], self.ys[rows.min()], self.xs[columns.max() + 1], self.ys[rows.max() + 1])


def reach(free, seeds):
    labels, _ = ndimage.label(free, FOUR)
    hit = np.unique(labels[seeds & free])
    return np.isin(labels, hit[hit > 0])


# CLOSURE
@dataclass
class Closure:
    grid: Grid
    cover: np.ndarray
    pieces: np.ndarray
    flood: np.ndarray
    touched: list
    closed: bool


def closure(obstacles, region, distance):
    """The state of the obstacles grown by distance (nm) around the region, or round the whole cell without one.

    With a region, the flood starts in it and the ring is closed when the flood stays inside one piece of
    obstacle that it alone touches. Without one, the flood starts at the frame and the ring is closed when the
    outside touches exactly one piece and that piece encloses some free space.
    """
    grown = gdstk.offset(obstacles, distance, join="miter", use_union=True) if distance else obstacles
    grid = Grid(grown, [region] if region else [])
    cover = grid.mask(grown)
    if region:
        inside = grid.box_mask(region)
        cover &= ~inside
        flood = reach(~cover, inside)
    else:
        flood = reach(~cover, grid.border)
    pieces, _ = ndimage.label(cover, FOUR)
    near = ndimage.binary_dilation(flood, FOUR) & cover
    touched = [int(label) for label in np.unique(pieces[near])]
    if region:
        closed = not (flood & grid.border).any() and len(touched) == 1
    else:
        closed = len(touched) == 1 and (~cover & ~flood).any()
    return Closure(grid, cover, pieces, flood, touched, closed)


def hole_estimate(state):
    """The hole that an open ring was meant to have: the outline of the pieces facing the outside, set in by
    the thinnest of their sides, measured across each side at a quarter, half and three quarters of its length."""
    grid, cover = state.grid, state.cover
    facing = np.isin(state.pieces, state.touched)
    if not facing.any():
        return None
    rows, columns = np.nonzero(facing)
    bottom, top, left, right = rows.min(), rows.max(), columns.min(), columns.max()
    outer = grid.bounds(facing)
    widths = []
    for fraction in (0.25, 0.5, 0.75):
        column = np.searchsorted(grid.xs, outer[0] + fraction * (outer[2] - outer[0]), side="right") - 1
        row = np.searchsorted(grid.ys, outer[1] + fraction * (outer[3] - outer[1]), side="right") - 1
        for line, start, step, edges in ((cover[:, column], bottom, 1, grid.ys), (cover[:, column], top, -1, grid.ys),
                                         (cover[row, :], left, 1, grid.xs), (cover[row, :], right, -1, grid.xs)):
            if not line[start]:
                continue
            end = start
            while 0 <= end + step < len(line) and line[end + step]:
                end += step
            low, high = sorted((start, end))
            widths.append(edges[high + 1] - edges[low])
    if not widths:
        return None
    width = min(widths)
    hole = (outer[0] + width, outer[1] + width, outer[2] - width, outer[3] - width)
    return hole if hole[0] < hole[2] and hole[1] < hole[3] else None


def widest_gap(obstacles, region):
    """Twice the least growth (nm) that closes the ring, or None when no growth closes it."""
    if not obstacles:
        return None
    bounds = [polygon.bounding_box() for polygon in obstacles]
    extent = max(max(high[0] - low[0], high[1] - low[1]) for low, high in bounds)
    if region:
        extent = max(extent, region[2] - region[0], region[3] - region[1])
    low, high = 0.0, float(extent)
    if not closure(obstacles, region, high).closed:
        return None
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if closure(obstacles, region, middle).closed:
            high = middle
        else:
            low = middle
    return 2 * high


# LAYOUT
def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file {path}")
    try:
        library = gdstk.read_gds(str(path), unit=1e-9)
    except Exception as error:
        raise CheckError(f"cannot read {path} as GDS: {error}") from error
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        names = ", ".join(sorted(cell.name for cell in library.top_level())) or "none"
        raise CheckError(f"{path} has no cell {cell_name}; its top cells are {names}")
    cell = cells[cell_name]
    pending, seen = [cell], set()
    while pending:
        parent = pending.pop()
        for reference in parent.references:
            if isinstance(reference.cell, str):
                raise CheckError(f"{parent.name} refers to a cell {reference.cell} that {path} does not hold")
            if reference.cell.name not in seen:
                seen.add(reference.cell.name)
                pending.append(reference.cell)
    return cell


def shapes(cell, layer):
    return cell.get_polygons(depth=None, layer=layer[0], datatype=layer[1])


def ring_taps(cell, kind):
    tap = shapes(cell, pdk.TAP)
    nwell = shapes(cell, pdk.NWELL)
    if kind == "ptap":
        return gdstk.boolean(gdstk.boolean(tap, shapes(cell, pdk.PSDM), "and"), nwell, "not")
    return gdstk.boolean(gdstk.boolean(tap, shapes(cell, pdk.NSDM), "and"), nwell, "and")


def instances(cell, names, matrix=None, found=None):
    """Boxes (nm, in the cell's frame) of every instance of the named cells at any depth."""
    matrix = np.eye(3) if matrix is None else matrix
    found = [] if found is None else found
    for reference in cell.references:
        child = reference.cell
        scale = reference.magnification
        cosine, sine = math.cos(reference.rotation), math.sin(reference.rotation)
        flip = -1.0 if reference.x_reflection else 1.0
        local = np.array([[scale * cosine, -scale * sine * flip, 0.0],
                          [scale * sine, scale * cosine * flip, 0.0],
                          [0.0, 0.0, 1.0]])
        offsets = reference.repetition.get_offsets() if reference.repetition.size else np.zeros((1, 2))
        for offset in offsets:
            placed = local.copy()
            placed[0, 2] = reference.origin[0] + offset[0]
            placed[1, 2] = reference.origin[1] + offset[1]
            total = matrix @ placed
            if child.name in names:
                bounds = child.bounding_box()
                if bounds is not None:
                    (x0, y0), (x1, y1) = bounds
                    corners = total @ np.array([[x0, x1, x0, x1], [y0, y0, y1, y1], [1, 1, 1, 1]])
                    found.append((child.name, corners[0].min(), corners[1].min(), corners[0].max(), corners[1].max()))
            instances(child, names, total, found)
    return found


def containing(points, polygons):
    """Indices of the polygons that hold at least one of the points (edges count)."""
    if not points:
        return []
    xs, ys = [x for x, _ in points], [y for _, y in points]
    found = []
    for index, polygon in enumerate(polygons):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if x1 < min(xs) or x0 > max(xs) or y1 < min(ys) or y0 > max(ys):
            continue
        if any(gdstk.inside(points, [polygon])):
            found.append(index)
    return found


# CHECK
def loop(result, name, obstacles, region):
    """Checks that the obstacles close round the region; returns the closure at zero growth when closed."""
    if not obstacles:
        result.add(False, f"{name}: none found")
        return None
    state = closure(obstacles, region, 0)
    if state.closed:
        result.add(True, f"{name}: closed, no gap (limit {GAP_LIMIT:.3f} um)")
        return state
    if region:
        gap = widest_gap(obstacles, region)
    else:
        hole = hole_estimate(state)
        gap = hole and widest_gap(gdstk.boolean(obstacles, gdstk.rectangle(hole[:2], hole[2:]), "not"), hole)
    if gap is None:
        result.add(False, f"{name}: no closed ring around the {'region' if region else 'cell content'}")
    else:
        text = f"{name}: open, widest gap {um(gap)} (limit {GAP_LIMIT:.3f} um)"
        if len(state.touched) > 1:
            side, others = ("region", "between the region and the ring") if region else ("outside", "outside the ring")
            text += (f"; {len(state.touched)} pieces face the {side}, where a closed ring leaves one "
                     f"(the others are reached through a gap or lie {others})")
        result.add(False, text)
    return None


def rectangle(state):
    """Outer box and hole of the ring piece, when the piece is a rectangular loop."""
    grid = state.grid
    piece = state.pieces == state.touched[0]
    hole = ~reach(~piece, grid.border) & ~piece
    if not hole.any():
        return None
    outer, inner = grid.bounds(piece), grid.bounds(hole)
    expected = grid.box_mask(outer) & ~grid.box_mask(inner)
    if not np.array_equal(piece, expected) or not np.array_equal(hole, grid.box_mask(inner)):
        return None
    return outer, inner


def along(outer, inner, x, y):
    """Distance along the middle line of a rectangular ring, counterclockwise from its lower left corner."""
    left, bottom = (outer[0] + inner[0]) / 2, (outer[1] + inner[1]) / 2
    right, top = (outer[2] + inner[2]) / 2, (outer[3] + inner[3]) / 2
    width, height = right - left, top - bottom
    x, y = min(max(x, left), right), min(max(y, bottom), top)
    sides = [(y - bottom, x - left), (right - x, width + y - bottom),
             (top - y, width + height + right - x), (x - left, 2 * width + height + top - y)]
    return min(sides)[1], 2 * (width + height)


def contacts(result, cell, state):
    shape = rectangle(state)
    if shape is None:
        result.add(False, "contacts: the ring's tap is not a rectangular loop, so contacts are not measured along it")
        return []
    outer, inner = shape
    piece = state.pieces == state.touched[0]
    li = shapes(cell, pdk.LI)
    centres = []
    for polygon in shapes(cell, pdk.LICON):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        spot = state.grid.cell_of(x, y)
        if spot is not None and piece[spot]:
            centres.append((x, y))
    if centres:
        covered = gdstk.inside(centres, li)
        centres = [centre for centre, ok in zip(centres, covered) if ok]
    if not centres:
        result.add(False, "contacts: no licon under li1 on the ring's tap")
        return []
    positions = sorted((along(outer, inner, x, y)[0], (x, y)) for x, y in centres)
    perimeter = along(outer, inner, outer[0], outer[1])[1]
    worst = (-1.0, None, None)
    for index, (position, centre) in enumerate(positions):
        following, next_centre = positions[(index + 1) % len(positions)]
        distance = (following - position) % perimeter if len(positions) > 1 else perimeter
        if distance > worst[0]:
            worst = (distance, centre, next_centre)
    distance, first, second = worst
    ok = distance <= CONTACT_LIMIT * 1000 + 1e-6
    result.add(ok, f"contacts: {len(centres)} on the ring, largest distance between neighbours {um(distance)} "
                   f"(limit {CONTACT_LIMIT:.3f} um) from {where(*first)} to {where(*second)}")
    return centres


def carries(result, cell, net, centres):
    """The ring's licons, through li1, mcon and met1, to the met1 texts."""
    li = gdstk.boolean(shapes(cell, pdk.LI), [], "or")
    li = [li[index] for index in containing(centres, li)]
    mcons = []
    for polygon in shapes(cell, pdk.MCON):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        mcons.append(((x0 + x1) / 2, (y0 + y1) / 2))
    mcons = [centre for centre, ok in zip(mcons, gdstk.inside(mcons, li) if mcons and li else []) if ok]
    metal = gdstk.boolean(shapes(cell, pdk.MET1), [], "or")
    metal = [metal[index] for index in containing(mcons, metal)]
    texts = set()
    # The cell's own ports only: a placed cell's labels name its nets, not this cell's
    for label in cell.get_labels(depth=0, layer=pdk.MET1[0]):
        if label.texttype in LABEL_TYPES and metal and any(gdstk.inside([label.origin], metal)):
            texts.add(label.text)
    if not metal:
        result.add(False, f"net: no met1 reaches the ring through mcon and li1, so it carries no {net}")
    elif net not in texts:
        found = ", ".join(sorted(texts)) if texts else "no label"
        result.add(False, f"net: the ring's met1 carries {found}, not {net}")
    elif texts != {net}:
        result.add(False, f"net: the ring's met1 carries {net} and also {', '.join(sorted(texts - {net}))}")
    else:
        result.add(True, f"net: {net} on the ring's met1")


def devices_outside(result, cell, state):
    """Every diffusion and poly shape of the cell lies inside the ring."""
    outside = state.flood
    for layer in (pdk.DIFF, pdk.POLY):
        for polygon in shapes(cell, layer):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            box = (x0, y0, x1, y1)
            if state.grid.beyond(box) or (state.grid.overlapping(box) & outside).any():
                result.add(False, f"content: a {'diffusion' if layer == pdk.DIFF else 'poly'} shape at "
                                  f"{where(x0, y0)} lies outside the ring")
                return
    result.add(True, "content: every diffusion and poly shape lies inside the ring")


def dvdd_inside(result, cell, state, names):
    grid = state.grid
    piece = state.pieces == state.touched[0]
    inside = ~reach(~piece, grid.border)
    found = instances(cell, set(names))
    for name, x0, y0, x1, y1 in found:
        if (grid.overlapping((x0, y0, x1, y1)) & inside).any():
            result.add(False, f"dvdd: {name} placed at {where(x0, y0)} lies inside the N-well ring")
    if not any(text.startswith("dvdd:") for text in result.failed):
        result.add(True, f"dvdd: instances of {', '.join(names)} found: {len(found)}, none inside the ring")


def check(path, cell_name, kind, net, around=None, dvdd_cells=DVDD_CELLS):
    """Result of the guard-ring check; raises CheckError when it cannot run. around is (x0, y0, x1, y1) in um."""
    if kind not in KINDS:
        raise CheckError(f"kind must be ptap or nwell, got {kind!r}")
    region = None
    if around is not None:
        region = tuple(round(value * 1000, 3) for value in around)
        if len(region) != 4 or region[0] >= region[2] or region[1] >= region[3]:
            raise CheckError(f"--around must be X0,Y0,X1,Y1 in um with X0 < X1 and Y0 < Y1, got {around}")
    cell = load(path, cell_name)
    result = Result()

    taps = ring_taps(cell, kind)
    if region:
        taps = gdstk.boolean(taps, gdstk.rectangle(region[:2], region[2:]), "not")
    tap_name = "P+ tap" if kind == "ptap" else "N+ tap in N-well"
    state = loop(result, tap_name, taps, region)
    if kind == "nwell":
        wells = shapes(cell, pdk.NWELL)
        if region:
            wells = gdstk.boolean(wells, gdstk.rectangle(region[:2], region[2:]), "not")
        loop(result, "N-well", wells, region)

    if state is None:
        result.add(False, "contacts, net and placement: not checked, since the tap does not form one closed ring")
        return result
    centres = contacts(result, cell, state)
    if centres:
        carries(result, cell, net, centres)
    else:
        result.add(False, "net: not checked without contacts on the ring")
    if region is None:
        devices_outside(result, cell, state)
    if kind == "nwell":
        dvdd_inside(result, cell, state, dvdd_cells)
    return result


# COMMAND LINE
def box(text):
    try:
        values = tuple(float(value) for value in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not four numbers: {text!r}")
    if len(values) != 4:
        raise argparse.ArgumentTypeError(f"not four numbers: {text!r}")
    return values


def joined(words):
    """--around BOX as --around=BOX, because argparse reads a box that starts with a minus sign as an option."""
    words, index = list(words), 0
    while index < len(words) - 1:
        if words[index] == "--around":
            words[index:index + 2] = [f"--around={words[index + 1]}"]
        index += 1
    return words


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kavit.check guard_ring",
                                     description="Checks a guard ring in a GDS cell; exit 0 only on a pass.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--kind", required=True, choices=KINDS)
    parser.add_argument("--net", required=True)
    parser.add_argument("--around", type=box, help="region the ring must enclose, X0,Y0,X1,Y1 in um")
    parser.add_argument("--dvdd-cells", help="cells that must lie outside an N-well ring, comma separated")
    arguments = parser.parse_args(joined(sys.argv[1:] if argv is None else argv))

    if arguments.dvdd_cells is not None and arguments.kind != "nwell":
        parser.error("--dvdd-cells applies to an nwell ring only")
    names = tuple(name for name in (arguments.dvdd_cells or "").split(",") if name) or DVDD_CELLS
    title = f"guard_ring {arguments.cell} {arguments.kind} {arguments.net}"
    try:
        result = check(arguments.gds, arguments.cell, arguments.kind, arguments.net, arguments.around, names)
    except CheckError as error:
        print(f"{title}: FAIL, cannot check: {error}")
        return 2
    except Exception as error:
        print(f"{title}: FAIL, internal error: {type(error).__name__}: {error}")
        return 3
    for text in result.passed:
        print(f"  pass {text}")
    for text in result.failed:
        print(f"  FAIL {text}")
    print(f"{title}: {'PASS' if result.ok else 'FAIL'}")
    return 0 if result.ok else 1


if __name__ == "__main__":
    sys.exit(main())
