from dataclasses import dataclass

from kavit.sizing.unit import BINARY_BITS, UNARY_BITS

DUMMY = "dummy"
SIDES = ("A", "B")
REFERENCE = "REF"
CENTROID_LIMIT = 1.0  # pitches from the centre, each axis
SUB_DAC_LIMIT = 0.05  # pitches between A's and B's centroids, each axis
TOLERANCE = 1e-9


class ArrangementError(ValueError):
    pass


def groups(ref_units):
    """Units of every drain group: the unary cells and binary cells of A and B, then the reference."""
    if isinstance(ref_units, bool) or not isinstance(ref_units, int) or ref_units < 1:
        raise ArrangementError(f"ref_units must be a whole number of at least 1, got {ref_units!r}")
    unary_weight = 2 ** BINARY_BITS
    units = {}
    for side in SIDES:
        units.update({f"{side}{unary_weight}_{index}": unary_weight for index in range(2 ** UNARY_BITS - 1)})
        units.update({f"{side}{2 ** bit}": 2 ** bit for bit in reversed(range(BINARY_BITS))})
    units[REFERENCE] = ref_units
    return units


def side(group):
    return group[0] if group[0] in SIDES else None


@dataclass
class Report:
    columns: int
    rows: int
    centre: tuple  # column, row
    places: dict  # group: [(column, row), ...], row 0 at the bottom
    offsets: dict  # group: (dx, dy) of its centroid from the centre, in pitches
    worst: tuple  # group, largest |dx| or |dy| among the groups held to CENTROID_LIMIT
    sub_dac: tuple  # B's centroid less A's, (dx, dy) in pitches


def parse(arrangement):
    """Token rows, top row first."""
    if isinstance(arrangement, (str, bytes)) or not isinstance(arrangement, (list, tuple)):
        raise ArrangementError(f"an arrangement is a list of rows of group names, got {type(arrangement).__name__}")
    rows = []
    for index, row in enumerate(arrangement):
        if not isinstance(row, str):
            raise ArrangementError(f"row {index} from the top is not a string of group names: {row!r}")
        rows.append(row.split())
    if len(rows) < 3:
        raise ArrangementError(f"an arrangement needs at least three rows, got {len(rows)}")
    widths = sorted({len(row) for row in rows})
    if len(widths) != 1:
        raise ArrangementError(f"rows differ in length: {', '.join(map(str, widths))} names")
    if widths[0] < 3:
        raise ArrangementError(f"an arrangement needs at least three columns, got {widths[0]}")
    return rows


def centroid(places):
    return (sum(column for column, _ in places) / len(places), sum(row for _, row in places) / len(places))


def check(arrangement, ref_units):
    """Report of an arrangement that keeps every rule; ArrangementError naming every rule it breaks."""
    counts = groups(ref_units)
    rows = parse(arrangement)
    height, width = len(rows), len(rows[0])
    centre = ((width - 1) / 2, (height - 1) / 2)
    faults = []

    # Places, row 0 at the bottom
    places = {group: [] for group in counts}
    for index, names in enumerate(rows):
        row = height - 1 - index
        for column, name in enumerate(names):
            if name == DUMMY:
                continue
            if name not in counts:
                faults.append(f"unknown group {name!r} at column {column}, row {row}")
                continue
            places[name].append((column, row))

    # Dummy ring
    ring = {
        "bottom": [(column, 0) for column in range(width)],
        "top": [(column, height - 1) for column in range(width)],
        "left": [(0, row) for row in range(height)],
        "right": [(width - 1, row) for row in range(height)],
    }
    for name, cells in ring.items():
        held = [f"{rows[height - 1 - row][column]} at column {column}, row {row}" for column, row in cells
                if rows[height - 1 - row][column] != DUMMY]
        if held:
            faults.append(f"the {name} side lacks dummies: {'; '.join(held)}")

    # Unit counts
    for group, count in counts.items():
        if len(places[group]) != count:
            faults.append(f"{group} has {len(places[group])} units, needs {count}")

    # Group centroids
    offsets = {}
    for group, cells in places.items():
        if cells:
            x, y = centroid(cells)
            offsets[group] = (x - centre[0], y - centre[1])
    held = [group for group in counts if group in offsets and (counts[group] >= 2 or group == REFERENCE)]
    worst = (None, 0.0)
    for group in held:
        offset = max(abs(value) for value in offsets[group])
        if worst[0] is None or offset > worst[1]:
            worst = (group, offset)
        if offset > CENTROID_LIMIT + TOLERANCE:
            dx, dy = offsets[group]
            faults.append(f"{group} centroid sits {dx:+.3f}, {dy:+.3f} pitches from the centre, "
                          f"more than {CENTROID_LIMIT:g} pitch")

    # Sub-DAC centroids
    sub_dac = (0.0, 0.0)
    totals = {}
    for name in SIDES:
        cells = [cell for group in counts if side(group) == name for cell in places[group]]
        if cells:
            totals[name] = centroid(cells)
    if len(totals) == len(SIDES):
        sub_dac = tuple(b - a for a, b in zip(totals["A"], totals["B"]))
        if max(abs(value) for value in sub_dac) > SUB_DAC_LIMIT + TOLERANCE:
            faults.append(f"A's and B's centroids differ by {sub_dac[0]:+.4f}, {sub_dac[1]:+.4f} pitches, "
                          f"more than {SUB_DAC_LIMIT:g} pitch")

    # One-unit cells either side of the centre, across at least one of its axes
    single = [group for group, count in counts.items() if count == 1 and side(group)]
    if len(single) == 2 and all(len(places[group]) == 1 for group in single):
        (ax, ay), (bx, by) = (places[group][0] for group in single)
        products = [(ax - centre[0]) * (bx - centre[0]), (ay - centre[1]) * (by - centre[1])]
        if min(products) >= 0:
            faults.append(f"{single[0]} at column {ax}, row {ay} and {single[1]} at column {bx}, row {by} "
                          f"do not sit either side of the centre ({centre[0]:g}, {centre[1]:g}) in either axis")

    if faults:
        raise ArrangementError("arrangement breaks its rules:\n  " + "\n  ".join(faults))
    return Report(width, height, centre, places, offsets, worst, sub_dac)
