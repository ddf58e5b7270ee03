import klayout.db as db

from kavit import pdk
from kavit.layout import device
from kavit.layout.device import D, IMPLANT_SPLIT, PAD_HALF, TAP_WIDTH, DIFF_TAP_SPACE, Nfet, Shapes, edges, length_for_area, snap_up, tap_row

NAME = "kavit_clock_buffer"
PORTS = ("CK", "PHA", "PHB", "DVDD", "VSS")
SIZES = device.SIZES
KEYS = ("clk_l", "clk_n_w", "clk_p_w", "clk_split_n_m", "clk_split_p_m", "clk_pass_n_m", "clk_pass_p_m",
        "clk_pre_n_m", "clk_pre_p_m", "clk_drv_n_m", "clk_drv_p_m", "clk_nand_n_m", "clk_nand_p_m")

# Via pads are square so that one box encloses via1 on met1 and on met2 by the end enclosure
VIA_PAD = D(pdk.VIA1_SIZE) + 2 * max(D(pdk.MET1_VIA1_END_ENCLOSURE), D(pdk.MET2_VIA1_END_ENCLOSURE))
WIRE = D(pdk.MCON_SIZE) + 2 * D(pdk.MET1_MCON_ENCLOSURE)


def read_sizes(path=SIZES):
    return device.read_sizes(KEYS, path)


