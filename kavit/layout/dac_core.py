import klayout.db as db

from kavit import pdk
from kavit.layout import cascode_mirror, decap, device, guard_ring, subdac, unit_array
from kavit.layout.device import D, GRID, Shapes, edges, snap_up
from kavit.layout.unit_array import BUS, BUS_END, BUS_PITCH, STACK, TRACK, TRACK_PITCH, VIA1, VIA1_PAD_HEIGHT, VIA2

NAME = "kavit_dac_core"
SIDES = ("A", "B")
CELLS = ("8_0", "8_1", "8_2", "8_3", "8_4", "8_5", "8_6", "4", "2", "1")
PORTS = tuple(f"{side}{cell}_{gate}" for side in SIDES for cell in CELLS for gate in ("GP", "GN")) + (
    "A_P", "A_N", "B_P", "B_N", "IREF", "AVDD", "VSS")

MET3_SPACE = D(pdk.MET3_SPACE)
VIA1_PAD_WIDTH = unit_array.VIA1_PAD_WIDTH
LEVELS = 12              # channel levels, enough for the A side's ten cells, VBN and VBC
SEARCH = 4000            # nm either way from the centred place of the switch rows
MIRROR_GAP = 2000        # nm between the mirror and sub-DAC A's row
TIES = 5                 # met1 ties from the core's ring to the array's ring on each side


def read_sizes(path=device.SIZES):
    keys = tuple(dict.fromkeys(unit_array.KEYS + subdac.KEYS + cascode_mirror.KEYS))
    return device.read_sizes(keys, path)


def labels(layout, cell, layers):
    """{text: (layer, point)} of a cell's own labels on the given label layers."""
    found = {}
    for layer in layers:
        for shape in cell.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                found[shape.text.string] = (layer, db.Point(shape.text.trans.disp))
    return found


def metal_under(layout, cell, layer, point):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).bbox()


def clash(ports, targets):
    """True when a port track and another net's target track are closer than a track pitch."""
    return any(net != other and abs(x - target) < TRACK_PITCH
               for net, x in ports for other, target in targets)


def via2(shapes, x, y):
    shapes.add(pdk.VIA2, x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)


