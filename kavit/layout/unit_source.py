
import klayout.db as db

from kavit import pdk
from kavit.layout import device
from kavit.layout.device import D, DIFF_TAP_SPACE, IMPLANT_SPLIT, TAP_WIDTH, Nfet, Shapes, edges, met1_pad, nsdm_inside, snap_up, tap_ring, tap_ring_rows

NAME = "kavit_unit_source"
PORTS = ("D", "VBN", "VBC", "VSS")
SIZES = device.SIZES
KEYS = ("unit_w", "unit_l", "unit_nf", "cas_w", "cas_l", "cas_nf")


def read_sizes(path=SIZES):
    return device.read_sizes(KEYS, path)


def draw(layout, sizes=None):
    """The unit current source with its cascode on top, inside a P+ tap ring, as a new top cell."""
    sizes = sizes or read_sizes()
    unit = Nfet(sizes["unit_w"], sizes["unit_l"], sizes["unit_nf"], gate_side="bottom", crossing="source")
    cascode = Nfet(sizes["cas_w"], sizes["cas_l"], sizes["cas_nf"], gate_side="top", crossing="drain")

    li_space = D(pdk.LI_SPACE)
    met1_space = D(pdk.MET1_SPACE)
    mcon = D(pdk.MCON_SIZE)
    enclosure = D(pdk.MET1_MCON_ENCLOSURE)
    side = D(pdk.DIFF_LICON_ENCLOSURE)
    poly_tap = D(pdk.POLY_TAP_SPACE)
    npc_tap = D(pdk.LICON_NPC_SPACE)
    contact_tap = max(D(pdk.POLY_LICON_DIFF_SPACE), D(pdk.POLY_LICON_PSDM_SPACE) + IMPLANT_SPLIT)

    # Half the tap spacing outside the ring, so that abutting rings keep difftap.3
    margin = max(snap_up(-(-D(pdk.DIFF_SPACE) // 2)), D(pdk.PSDM_TAP_ENCLOSURE))

    # BOTTOM: VSS rail, then the unit's gate row under VBN
    li_top, rail_top = tap_ring_rows(0, margin)
    tap_top = margin + TAP_WIDTH
    gate_row = max(rail_top + met1_space + enclosure,
                   tap_top + poly_tap + D(pdk.POLY_LICON_ENCLOSURE),
                   tap_top + contact_tap,
                   li_top + li_space,
                   li_top + npc_tap + D(pdk.NPC_LICON_ENCLOSURE))
    unit_y = snap_up(gate_row - unit.gate_contact_y)

    # MIDDLE: li1 bar for X between the devices
    x_bottom = unit_y + unit.strip_top + li_space
    x_top = x_bottom + D(pdk.LI_WIDTH)
    unit_top = unit_y + unit.finger_width
    poly_end = D(pdk.POLY_GATE_EXTENSION)
    cascode_y = snap_up(max(x_top + li_space - cascode.strip_bottom,
                            unit_top + D(pdk.DIFF_SPACE),
                            unit_top + 2 * poly_end + D(pdk.POLY_SPACE),
                            unit_top + poly_end + D(pdk.POLY_DIFF_SPACE)))

    # TOP: VBC over the cascode's gate row, the D pad, then the VSS rail
    vbc = cascode.strap_span(cascode_y)
    d_mcon = vbc[1] + met1_space + enclosure
    d_top = d_mcon + mcon + enclosure
    ring_bottom = max(d_top + met1_space - (side - enclosure),
                      d_mcon + mcon + li_space - side,
                      cascode_y + cascode.gate_contact_y + D(pdk.LICON_SIZE) + li_space - side,
                      cascode_y + cascode.bar.top + poly_tap,
                      cascode_y + cascode.gate_contact_y + D(pdk.LICON_SIZE) + contact_tap,
                      cascode_y + cascode.npc.top + npc_tap - side)
    height = snap_up(ring_bottom + TAP_WIDTH + margin)

    # WIDTH: both devices centred on x = 0, the ring clear of everything inside
    unit_x, cascode_x = unit.middle(), cascode.middle()
    unit_box, cascode_box = unit.extent().moved(unit_x, 0), cascode.extent().moved(cascode_x, 0)
    x_strips = [unit_x + x for x in unit.strip_xs("drain")] + [cascode_x + x for x in cascode.strip_xs("source")]
    half_licon = D(pdk.LICON_SIZE) // 2
    x_bar = db.Box(min(x_strips) - half_licon, x_bottom, max(x_strips) + half_licon, x_top)
    clear = max(max(-box.left, box.right) + space for box, space in (
        (unit.diff.moved(unit_x, 0), DIFF_TAP_SPACE),
        (cascode.diff.moved(cascode_x, 0), DIFF_TAP_SPACE),
        (unit.bar.moved(unit_x, 0), poly_tap),
        (cascode.bar.moved(cascode_x, 0), poly_tap),
        (unit.gate_contacts().moved(unit_x, 0), contact_tap),
        (cascode.gate_contacts().moved(cascode_x, 0), contact_tap),
        (unit.npc.moved(unit_x, 0), npc_tap - side),
        (cascode.npc.moved(cascode_x, 0), npc_tap - side),
        (unit_box, li_space - side),
        (cascode_box, li_space - side),
        (x_bar, li_space - side)))
    half_width = snap_up(clear + TAP_WIDTH + margin)
    outline = db.Box(-half_width, 0, half_width, height)

    shapes = Shapes()

    # Ring, implants and outline
    inner, rails = tap_ring(shapes, outline, margin)
    nsdm_inside(shapes, inner)
    shapes.add(pdk.BOUNDARY, *edges(outline))

    # Devices
    unit.draw(shapes, unit_x, unit_y, reach={"source": rails["bottom"][0] + enclosure, "drain": x_top})
    cascode.draw(shapes, cascode_x, cascode_y, reach={"source": x_bottom, "drain": d_mcon + mcon})
    shapes.add(pdk.LI, x_bar.left, x_bar.bottom, x_bar.right, x_bar.top)

    # Met1 straps
    vbn = unit.strap_span(unit_y)
    shapes.add(pdk.MET1, outline.left, vbn[0], outline.right, vbn[1])
    shapes.add(pdk.MET1, outline.left, vbc[0], outline.right, vbc[1])
    d_pad = met1_pad(shapes, [cascode_x + x for x in cascode.strip_xs("drain")], d_mcon)

    # Port labels
    shapes.label(pdk.MET1_LABEL, "D", d_pad.center().x, d_pad.center().y)
    for name, span in (("VBN", vbn), ("VBC", vbc), ("VSS", rails["bottom"])):
        shapes.label(pdk.MET1_LABEL, name, 0, (span[0] + span[1]) // 2)

    cell = layout.create_cell(NAME)
    shapes.write(layout, cell, dx=half_width)
    return cell


def write(path, sizes=None):
    return device.write_layout(path, draw, sizes)