def check_sizes(sizes):
    device.require(sizes, KEYS)
    for key in KEYS:
        value = sizes[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ValueError(f"{key} must be a positive number, got {value!r}")
        if key.endswith("_m"):
            device.fingers_count(value)
    if sizes["clk_split_n_m"] != sizes["clk_split_p_m"] or sizes["clk_pass_n_m"] != 1 or sizes["clk_pass_p_m"] != 1:
        raise ValueError("the split inverter needs as many nfet as pfet fingers and the pass gate one of each")
    for stage in ("pre", "drv"):
        if sizes[f"clk_{stage}_n_m"] != sizes[f"clk_{stage}_p_m"]:
            raise ValueError(f"clk_{stage}_n_m and clk_{stage}_p_m must be equal, each finger pair shares a column")
    if sizes["clk_nand_n_m"] > sizes["clk_nand_p_m"]:
        raise ValueError("clk_nand_n_m must not exceed clk_nand_p_m, the nfets sit under the pfets")
    return {key: (int(sizes[key]) if key.endswith("_m") else float(sizes[key])) for key in KEYS}


def via(shapes, x, y, mcon=False):
    """Via1 centred on (x, y) in square met1 and met2 pads, with an mcon under it when asked."""
    half = VIA_PAD // 2
    cut = D(pdk.VIA1_SIZE) // 2
    shapes.add(pdk.MET1, x - half, y - half, x + half, y + half)
    shapes.add(pdk.MET2, x - half, y - half, x + half, y + half)
    shapes.add(pdk.VIA1, x - cut, y - cut, x + cut, y + cut)
    if mcon:
        device.mcon_at(shapes, x, y)


def strap(shapes, device_, dy, x0, x1, dx=0):
    """Met1 over the gate contacts of a device drawn at (dx, dy), from x0 to x1 at least, of the minimum area."""
    bottom, top = device_.strap_span(dy)
    end = D(pdk.MCON_SIZE) // 2 + D(pdk.MET1_MCON_END_ENCLOSURE)
    xs = [dx + device_.strips[index] for index in device_.contact_strips]
    left, right = min(min(xs) - end, x0), max(max(xs) + end, x1)
    shortfall = length_for_area(pdk.MET1_AREA, top - bottom) - (right - left)
    if shortfall > 0:
        grow = snap_up(-(-shortfall // 2))
        left, right = left - grow, right + grow
    shapes.add(pdk.MET1, left, bottom, right, top)


def draw(layout, sizes=None):
    """Both halves of the buffer, mirrored about x = 0, as a new top cell.

    The half at x < 0 is the true side (pass gate, DA) with the NAND that drives PHB, the half at
    x > 0 the complement side with the NAND that drives PHA.
    """
    sizes = check_sizes(sizes if sizes is not None else read_sizes())
    width_n, width_p, length = sizes["clk_n_w"], sizes["clk_p_w"], sizes["clk_l"]
    contact_space = IMPLANT_SPLIT + D(pdk.POLY_LICON_PSDM_SPACE)

    def nfet(fingers, crossing="drain"):
        return Nfet(width_n * fingers, length, fingers, gate_side="top", crossing=crossing)

    def pfet(fingers):
        return Nfet(width_p * fingers, length, fingers, gate_side="bottom", crossing="drain",
                    contact_space=contact_space)

    licon = D(pdk.LICON_SIZE)
    half = licon // 2
    li_space = D(pdk.LI_SPACE)
    margin = max(snap_up(-(-D(pdk.DIFF_SPACE) // 2)), D(pdk.PSDM_TAP_ENCLOSURE), D(pdk.NSDM_TAP_ENCLOSURE))
    probe_n, probe_p = nfet(1), pfet(1)

    # ROWS: P+ tap, nfets, three contact levels, pfets, N+ tap
    ptap_top = margin + TAP_WIDTH
    nfet_y = snap_up(max(ptap_top + DIFF_TAP_SPACE, ptap_top + D(pdk.GATE_TAP_SPACE),
                         ptap_top + D(pdk.POLY_TAP_SPACE) + D(pdk.POLY_GATE_EXTENSION),
                         ptap_top - D(pdk.DIFF_LICON_ENCLOSURE) + li_space - probe_n.strip_bottom))
    pitch = max(WIRE + D(pdk.MET1_SPACE), licon + li_space)
    level_n = nfet_y + probe_n.gate_contact_y + half
    level_m = level_n + pitch
    level_p = level_m + pitch
    pfet_y = level_p - half - probe_p.gate_contact_y
    pfet_top = pfet_y + probe_p.finger_width
    ntap_y = snap_up(max(pfet_top + DIFF_TAP_SPACE, pfet_top + D(pdk.GATE_TAP_SPACE),
                         pfet_top + D(pdk.POLY_GATE_EXTENSION) + D(pdk.POLY_TAP_SPACE),
                         pfet_y + probe_p.strip_top + li_space + D(pdk.DIFF_LICON_ENCLOSURE)))
    height = snap_up(ntap_y + TAP_WIDTH + max(D(pdk.NWELL_NTAP_ENCLOSURE), margin))
    nfet_middle = nfet_y + probe_n.finger_width // 2
    pfet_middle = pfet_y + probe_p.finger_width // 2

    # Met2 of the crossing, turned by half a turn about (0, level_m)
    rise = pfet_middle - level_m
    cross_a, cross_b = level_m + rise, level_m - rise
    ck_y = cross_b - VIA_PAD - D(pdk.MET2_SPACE)

    # COLUMNS: x of strip 0 of each column, the half at x < 0, from the axis outward
    sep = snap_up(max(2 * probe_n.end + D(pdk.DIFF_SPACE),
                      2 * (half + D(pdk.POLY_LICON_END_ENCLOSURE)) + D(pdk.POLY_SPACE),
                      2 * PAD_HALF + li_space,
                      2 * (half + D(pdk.MET1_MCON_END_ENCLOSURE)) + D(pdk.MET1_SPACE)))
    land = snap_up(VIA_PAD // 2 + D(pdk.MET2_SPACE) // 2)           # PHA and PHB land on the gate straps
    column = land + VIA_PAD + D(pdk.MET2_SPACE)                     # PHA and PHB leave for the top edge
    strap_end = half + D(pdk.MET1_MCON_END_ENCLOSURE)
    gap = snap_up(column + VIA_PAD // 2 + D(pdk.MET1_SPACE) + strap_end)

    nand_p = pfet(sizes["clk_nand_p_m"])
    nand_n3 = nfet(sizes["clk_nand_n_m"])
    nand_n4 = nfet(sizes["clk_nand_n_m"], crossing="source")
    drv_n, drv_p = nfet(sizes["clk_drv_n_m"]), pfet(sizes["clk_drv_p_m"])
    pre_n, pre_p = nfet(sizes["clk_pre_n_m"]), pfet(sizes["clk_pre_p_m"])
    split_n, split_p = nfet(sizes["clk_split_n_m"]), pfet(sizes["clk_split_p_m"])
    pass_n, pass_p = nfet(1), pfet(1)
    nand_width = nand_p.strips[-1]
    x4 = -gap - nand_width
    x3 = x4 - sep - nand_width
    x_drv = x3 - sep - drv_n.strips[-1]
    x_pre = x_drv - sep - pre_n.strips[-1]
    x_first = x_pre - sep - max(split_n.strips[-1], pass_n.strips[-1])
    x_vss = x_first - VIA_PAD - D(pdk.MET2_SPACE)                  # pass pfet gate down to VSS in met2
    x_dvdd = x_vss - VIA_PAD // 2 - D(pdk.MET1_SPACE) - WIRE // 2   # pass nfet gate up to DVDD in met1
    clear = snap_up(-(-D(pdk.MET1_SPACE) // 2))
    outline = db.Box(x_dvdd - WIRE // 2 - clear, 0, -(x_dvdd - WIRE // 2 - clear), height)

    cell_shapes = Shapes()
    cell_shapes.add(pdk.BOUNDARY, *edges(outline))

    # TAPS, WELL, IMPLANTS AND NPC
    _, ptap_li, vss = tap_row(cell_shapes, outline, margin, margin)
    _, ntap_li, dvdd = tap_row(cell_shapes, outline, ntap_y, max(margin, D(pdk.NWELL_NTAP_ENCLOSURE)))
    cell_shapes.add(pdk.NWELL, outline.left, pfet_y - D(pdk.NWELL_PDIFF_ENCLOSURE), outline.right, height)
    psdm_low, psdm_high, nsdm_high = ptap_top + IMPLANT_SPLIT, pfet_y - IMPLANT_SPLIT, ntap_y - IMPLANT_SPLIT
    cell_shapes.add(pdk.PSDM, outline.left, 0, outline.right, psdm_low)
    cell_shapes.add(pdk.NSDM, outline.left, psdm_low, outline.right, psdm_high)
    cell_shapes.add(pdk.PSDM, outline.left, psdm_high, outline.right, nsdm_high)
    cell_shapes.add(pdk.NSDM, outline.left, nsdm_high, outline.right, height)
    cell_shapes.add(pdk.NPC, outline.left, nfet_y + probe_n.finger_width + D(pdk.NPC_GATE_SPACE),
                    outline.right, pfet_y - D(pdk.NPC_GATE_SPACE))

    to_vss, to_dvdd = ptap_li.bottom, ntap_li.top
    bar_low, bar_high = level_m - half, level_m + half

    def joiner(shapes, x):
        """Poly from the nfet gate bar up to the pfet gate bar, centred on x."""
        width = D(pdk.POLY_WIDTH) // 2
        shapes.add(pdk.POLY, x - width, level_n - half, x + width, level_p + half)

    def inverter(shapes, x, n, p, next_x):
        """An nfet under a pfet of the same fingers, drains joined in li1 on the middle level up to next_x."""
        n.draw(shapes, x, nfet_y, reach={"source": to_vss, "drain": bar_high})
        p.draw(shapes, x, pfet_y, reach={"source": to_dvdd, "drain": bar_low})
        strap(shapes, n, nfet_y, x, x, dx=x)
        strap(shapes, p, pfet_y, x, x, dx=x)
        joiner(shapes, x)
        shapes.add(pdk.LI, x + n.strips[1] - half, bar_low, next_x + half, bar_high)

    def gate_drop(shapes, x):
        """Met1 from the middle level down to the nfet gate strap at x."""
        end = half + D(pdk.MET1_MCON_END_ENCLOSURE)
        device.mcon_at(shapes, x, level_m)
        shapes.add(pdk.MET1, x - WIRE // 2, level_n, x + WIRE // 2, level_m + WIRE // 2)
        shapes.add(pdk.MET1, x - end, level_m - WIRE // 2, x + end, level_m + WIRE // 2)

    def half_cell(true_side):
        shapes = Shapes()

        # First stage: the pass gate on the true side, the split inverter on the other
        if true_side:
            pass_n.draw(shapes, x_first, nfet_y, reach={"drain": bar_high})
            pass_p.draw(shapes, x_first, pfet_y, reach={"drain": bar_low})
            strap(shapes, pass_n, nfet_y, x_dvdd - WIRE // 2, x_first, dx=x_first)
            strap(shapes, pass_p, pfet_y, x_vss, x_first, dx=x_first)
            shapes.add(pdk.MET1, x_dvdd - WIRE // 2, level_n - WIRE // 2, x_dvdd + WIRE // 2, dvdd[1])
            via(shapes, x_vss, level_p)
            shapes.add(pdk.MET2, x_vss - WIRE // 2, vss[0], x_vss + WIRE // 2, level_p)
            via(shapes, x_vss, (vss[0] + vss[1]) // 2)
            shapes.add(pdk.LI, x_first + pass_n.strips[1] - half, bar_low, x_pre + half, bar_high)
            via(shapes, x_first, nfet_middle, mcon=True)
            via(shapes, x_first, pfet_middle, mcon=True)
            shapes.add(pdk.MET2, x_first - WIRE // 2, ck_y, x_first + WIRE // 2, pfet_middle)
        else:
            inverter(shapes, x_first, split_n, split_p, x_pre)
            via(shapes, x_first, level_n)
            shapes.add(pdk.MET2, x_first - WIRE // 2, ck_y, x_first + WIRE // 2, level_n)

        # Two inverters
        gate_drop(shapes, x_pre)
        inverter(shapes, x_pre, pre_n, pre_p, x_drv)
        gate_drop(shapes, x_drv)
        inverter(shapes, x_drv, drv_n, drv_p, x3)

        # NAND: input device outside, feedback device next to the axis
        gate_drop(shapes, x3)
        nand_p.draw(shapes, x3, pfet_y, reach={"source": to_dvdd, "drain": bar_low})
        nand_p.draw(shapes, x4, pfet_y, reach={"source": to_dvdd, "drain": bar_low})
        nand_n3.draw(shapes, x3, nfet_y, reach={"source": to_vss})
        nand_n4.draw(shapes, x4, nfet_y, reach={"source": bar_high})
        strap(shapes, nand_p, pfet_y, x3, x3, dx=x3)
        strap(shapes, nand_n3, nfet_y, x3, x3, dx=x3)
        last = x4 + nand_p.strips[-1] + strap_end
        strap(shapes, nand_n4, nfet_y, x4, last, dx=x4)
        strap(shapes, nand_p, pfet_y, x4, last, dx=x4)
        joiner(shapes, x3)
        joiner(shapes, x4 + nand_n4.strips[1])

        # Stack node between the two nfets
        stack = [x3 + x for x in nand_n3.strip_xs("drain")] + [x4 + x for x in nand_n4.strip_xs("drain")]
        for x in stack:
            device.mcon_at(shapes, x, nfet_middle)
        end = half + D(pdk.MET1_MCON_END_ENCLOSURE)
        shapes.add(pdk.MET1, min(stack) - end, nfet_middle - WIRE // 2, max(stack) + end, nfet_middle + WIRE // 2)

        # Output: every drain on one li1 bar, out to the column
        shapes.add(pdk.LI, x3 + nand_p.strips[1] - half, bar_low, -column + half, bar_high)
        return shapes

    # HALVES
    left, right = half_cell(True), half_cell(False)
    for layer, region in left.regions.items():
        cell_shapes.add_region(layer, region)
    mirror = db.Trans(db.Trans.M90)
    for layer, region in right.regions.items():
        cell_shapes.add_region(layer, region.transformed(mirror))

    # PHASE CROSSING: PHA (x > 0) lands on the pfet strap at x < 0, PHB the nfet strap at x > 0,
    # so the two wires are the same shapes turned by half a turn.
    offset = D(pdk.MET1_SPACE) + WIRE // 2 + VIA_PAD // 2 - pitch
    # PHA
    device.mcon_at(cell_shapes, column, level_m)
    cell_shapes.add(pdk.LI, column - half, level_m - half, column + half, level_m + half)
    via(cell_shapes, column, level_m + max(offset, 0))
    cell_shapes.add(pdk.MET2, column - WIRE // 2, cross_b - WIRE // 2, column + WIRE // 2, height)
    cell_shapes.add(pdk.MET2, -land - WIRE // 2, cross_a - WIRE // 2, column + WIRE // 2, cross_a + WIRE // 2)
    cell_shapes.add(pdk.MET2, -land - WIRE // 2, level_p, -land + WIRE // 2, cross_a + WIRE // 2)
    cell_shapes.add(pdk.MET1, x4 + nand_p.strips[-1], level_p - WIRE // 2, -land, level_p + WIRE // 2)
    via(cell_shapes, -land, level_p)
    # PHB
    device.mcon_at(cell_shapes, -column, level_m)
    cell_shapes.add(pdk.LI, -column - half, level_m - half, -column + half, level_m + half)
    via(cell_shapes, -column, level_m - max(offset, 0))
    cell_shapes.add(pdk.MET2, -column - WIRE // 2, cross_b - WIRE // 2, -column + WIRE // 2, height)
    cell_shapes.add(pdk.MET2, -column - WIRE // 2, cross_b - WIRE // 2, land + WIRE // 2, cross_b + WIRE // 2)
    cell_shapes.add(pdk.MET2, land - WIRE // 2, cross_b - WIRE // 2, land + WIRE // 2, level_n)
    cell_shapes.add(pdk.MET1, land, level_n - WIRE // 2, -(x4 + nand_p.strips[-1]), level_n + WIRE // 2)
    via(cell_shapes, land, level_n)

    # CK: in at the bottom edge on the axis, along under the nfets to both first stages
    cell_shapes.add(pdk.MET2, -WIRE // 2, 0, WIRE // 2, ck_y + WIRE // 2)
    cell_shapes.add(pdk.MET2, x_first - WIRE // 2, ck_y - WIRE // 2, -x_first + WIRE // 2, ck_y + WIRE // 2)

    # PORT LABELS
    top_label = height - VIA_PAD
    cell_shapes.label(pdk.MET2_LABEL, "PHA", column, top_label)
    cell_shapes.label(pdk.MET2_LABEL, "PHB", -column, top_label)
    cell_shapes.label(pdk.MET2_LABEL, "CK", 0, VIA_PAD // 2)
    cell_shapes.label(pdk.MET1_LABEL, "DVDD", 0, (dvdd[0] + dvdd[1]) // 2)
    cell_shapes.label(pdk.MET1_LABEL, "VSS", 0, (vss[0] + vss[1]) // 2)

    cell = layout.create_cell(NAME)
    cell_shapes.write(layout, cell, dx=-outline.left)
    return cell


def write(path, sizes=None):
    return device.write_layout(path, draw, sizes)