def channel(shapes, nets, edge, far, direction):
    """One met3 level a net between the array's edge and the row at far; direction -1 runs down, +1 up.

    nets is [(name, [port x], [target x])]. Port tracks come from the array's edge, target tracks go
    on to the row. Returns {name: y of its level}.
    """
    levels = {}
    for index, (name, ports, targets) in enumerate(nets):
        y = edge + direction * (MET3_SPACE + BUS // 2 + index * BUS_PITCH)
        levels[name] = y
        end = VIA2 // 2 + D(pdk.MET2_VIA2_END_ENCLOSURE)
        for x in ports:
            low, high = sorted((edge, y + direction * end))
            shapes.add(pdk.MET2, x - TRACK // 2, low, x + TRACK // 2, high)
            via2(shapes, x, y)
        for x in targets:
            low, high = sorted((far, y - direction * end))
            shapes.add(pdk.MET2, x - TRACK // 2, low, x + TRACK // 2, high)
            via2(shapes, x, y)
        xs = ports + targets
        left, right = min(xs) - BUS_END, max(xs) + BUS_END
        grow = snap_up(max(0, device.length_for_area(pdk.MET3_AREA, BUS) - (right - left)) // 2)
        shapes.add(pdk.MET3, left - grow, y - BUS // 2, right + grow, y + BUS // 2)
    return levels


def draw(layout, sizes=None):
    """The shared unit array, sub-DAC A's switch row below it, B's mirrored above, the mirror beside A,
    the decap on VBC beside B, all inside a P+ ring to VSS."""
    sizes = sizes or read_sizes()
    array = unit_array.draw(layout, {key: sizes[key] for key in unit_array.KEYS})
    row = subdac.draw(layout, {key: sizes[key] for key in subdac.KEYS})
    mirror = cascode_mirror.draw(layout, {key: sizes[key] for key in cascode_mirror.KEYS})
    capacitor = decap.draw(layout)
    top = layout.create_cell(NAME)
    shapes = Shapes()

    array_box, row_box, mirror_box = array.bbox(), row.bbox(), mirror.bbox()
    array_ports = labels(layout, array, (pdk.MET2_LABEL,))
    row_ports = labels(layout, row, (pdk.MET2_LABEL, pdk.MET3_LABEL, pdk.MET1_LABEL))
    mirror_ports = labels(layout, mirror, (pdk.MET2_LABEL, pdk.MET1_LABEL))
    decap_box = capacitor.bbox()
    decap_ports = labels(layout, capacitor, (pdk.MET2_LABEL, pdk.MET1_LABEL))

    # The array's axis is the middle of its units, not of its outline, which holds one more bus below
    units = db.Box()
    for instance in array.each_inst():
        units += instance.bbox()
    middle_y = (units.bottom + units.top) // 2

    # CHANNELS: levels below the array for A, VBN and VBC, the same height above it for B
    height = MET3_SPACE + LEVELS * BUS_PITCH + MET3_SPACE
    row_top = array_box.bottom - height                          # A's row top edge
    row_bottom = row_top - row_box.height()
    mirror_top = row_top

    # Mirror turned half round, so that VBN and VBC face the channel and AVDD the outside
    mirror_trans = db.Trans(db.Trans.R180, mirror_box.width() + array_box.left, mirror_top)
    mirror_left = array_box.left

    def mirror_x(name):
        return mirror_trans.trans(mirror_ports[name][1]).x

    # Sub-DAC rows placed as near the centre as the array's port tracks allow
    centred = (array_box.left + array_box.right - row_box.width()) // 2
    centred -= centred % GRID
    lowest = mirror_left + mirror_box.width() + MIRROR_GAP
    a_ports = {name: point.x for name, (_, point) in array_ports.items()}
    cs = {cell: row_ports[f"CS{cell}"][1].x for cell in CELLS}
    chosen = None
    for step in range(0, SEARCH // GRID + 1):
        for offset in ((step * GRID, -step * GRID) if step else (0,)):
            left = centred + offset
            if left < lowest:
                continue
            ports_a = [(f"A{cell}", a_ports[f"A{cell}"]) for cell in CELLS] + [
                ("VBN", a_ports["VBN"]), ("VBN", a_ports["REF"]), ("VBC", a_ports["VBC"])]
            targets_a = [(f"A{cell}", left + cs[cell]) for cell in CELLS] + [
                ("VBN", mirror_x("VBN")), ("VBC", mirror_x("VBC"))]
            ports_b = [(f"B{cell}", a_ports[f"B{cell}"]) for cell in CELLS]
            targets_b = [(f"B{cell}", left + cs[cell]) for cell in CELLS]
            if not clash(ports_a, targets_a) and not clash(ports_b, targets_b):
                chosen = left
                break
        if chosen is not None:
            break
    if chosen is None:
        raise ValueError(f"no place within {SEARCH / 1000} um of the centre keeps the switch rows' tracks "
                         f"a pitch from the array's")

    # PLACEMENT: B's row is A's mirrored about the array's middle
    top.insert(db.CellInstArray(array.cell_index(), db.Trans(0, 0)))
    a_trans = db.Trans(chosen - row_box.left, row_bottom - row_box.bottom)
    b_top = 2 * middle_y - row_bottom
    b_trans = db.Trans(db.Trans.M0, chosen - row_box.left, b_top + row_box.bottom)
    top.insert(db.CellInstArray(row.cell_index(), a_trans))
    top.insert(db.CellInstArray(row.cell_index(), b_trans))
    top.insert(db.CellInstArray(mirror.cell_index(), mirror_trans))

    # DECAP in the mirror's place mirrored about the axis, left of B's row
    decap_bottom = 2 * middle_y - mirror_top
    if decap_box.height() > mirror_box.height() or array_box.left + decap_box.width() > chosen - MIRROR_GAP:
        raise ValueError(f"the decap ({decap_box.width() / 1000} x {decap_box.height() / 1000} um) does not fit "
                         f"left of B's row in the mirror's band")
    decap_trans = db.Trans(array_box.left - decap_box.left, decap_bottom - decap_box.bottom)
    top.insert(db.CellInstArray(capacitor.cell_index(), decap_trans))

    # ROUTING in the two channels
    nets_a = [(f"A{cell}", [a_ports[f"A{cell}"]], [chosen + cs[cell]]) for cell in CELLS]
    nets_a += [("VBN", [a_ports["VBN"], a_ports["REF"]], [mirror_x("VBN")]),
               ("VBC", [a_ports["VBC"]], [mirror_x("VBC")])]
    levels = channel(shapes, nets_a, array_box.bottom, row_top, -1)
    nets_b = [(f"B{cell}", [a_ports[f"B{cell}"]], [chosen + cs[cell]]) for cell in CELLS]
    channel(shapes, nets_b, array_box.top, 2 * middle_y - row_top, 1)

    # VBC: the array's joining track runs on up through the top dummy row, then jogs under the decap to TOP
    vbc_x = a_ports["VBC"]
    vbc_track = metal_under(layout, array, pdk.MET2, array_ports["VBC"][1])
    top_x = decap_trans.trans(decap_ports["TOP"][1]).x
    jog = decap_bottom - TRACK
    shapes.add(pdk.MET2, vbc_x - TRACK // 2, vbc_track.top - TRACK, vbc_x + TRACK // 2, decap_bottom - TRACK // 2)
    shapes.add(pdk.MET2, min(top_x, vbc_x) - TRACK // 2, jog - TRACK // 2, max(top_x, vbc_x) + TRACK // 2,
               jog + TRACK // 2)
    shapes.add(pdk.MET2, top_x - TRACK // 2, jog - TRACK // 2, top_x + TRACK // 2, decap_bottom + TRACK)

    # RING round everything, the same distance above the middle as below it
    reach = max(middle_y - (mirror_top - mirror_box.height()), middle_y - row_bottom)
    content = db.Box(array_box.left, middle_y - reach, array_box.right, middle_y + reach)
    ring = guard_ring.ring(shapes, content, "ptap", "VSS")
    outline = ring.outer

    # GATES out at the bottom edge for A and the top edge for B
    end = TRACK // 2
    for cell in CELLS:
        for gate in ("GP", "GN"):
            x = chosen - row_box.left + row_ports[f"{gate}{cell}"][1].x
            shapes.add(pdk.MET2, x - end, outline.bottom, x + end, row_bottom + end)
            shapes.label(pdk.MET2_LABEL, f"A{cell}_{gate}", x, outline.bottom + end)
            shapes.add(pdk.MET2, x - end, b_top - end, x + end, outline.top)
            shapes.label(pdk.MET2_LABEL, f"B{cell}_{gate}", x, outline.top - end)

    # LINES out at the right edge, on the row's own met3
    row_right = chosen + row_box.width()
    for line in ("P", "N"):
        layer, point = row_ports[line]
        strip = metal_under(layout, row, pdk.MET3, point)
        for side, y0, y1 in (("A", a_trans.trans(strip).bottom, a_trans.trans(strip).top),
                             ("B", b_trans.trans(strip).bottom, b_trans.trans(strip).top)):
            shapes.add(pdk.MET3, row_right - BUS, y0, outline.right, y1)
            shapes.label(pdk.MET3_LABEL, f"{side}_{line}", outline.right - (y1 - y0) // 2, (y0 + y1) // 2)

    # IREF on VBN's level out at the left edge
    y = levels["VBN"]
    shapes.add(pdk.MET3, outline.left, y - BUS // 2, a_ports["VBN"], y + BUS // 2)
    shapes.label(pdk.MET3_LABEL, "IREF", outline.left + BUS, y)

    # AVDD from the mirror's N-well ring out at the bottom edge
    well = mirror_trans.trans(metal_under(layout, mirror, pdk.MET1, mirror_ports["AVDD"][1]))
    x = (well.left + well.right) // 2
    ring_half = guard_ring.MET1_HALF
    y = well.bottom + ring_half
    unit_array.via1(shapes, x, y - VIA1_PAD_HEIGHT // 2)
    shapes.add(pdk.MET2, x - STACK // 2, outline.bottom, x + STACK // 2, y + STACK // 2)
    shapes.label(pdk.MET2_LABEL, "AVDD", x, outline.bottom + STACK // 2)

    # VSS: the array's ring, the rows' rails and the rings of the mirror and the decap tied to the core's ring in met1
    met1 = 2 * guard_ring.MET1_HALF
    inset = guard_ring.clearance("ptap") + met1
    for index in range(TIES):
        y = device.snap_down(array_box.bottom + (index + 1) * array_box.height() // (TIES + 1))
        shapes.add(pdk.MET1, ring.metal_inner.left - met1, y - met1, array_box.left + inset, y + met1)
        shapes.add(pdk.MET1, array_box.right - inset, y - met1, ring.metal_inner.right + met1, y + met1)
    rail = metal_under(layout, row, pdk.MET1, row_ports["VSS"][1])
    for trans in (a_trans, b_trans):
        box = trans.trans(rail)
        shapes.add(pdk.MET1, row_right - GRID, box.bottom, ring.metal_inner.right + met1, box.top)
    for placed in (mirror_trans.trans(mirror_box), decap_trans.trans(decap_box)):
        y = device.snap_down((placed.bottom + placed.top) // 2)
        shapes.add(pdk.MET1, ring.metal_inner.left - met1, y - met1, placed.left + inset, y + met1)

    shapes.add(pdk.BOUNDARY, *edges(outline))
    shapes.write(layout, top)
    return top


def write(path, sizes=None):
    return device.write_layout(path, draw, sizes)
