
import klayout.db as db

from kavit import pdk
from kavit.layout import device
from kavit.layout.device import D, DIFF_TAP_SPACE, IMPLANT_SPLIT, PAD_HALF, TAP_WIDTH, Row, Shapes, edges, mcon_at, met1_pad, snap_up, tap_row

NAME = "kavit_switch_driver"
PORTS = ("D", "GP", "GN", "DVDD", "VSS")
SIZES = device.SIZES
KEYS = ("drv_l", "drv_n_w", "drv_p_w")

# Gate k lies between strips k and k + 1 in both rows
GATES = ("GN", "D", "D", "D", "DBAR", "GP")
NFET_STRIPS = ("GP", "GP_STACK", "VSS", "DBAR", "VSS", "GN_STACK", "GN")
PFET_STRIPS = ("DVDD", "GP", "DVDD", "DBAR", "DVDD", "GN", "DVDD")


def read_sizes(path=SIZES):
    return device.read_sizes(KEYS, path)


def half_space(rule):
    return snap_up(-(-D(rule) // 2))


def draw(layout, sizes=None):
    """Inverter and two cross-coupled NAND2 gates on one nfet row and one pfet row, as a new top cell."""
    sizes = sizes or read_sizes()
    device.require(sizes, KEYS)
    nfets = Row(sizes["drv_n_w"], sizes["drv_l"], len(GATES))
    pfets = Row(sizes["drv_p_w"], sizes["drv_l"], len(GATES))

    licon = D(pdk.LICON_SIZE)
    half = licon // 2
    li_space = D(pdk.LI_SPACE)
    mcon = D(pdk.MCON_SIZE)
    enclosure = D(pdk.MET1_MCON_ENCLOSURE)
    end_enclosure = D(pdk.MET1_MCON_END_ENCLOSURE)
    side = D(pdk.DIFF_LICON_ENCLOSURE)
    npc_licon = D(pdk.NPC_LICON_ENCLOSURE)
    npc_gate = D(pdk.NPC_GATE_SPACE)
    poly_side = D(pdk.POLY_LICON_ENCLOSURE)
    poly_end = D(pdk.POLY_LICON_END_ENCLOSURE)
    poly_extension = D(pdk.POLY_GATE_EXTENSION)
    pad_half = PAD_HALF

    # Half of each spacing outside the tap rows and past the row ends, so that abutting cells stay legal
    margin = max(half_space(pdk.DIFF_SPACE), D(pdk.PSDM_TAP_ENCLOSURE), D(pdk.NSDM_TAP_ENCLOSURE))

    # BOTTOM: P+ tap under the VSS rail, then the nfet row
    ptap_top = margin + TAP_WIDTH
    ptap_li_top = ptap_top - side
    nfet_y = snap_up(max(ptap_top + DIFF_TAP_SPACE,
                         ptap_top + D(pdk.GATE_TAP_SPACE),
                         ptap_top + D(pdk.POLY_TAP_SPACE) + poly_extension,
                         ptap_li_top + li_space - nfets.strip_bottom))
    nfet_top = nfet_y + nfets.finger_width

    # MIDDLE: three levels of contacts and met1 (GP, GN, then D) between the rows
    level_gp = snap_up(half + max(nfet_y + nfets.strip_top + li_space,
                                  nfet_top + D(pdk.POLY_LICON_DIFF_SPACE),
                                  nfet_top + npc_gate + npc_licon))
    pitch = max(mcon + 2 * enclosure + D(pdk.MET1_SPACE), licon + li_space)
    level_gn = level_gp + pitch
    level_d = level_gn + pitch
    pfet_y = snap_up(max(level_d + half + li_space - pfets.strip_bottom,
                         level_d + half + D(pdk.POLY_LICON_PSDM_SPACE) + IMPLANT_SPLIT,
                         level_d + half + D(pdk.POLY_LICON_DIFF_SPACE),
                         level_d + half + npc_licon + npc_gate,
                         nfet_top + D(pdk.NDIFF_NWELL_SPACE) + D(pdk.NWELL_PDIFF_ENCLOSURE)))
    pfet_top = pfet_y + pfets.finger_width

    # TOP: N+ tap under the DVDD rail, inside the N-well
    ntap_y = snap_up(max(pfet_top + DIFF_TAP_SPACE,
                         pfet_top + D(pdk.GATE_TAP_SPACE),
                         pfet_top + poly_extension + D(pdk.POLY_TAP_SPACE),
                         pfet_y + pfets.strip_top + li_space + side))
    ntap_top = ntap_y + TAP_WIDTH
    height = snap_up(ntap_top + max(D(pdk.NWELL_NTAP_ENCLOSURE), margin))

    # WIDTH: the rows' ends and the contacts on strips 0 and 6, each with half its spacing to the side.
    # The N-well stops at the sides, so the pfet row keeps its whole well enclosure inside the cell.
    strips = nfets.strips
    last = strips[-1]
    clear = max(nfets.end + half_space(pdk.DIFF_SPACE),
                pfets.end + D(pdk.NWELL_PDIFF_ENCLOSURE),
                half + poly_side + half_space(pdk.POLY_SPACE),
                pad_half + half_space(pdk.LI_SPACE),
                half + end_enclosure + half_space(pdk.MET1_SPACE))
    clear = snap_up(clear)
    outline = db.Box(-clear, 0, last + clear, height)

    shapes = Shapes()
    shapes.add(pdk.BOUNDARY, *edges(outline))

    # Taps, well and implants
    _, ptap_li, vss = tap_row(shapes, outline, margin, margin)
    _, ntap_li, dvdd = tap_row(shapes, outline, ntap_y, max(margin, D(pdk.NWELL_NTAP_ENCLOSURE)))
    shapes.add(pdk.NWELL, outline.left, pfet_y - D(pdk.NWELL_PDIFF_ENCLOSURE), outline.right, height)
    psdm_low = ptap_top + IMPLANT_SPLIT
    psdm_high = pfet_y - IMPLANT_SPLIT
    nsdm_high = ntap_y - IMPLANT_SPLIT
    shapes.add(pdk.PSDM, outline.left, 0, outline.right, psdm_low)
    shapes.add(pdk.NSDM, outline.left, psdm_low, outline.right, psdm_high)
    shapes.add(pdk.PSDM, outline.left, psdm_high, outline.right, nsdm_high)
    shapes.add(pdk.NSDM, outline.left, nsdm_high, outline.right, height)
    shapes.add(pdk.NPC, outline.left, nfet_top + npc_gate, outline.right, pfet_y - npc_gate)

    # Rows, each strip's li1 run to its net
    nfet_reach = {index: ptap_li.bottom for index, net in enumerate(NFET_STRIPS) if net == "VSS"}
    nfet_reach.update({0: level_gp + half, 3: pfet_y + pfets.strip_bottom, 6: level_gn + half})
    pfet_reach = {index: ntap_li.top for index, net in enumerate(PFET_STRIPS) if net == "DVDD"}
    pfet_reach.update({1: level_gp - half, 5: level_gn - half})
    nfets.draw(shapes, 0, nfet_y, reach=nfet_reach)
    pfets.draw(shapes, 0, pfet_y, reach=pfet_reach)

    # Gate columns through both rows
    for x in nfets.gates:
        shapes.add(pdk.POLY, x, nfet_y - poly_extension, x + nfets.length, pfet_top + poly_extension)

    # GP: strip 0 below to strip 1 above in li1, on to gate 5 at the right end in met1
    shapes.add(pdk.LI, strips[0] - half, level_gp - half, strips[1] + half, level_gp + half)
    contact(shapes, strips[-1], level_d, pad_half, db.Box(nfets.gates[5], level_d - half - poly_end,
                                                          last + half + poly_side, level_d + half + poly_end))
    mcon_at(shapes, strips[0], level_gp)
    gp_track = db.Box(strips[0] - half - end_enclosure, level_gp - half - enclosure,
                      last + half + enclosure, level_gp + half + enclosure)
    shapes.add(pdk.MET1, *edges(gp_track))
    shapes.add(pdk.MET1, last - half - enclosure, level_gp - half - enclosure,
               last + half + enclosure, level_d + half + end_enclosure)

    # GN: strip 6 below to strip 5 above in li1, on to gate 0 at the left end in met1
    shapes.add(pdk.LI, strips[5] - half, level_gn - half, strips[6] + half, level_gn + half)
    contact(shapes, strips[0], level_gn, pad_half, db.Box(strips[0] - half - poly_side, level_gn - half - poly_end,
                                                          nfets.gates[0] + nfets.length, level_gn + half + poly_end))
    mcon_at(shapes, strips[5], level_gn)
    gn_track = db.Box(strips[0] - half - end_enclosure, level_gn - half - enclosure,
                      strips[5] + half + end_enclosure, level_gn + half + enclosure)
    shapes.add(pdk.MET1, *edges(gn_track))

    # DBAR: li1 from strip 3 of both rows to a contact on gate 4
    gate_4 = nfets.gate_middle(4)
    contact(shapes, gate_4, level_gp, pad_half, db.Box(gate_4 - half - poly_side, level_gp - half - poly_end,
                                                        gate_4 + half + poly_side, level_gp + half + poly_end),
            via_up=False)
    shapes.add(pdk.LI, strips[3] - half, level_gp - half, gate_4 + pad_half, level_gp + half)

    # D: gates 1 to 3 joined by a poly bar, contacted on strip 2
    contact(shapes, strips[2], level_d, pad_half, db.Box(nfets.gates[1], level_d - half - poly_side,
                                                         nfets.gates[3] + nfets.length, level_d + half + poly_side))
    d_pad = met1_pad(shapes, [strips[2]], level_d - half)

    # Port labels
    middle = (outline.left + outline.right) // 2
    shapes.label(pdk.MET1_LABEL, "D", d_pad.center().x, d_pad.center().y)
    shapes.label(pdk.MET1_LABEL, "GP", strips[3], level_gp)
    shapes.label(pdk.MET1_LABEL, "GN", strips[3], level_gn)
    shapes.label(pdk.MET1_LABEL, "DVDD", middle, (dvdd[0] + dvdd[1]) // 2)
    shapes.label(pdk.MET1_LABEL, "VSS", middle, (vss[0] + vss[1]) // 2)

    cell = layout.create_cell(NAME)
    shapes.write(layout, cell, dx=-outline.left)
    return cell


def contact(shapes, x, y, pad_half, poly, via_up=True):
    """A poly contact centred on (x, y) under an li1 pad, with an mcon on top when via_up."""
    half = D(pdk.LICON_SIZE) // 2
    shapes.add(pdk.POLY, *edges(poly))
    shapes.add(pdk.LICON, x - half, y - half, x + half, y + half)
    shapes.add(pdk.LI, x - pad_half, y - half, x + pad_half, y + half)
    if via_up:
        mcon_at(shapes, x, y)


def write(path, sizes=None):
    return device.write_layout(path, draw, sizes)
