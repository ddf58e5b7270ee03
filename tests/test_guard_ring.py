import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from kavit import pdk
from kavit.check import guard_ring as checker
from kavit.layout import guard_ring, switch_driver, unit_source
from kavit.layout.device import Shapes
from shared import patched_module, says_test_bug

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "guard_ring_gap.patch"
NETS = {"ptap": "VSS", "nwell": "AVDD"}
REGIONS = [(0, 0, 5, 5), (0, 0, 3000, 2000), (-1235, 400, 21100, 3725)]
D = pdk.to_dbu


def draw(path, kind="ptap", net=None, inner=(0, 0, 3000, 2000), edit=None, generator=guard_ring, name="ring_test"):
    """A cell holding one ring around an empty region; edit(shapes, ring) changes the drawn shapes first."""
    layout = db.Layout()
    layout.dbu = pdk.DBU
    top = layout.create_cell(name)
    shapes = Shapes()
    ring = generator.ring(shapes, db.Box(*inner), kind, net or NETS[kind])
    if edit:
        edit(shapes, ring)
    shapes.write(layout, top)
    layout.write(str(path))
    return ring


def run(path, kind="ptap", net=None, around=None, cell="ring_test", dvdd_cells=checker.DVDD_CELLS):
    return checker.check(path, cell, kind, net or NETS[kind], around, dvdd_cells)


def failures(result, prefix):
    return [text for text in result.failed if text.startswith(prefix)]


def cut(box, layers=(pdk.TAP,)):
    def edit(shapes, ring):
        for layer in layers:
            shapes.regions[layer] -= db.Region(box(ring))
    return edit


def bottom_cut(x, width):
    """A cut across the bottom side of the tap from x (nm from the tap's left edge), width nm wide."""
    return lambda ring: db.Box(ring.tap_outer.left + x, ring.tap_outer.bottom - 10,
                               ring.tap_outer.left + x + width, ring.tap_inner.bottom + 10)


def top_cut(x, width):
    return lambda ring: db.Box(ring.tap_outer.left + x, ring.tap_inner.top - 10,
                               ring.tap_outer.left + x + width, ring.tap_outer.top + 10)


def both(*edits):
    def edit(shapes, ring):
        for each in edits:
            each(shapes, ring)
    return edit


# GENERATOR: BAD PARAMETERS
@pytest.mark.parametrize("inner, kind, net, message", [
    (db.Box(0, 0, 1000, 1000), "pwell", "VSS", "kind must be ptap or nwell"),
    (db.Box(0, 0, 1000, 1000), "ptap", "", "net must be a name"),
    (db.Box(0, 0, 1000, 1000), "ptap", "V SS", "net must be a name"),
    (db.Box(0, 0, 1000, 1000), "ptap", None, "net must be a name"),
    (db.Box(), "ptap", "VSS", "positive width and height"),
    (db.Box(0, 0, 0, 1000), "nwell", "AVDD", "positive width and height"),
    ((0, 0, 1000, 1000), "ptap", "VSS", "klayout.db.Box"),
    (db.Box(0, 0, 1002, 1000), "ptap", "VSS", "off the 0.005 um grid"),
    (db.Box(-3, 0, 1000, 1000), "nwell", "AVDD", "off the 0.005 um grid"),
])
def test_bad_parameter(inner, kind, net, message):
    with pytest.raises(ValueError, match=message):
        guard_ring.ring(Shapes(), inner, kind, net)


# GENERATOR: GEOMETRY
def regions(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    region = lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
    return layout, top, region


@pytest.mark.parametrize("kind", guard_ring.KINDS)
@pytest.mark.parametrize("inner", REGIONS)
def test_loops_are_closed_and_contacted(tmp_path, kind, inner):
    ring = draw(tmp_path / "ring.gds", kind, inner=inner)
    _, _, region = regions(tmp_path / "ring.gds")
    layers = [pdk.TAP, guard_ring.IMPLANT[kind], pdk.LI, pdk.MET1] + ([pdk.NWELL] if kind == "nwell" else [])
    for layer in layers:
        loop = region(layer)
        assert loop.count() == 1 and loop.holes().count() == 1, layer
    assert region(pdk.TAP).bbox() == ring.tap_outer
    hole = db.Region(ring.tap_outer) - region(pdk.TAP)
    assert hole.bbox() == ring.tap_inner

    # Every cut sits on the tap and under li1 and met1, the corners included
    licons, mcons = region(pdk.LICON), region(pdk.MCON)
    assert (licons - region(pdk.TAP)).is_empty() and (licons - region(pdk.LI)).is_empty()
    assert (mcons - region(pdk.LI)).is_empty() and (mcons - region(pdk.MET1)).is_empty()
    middle = ring.tap_inner.enlarged(guard_ring.TAP_HALF, guard_ring.TAP_HALF)
    perimeter = 2 * (middle.width() + middle.height())
    assert perimeter % guard_ring.LICON_PITCH == 0
    assert licons.count() == perimeter // guard_ring.LICON_PITCH
    half = D(pdk.LICON_SIZE) // 2
    for x, y in ((middle.left, middle.bottom), (middle.right, middle.bottom),
                 (middle.left, middle.top), (middle.right, middle.top)):
        assert not licons.interacting(db.Region(db.Box(x - half, y - half, x + half, y + half))).is_empty()
    assert licons.space_check(D(pdk.LICON_SPACE)).is_empty()
    assert mcons.space_check(D(pdk.MCON_SPACE)).is_empty()


@pytest.mark.parametrize("kind", guard_ring.KINDS)
def test_label_on_metal(tmp_path, kind):
    draw(tmp_path / "ring.gds", kind)
    layout, top, region = regions(tmp_path / "ring.gds")
    texts = [shape.text for shape in top.shapes(layout.layer(*pdk.MET1_LABEL)).each() if shape.is_text()]
    assert [text.string for text in texts] == [NETS[kind]]
    point = texts[0].trans.disp
    assert not region(pdk.MET1).interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()


# Spacing that each layer of the ring keeps to anything the caller draws inside `inside` or outside `outer`
def required(kind):
    implant = [pdk.IMPLANT_SPACE, pdk.OPPOSITE_IMPLANT_SPACE]
    if kind == "ptap":
        implant.append(pdk.POLY_LICON_PSDM_SPACE)
    rules = {
        pdk.TAP: [pdk.DIFF_SPACE, pdk.GATE_TAP_SPACE, pdk.POLY_TAP_SPACE, pdk.POLY_LICON_DIFF_SPACE],
        guard_ring.IMPLANT[kind]: implant,
        pdk.LICON: [pdk.LICON_SPACE, pdk.LICON_NPC_SPACE],
        pdk.MCON: [pdk.MCON_SPACE],
        pdk.LI: [pdk.LI_SPACE],
        pdk.MET1: [pdk.MET1_SPACE],
    }
    if kind == "ptap":
        rules[pdk.TAP].append(pdk.PTAP_NWELL_SPACE)
    else:
        rules[pdk.NWELL] = [pdk.NWELL_SPACE, pdk.NDIFF_NWELL_SPACE, pdk.PTAP_NWELL_SPACE]
    return {layer: D(max(values)) for layer, values in rules.items()}


@pytest.mark.parametrize("kind", guard_ring.KINDS)
@pytest.mark.parametrize("inner", REGIONS)
def test_clearance_to_the_caller(tmp_path, kind, inner):
    ring = draw(tmp_path / "ring.gds", kind, inner=inner)
    _, _, region = regions(tmp_path / "ring.gds")
    assert ring.inside.contains(db.Point(inner[0], inner[1])) and ring.inside.contains(db.Point(inner[2], inner[3]))
    for layer, space in required(kind).items():
        shapes = region(layer)
        assert not shapes.is_empty(), layer
        assert (shapes - db.Region(ring.outer.enlarged(-space, -space))).is_empty(), layer
        assert (shapes & db.Region(ring.inside.enlarged(space, space))).is_empty(), layer


def test_implant_and_well_cover_the_tap(tmp_path):
    for kind in guard_ring.KINDS:
        draw(tmp_path / f"{kind}.gds", kind)
        _, _, region = regions(tmp_path / f"{kind}.gds")
        implant = region(guard_ring.IMPLANT[kind])
        assert implant.enclosing_check(region(pdk.TAP), D(pdk.PSDM_TAP_ENCLOSURE)).is_empty()
        assert implant.width_check(D(pdk.IMPLANT_WIDTH)).is_empty()
        if kind == "nwell":
            well = region(pdk.NWELL)
            assert well.enclosing_check(region(pdk.TAP), D(pdk.NWELL_NTAP_ENCLOSURE)).is_empty()
            assert well.width_check(D(pdk.NWELL_WIDTH)).is_empty()
            assert (region(pdk.PSDM)).is_empty()
        else:
            assert region(pdk.NSDM).is_empty() and region(pdk.NWELL).is_empty()


# CHECK: CLOSED RINGS
@pytest.mark.parametrize("kind", guard_ring.KINDS)
@pytest.mark.parametrize("inner", REGIONS)
def test_closed_ring_passes(tmp_path, kind, inner):
    draw(tmp_path / "ring.gds", kind, inner=inner)
    result = run(tmp_path / "ring.gds", kind)
    assert result.ok, result.failed
    assert any("largest distance between neighbours 0.340 um" in text for text in result.passed)
    around = tuple(value / 1000 for value in inner)
    result = run(tmp_path / "ring.gds", kind, around=around)
    assert result.ok, result.failed


def test_command_line_passes_and_fails(tmp_path):
    draw(tmp_path / "ring.gds", "nwell")
    command = [sys.executable, "-m", "kavit.check", "guard_ring", str(tmp_path / "ring.gds"),
               "--cell", "ring_test", "--kind", "nwell"]
    done = subprocess.run(command + ["--net", "AVDD"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.strip().endswith("guard_ring ring_test nwell AVDD: PASS")
    done = subprocess.run(command + ["--net", "VSS"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "the ring's met1 carries AVDD, not VSS" in done.stdout


# CHECK: GAPS
@pytest.mark.parametrize("kind", guard_ring.KINDS)
@pytest.mark.parametrize("around", [None, (0, 0, 3, 2)])
def test_one_grid_step_gap_fails(tmp_path, kind, around):
    """No gap is allowed, so a gap of one grid step (5 nm) is the first that fails."""
    draw(tmp_path / "ring.gds", kind, edit=cut(bottom_cut(1200, 5)))
    result = run(tmp_path / "ring.gds", kind, around=around)
    gaps = failures(result, "P+ tap" if kind == "ptap" else "N+ tap")
    assert gaps and "widest gap 0.005 um" in gaps[0], result.failed


@pytest.mark.parametrize("layer", [pdk.PSDM, pdk.NWELL])
def test_gap_in_implant_or_well_fails(tmp_path, layer):
    kind = "ptap" if layer == pdk.PSDM else "nwell"
    across = lambda ring: bottom_cut(1200, 300)(ring).enlarged(0, 1000)
    draw(tmp_path / "ring.gds", kind, edit=cut(across, layers=(layer,)))
    result = run(tmp_path / "ring.gds", kind)
    assert not result.ok
    texts = failures(result, "P+ tap" if kind == "ptap" else "N+ tap")
    assert texts and "widest gap" in texts[0]
    if kind == "nwell":
        assert "widest gap" in failures(result, "N-well")[0]


@pytest.mark.parametrize("around", [None, (0, 0, 3, 2)])
def test_widest_of_two_gaps_in_both_orders(tmp_path, around):
    answers = []
    for first, second in ((500, 1200), (1200, 500)):
        path = tmp_path / f"ring_{first}.gds"
        draw(path, "ptap", edit=both(cut(bottom_cut(900, first)), cut(top_cut(1500, second))))
        result = run(path, "ptap", around=around)
        answers.append([text for text in result.failed if "widest gap" in text])
    assert answers[0] == answers[1]
    assert "widest gap 1.200 um" in answers[0][0]


def test_gap_is_measured_across_the_whole_side_when_the_right_edge_is_notched(tmp_path):
    """A notch in the outer edge of the right side narrows that side where it is measured from the right."""
    notch = lambda ring: db.Box(ring.tap_outer.right - 50, ring.tap_outer.center().y - 50,
                                ring.tap_outer.right + 10, ring.tap_outer.center().y + 50)
    draw(tmp_path / "ring.gds", "ptap", edit=both(cut(bottom_cut(1200, 5)), cut(notch)))
    gaps = failures(run(tmp_path / "ring.gds", "ptap"), "P+ tap")
    assert gaps and "widest gap 0.005 um" in gaps[0], gaps


def test_gap_in_a_tap_loop_round_a_flat_hole(tmp_path):
    """A bare P+ tap loop round a 3.0 x 0.5 um hole, cut 5 nm wide in its bottom side. A side measured one
    grid cell too wide would reach across the hole, and no hole would be left to close."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("ring_test")
    loop = gdstk.boolean(gdstk.rectangle((-0.41, -0.41), (3.41, 0.91)), gdstk.rectangle((0, 0), (3, 0.5)), "not")
    loop = gdstk.boolean(loop, gdstk.rectangle((1.2, -0.5), (1.205, 0.1)), "not")
    for polygon in loop:
        polygon.layer, polygon.datatype = pdk.TAP
    cell.add(*loop, gdstk.rectangle((-0.6, -0.6), (3.6, 1.1), *pdk.PSDM))
    library.write_gds(str(tmp_path / "ring.gds"))
    gaps = failures(run(tmp_path / "ring.gds", "ptap"), "P+ tap")
    assert gaps and "widest gap 0.005 um" in gaps[0], gaps


def test_missing_side_reports_its_length(tmp_path):
    ring = draw(tmp_path / "ring.gds", "ptap", edit=cut(lambda ring: db.Box(
        ring.tap_outer.left - 10, ring.tap_inner.bottom, ring.tap_inner.left, ring.tap_inner.top)))
    result = run(tmp_path / "ring.gds", "ptap")
    assert f"widest gap {ring.tap_inner.height() / 1000:.3f} um" in failures(result, "P+ tap")[0]


# CHECK: CONTACTS
def move_contact(distance):
    """Moves the contact right of the second one on the bottom side so that it sits distance nm after it."""
    def edit(shapes, ring):
        middle = ring.tap_inner.enlarged(guard_ring.TAP_HALF, guard_ring.TAP_HALF)
        half = D(pdk.LICON_SIZE) // 2
        x = middle.left + 2 * guard_ring.LICON_PITCH
        y = middle.bottom
        old = db.Box(x - half, y - half, x + half, y + half)
        shift = distance - guard_ring.LICON_PITCH
        licons = shapes.regions[pdk.LICON]
        assert licons.interacting(db.Region(old)).count() == 1
        shapes.regions[pdk.LICON] = (licons - db.Region(old)) + db.Region(old.moved(shift, 0))
    return edit


@pytest.mark.parametrize("distance, ok", [(350, True), (355, False)])
def test_contact_distance_limit(tmp_path, distance, ok):
    draw(tmp_path / "ring.gds", "ptap", edit=move_contact(distance))
    result = run(tmp_path / "ring.gds", "ptap")
    text = [each for each in result.passed + result.failed if each.startswith("contacts:")][0]
    assert f"largest distance between neighbours {distance / 1000:.3f} um" in text
    assert result.ok == ok, result.failed


def remove_contacts(side, count, start):
    """Removes count contacts in a row from a side, starting at the contact start."""
    def edit(shapes, ring):
        middle = ring.tap_inner.enlarged(guard_ring.TAP_HALF, guard_ring.TAP_HALF)
        for index in range(start, start + count):
            offset = index * guard_ring.LICON_PITCH
            x, y = {"bottom": (middle.left + offset, middle.bottom), "top": (middle.left + offset, middle.top),
                    "left": (middle.left, middle.bottom + offset), "right": (middle.right, middle.bottom + offset)}[side]
            spot = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
            shapes.regions[pdk.LICON] -= shapes.regions[pdk.LICON].interacting(spot)
    return edit


def test_worst_contact_distance_in_both_orders(tmp_path):
    answers = []
    for first, second in ((1, 3), (3, 1)):
        path = tmp_path / f"ring_{first}.gds"
        draw(path, "ptap", edit=both(remove_contacts("bottom", first, 3), remove_contacts("left", second, 3)))
        result = run(path, "ptap")
        answers.append([text.split(" from ")[0] for text in failures(result, "contacts:")])
    assert answers[0] == answers[1]
    assert "largest distance between neighbours 1.360 um" in answers[0][0]


@pytest.mark.parametrize("side", guard_ring.SIDES)
def test_side_without_contacts_fails(tmp_path, side):
    draw(tmp_path / "ring.gds", "nwell", edit=remove_contacts(side, 100, 1))
    result = run(tmp_path / "ring.gds", "nwell")
    assert failures(result, "contacts:"), result.passed


def test_contact_without_li1_does_not_count(tmp_path):
    def edit(shapes, ring):
        shapes.regions[pdk.LI] -= db.Region(bottom_cut(1000, 2000)(ring))
    draw(tmp_path / "ring.gds", "ptap", edit=edit)
    assert failures(run(tmp_path / "ring.gds", "ptap"), "contacts:")


# CHECK: NET
@pytest.mark.parametrize("net, message", [
    ("AVDD", "the ring's met1 carries AVDD, not VSS"),
    (None, "the ring's met1 carries no label, not VSS"),
])
def test_wrong_or_missing_label_fails(tmp_path, net, message):
    def edit(shapes, ring):
        shapes.labels = [(layer, net, x, y) for layer, _, x, y in shapes.labels] if net else []
    draw(tmp_path / "ring.gds", "ptap", edit=edit)
    assert failures(run(tmp_path / "ring.gds", "ptap", net="VSS"), "net:") == [f"net: {message}"]


def test_second_label_on_the_ring_fails(tmp_path):
    def edit(shapes, ring):
        shapes.label(pdk.MET1_LABEL, "AVDD", ring.metal_outer.left + 100, ring.metal_outer.top - 100)
    draw(tmp_path / "ring.gds", "ptap", edit=edit)
    assert failures(run(tmp_path / "ring.gds", "ptap"), "net:") == ["net: the ring's met1 carries VSS and also AVDD"]


def test_label_off_the_ring_metal_fails(tmp_path):
    def edit(shapes, ring):
        shapes.labels = [(layer, net, ring.tap_inner.center().x, ring.tap_inner.center().y)
                         for layer, net, _, _ in shapes.labels]
    draw(tmp_path / "ring.gds", "ptap", edit=edit)
    assert failures(run(tmp_path / "ring.gds", "ptap"), "net:")


def test_metal_cut_from_the_ring_fails(tmp_path):
    def edit(shapes, ring):
        shapes.regions[pdk.MCON] = db.Region()
    draw(tmp_path / "ring.gds", "ptap", edit=edit)
    assert failures(run(tmp_path / "ring.gds", "ptap"), "net:")


# CHECK: CONTENT AND DVDD CELLS
def ring_with_driver(path, place, wrap=False):
    """An N-well ring around a 4 x 6 um region with a switch driver placed by place(ring, driver box)."""
    layout = db.Layout()
    layout.dbu = pdk.DBU
    driver = switch_driver.draw(layout)
    top = layout.create_cell("ring_test")
    shapes = Shapes()
    ring = guard_ring.ring(shapes, db.Box(0, 0, 4000, 6000), "nwell", "AVDD")
    shapes.write(layout, top)
    x, y = place(ring, driver.bbox())
    child = driver
    if wrap:
        child = layout.create_cell("driver_wrap")
        child.insert(db.CellInstArray(driver.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Trans.M0, x, y)))
    layout.write(str(path))
    return ring


def inside_ring(ring, box):
    return ring.inside.left - box.left, ring.inside.bottom + box.top


def outside_ring(ring, box):
    return ring.outer.right + D(pdk.NWELL_SPACE) - box.left, ring.outer.bottom + box.top


@pytest.mark.parametrize("wrap", [False, True])
def test_driver_inside_nwell_ring_fails(tmp_path, wrap):
    ring_with_driver(tmp_path / "ring.gds", inside_ring, wrap)
    result = run(tmp_path / "ring.gds", "nwell")
    texts = failures(result, "dvdd:")
    assert texts and "kavit_switch_driver placed at" in texts[0] and "inside the N-well ring" in texts[0]
    assert not result.ok


@pytest.mark.parametrize("wrap", [False, True])
def test_driver_outside_nwell_ring_passes(tmp_path, wrap):
    ring_with_driver(tmp_path / "ring.gds", outside_ring, wrap)
    result = run(tmp_path / "ring.gds", "nwell", around=(0, 0, 4, 6))
    assert result.ok, result.failed
    assert "dvdd: instances of kavit_switch_driver found: 1, none inside the ring" in result.passed


def test_driver_outside_fails_without_region(tmp_path):
    """Without --around the ring must enclose every tap of its kind, and the driver's N+ tap lies outside."""
    ring_with_driver(tmp_path / "ring.gds", outside_ring)
    result = run(tmp_path / "ring.gds", "nwell")
    assert "2 pieces face the outside" in failures(result, "N+ tap")[0]


@pytest.mark.parametrize("inside, ok", [(True, False), (False, True)])
def test_rotated_array_of_drivers(tmp_path, inside, ok):
    """Two drivers turned by 90 degrees in one array instance, both inside or both outside the ring."""
    layout = db.Layout()
    layout.dbu = pdk.DBU
    driver = switch_driver.draw(layout)
    top = layout.create_cell("ring_test")
    shapes = Shapes()
    ring = guard_ring.ring(shapes, db.Box(0, 0, 12000, 4000), "nwell", "AVDD")
    shapes.write(layout, top)
    turned = driver.bbox().transformed(db.Trans(db.Trans.R90))
    step = turned.width() + 1000
    if inside:
        x, y = ring.inside.left - turned.left, ring.inside.bottom - turned.bottom
    else:
        x, y = ring.outer.right + D(pdk.NWELL_SPACE) - turned.left, ring.outer.bottom - turned.bottom
    top.insert(db.CellInstArray(driver.cell_index(), db.Trans(db.Trans.R90, x, y), db.Vector(step, 0),
                                db.Vector(0, 0), 2, 1))
    layout.write(str(tmp_path / "ring.gds"))
    result = run(tmp_path / "ring.gds", "nwell", around=(0, 0, 12, 4))
    assert result.ok == ok, result.failed
    if inside:
        assert len(failures(result, "dvdd:")) == 2


def test_other_dvdd_cell_names(tmp_path):
    ring_with_driver(tmp_path / "ring.gds", inside_ring)
    result = run(tmp_path / "ring.gds", "nwell", dvdd_cells=("kavit_clock_buffer",))
    assert result.ok, result.failed


@pytest.mark.parametrize("layer, word", [(pdk.DIFF, "diffusion"), (pdk.POLY, "poly")])
def test_device_outside_the_ring_fails_and_names_its_layer(tmp_path, layer, word):
    def edit(shapes, ring):
        shapes.add(layer, ring.outer.right + 1000, 0, ring.outer.right + 2000, 1000)
    draw(tmp_path / "ring.gds", "ptap", edit=edit)
    found = failures(run(tmp_path / "ring.gds", "ptap"), "content:")
    assert len(found) == 1 and found[0].startswith(f"content: a {word} shape at "), found


@pytest.mark.parametrize("point, expected", [
    ((5, 10), [0]), ((5, 20), [0]), ((0, 15), [0]), ((10, 15), [0]),
    ((5, 9), []), ((5, 21), []), ((-1, 15), []), ((11, 15), []),
])
def test_points_on_an_edge_are_contained(point, expected):
    assert checker.containing([point], [gdstk.rectangle((0, 10), (10, 20))]) == expected


# CHECK: A RING AROUND ABUTTED CELLS THAT HAVE TAP RINGS OF THEIR OWN
def array_with_ring(path, generator, edit=None):
    layout = db.Layout()
    layout.dbu = pdk.DBU
    unit = unit_source.draw(layout)
    box = unit.bbox()
    top = layout.create_cell("array_test")
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans(0, 0), db.Vector(box.width(), 0),
                                db.Vector(0, box.height()), 3, 2))
    shapes = Shapes()
    ring = generator.ring(shapes, db.Box(0, 0, 3 * box.width(), 2 * box.height()), "ptap", "VSS")
    if edit:
        edit(shapes, ring)
    shapes.write(layout, top)
    layout.write(str(path))
    return ring


def test_ring_around_cells_with_their_own_taps(tmp_path):
    array_with_ring(tmp_path / "array.gds", guard_ring)
    result = run(tmp_path / "array.gds", "ptap", cell="array_test")
    assert result.ok, result.failed


def test_labels_inside_placed_cells_are_not_the_rings_net(tmp_path):
    """A unit tied to the ring in met1 brings its own D, VBN and VBC labels, which name its nets, not the cell's."""
    layout = db.Layout()
    layout.dbu = pdk.DBU
    unit = unit_source.draw(layout)
    box = unit.bbox()
    top = layout.create_cell("tied_test")
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans(0, 0)))
    shapes = Shapes()
    ring = guard_ring.ring(shapes, box, "ptap", "VSS")
    shapes.add(pdk.MET1, ring.metal_inner.left, box.bottom, box.right, box.top)
    shapes.write(layout, top)
    layout.write(str(tmp_path / "tied.gds"))
    assert run(tmp_path / "tied.gds", "ptap", cell="tied_test").ok

    # the same metal with a top-level label of another net is a short
    shapes.label(pdk.MET1_LABEL, "VBN", box.center().x, box.center().y)
    top.clear_shapes()
    shapes.write(layout, top)
    layout.write(str(tmp_path / "shorted.gds"))
    result = run(tmp_path / "shorted.gds", "ptap", cell="tied_test")
    assert failures(result, "net:") == ["net: the ring's met1 carries VSS and also VBN"]

def test_one_grid_step_gap_around_cells_with_their_own_taps(tmp_path):
    """The outside reaches the cells' own taps through the gap, and the gap is still measured in the ring."""
    array_with_ring(tmp_path / "array.gds", guard_ring, edit=cut(bottom_cut(2000, 5)))
    result = run(tmp_path / "array.gds", "ptap", cell="array_test")
    assert "open, widest gap 0.005 um" in failures(result, "P+ tap")[0]


# CHECK: INPUTS THAT CANNOT BE CHECKED
def test_missing_file_fails(tmp_path):
    with pytest.raises(checker.CheckError, match="no GDS file"):
        run(tmp_path / "absent.gds")
    assert checker.main([str(tmp_path / "absent.gds"), "--cell", "ring_test", "--kind", "ptap", "--net", "VSS"]) == 2


@pytest.mark.parametrize("content", [b"", b"not a layout\n", "truncated"])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    if content == "truncated":
        draw(tmp_path / "ring.gds")
        data = (tmp_path / "ring.gds").read_bytes()
        content = data[:len(data) // 2]
    path.write_bytes(content)
    with pytest.raises(checker.CheckError, match="cannot read"):
        run(path)
    assert checker.main([str(path), "--cell", "ring_test", "--kind", "ptap", "--net", "VSS"]) == 2


def test_wrong_cell_fails(tmp_path, capsys):
    draw(tmp_path / "ring.gds")
    with pytest.raises(checker.CheckError, match="has no cell other_cell; its top cells are ring_test"):
        run(tmp_path / "ring.gds", cell="other_cell")
    assert checker.main([str(tmp_path / "ring.gds"), "--cell", "other_cell", "--kind", "ptap", "--net", "VSS"]) == 2
    assert "cannot check" in capsys.readouterr().out


def test_missing_subcell_fails(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("ring_test")
    top.add(gdstk.Reference("absent_cell"))
    library.write_gds(str(tmp_path / "ring.gds"))
    with pytest.raises(checker.CheckError, match="absent_cell"):
        run(tmp_path / "ring.gds")


@pytest.mark.parametrize("kind", guard_ring.KINDS)
def test_cell_without_ring_fails(tmp_path, kind):
    layout = db.Layout()
    layout.dbu = pdk.DBU
    top = layout.create_cell("ring_test")
    top.shapes(layout.layer(*pdk.MET1)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "ring.gds"))
    result = run(tmp_path / "ring.gds", kind)
    assert not result.ok and "none found" in result.failed[0]


def test_ring_of_the_other_kind_fails(tmp_path):
    draw(tmp_path / "ring.gds", "ptap")
    assert not run(tmp_path / "ring.gds", "nwell", net="VSS").ok


@pytest.mark.parametrize("arguments", [
    ["--kind", "pwell", "--net", "VSS"],
    ["--kind", "ptap"],
    ["--kind", "ptap", "--net", "VSS", "--dvdd-cells", "kavit_switch_driver"],
    ["--kind", "ptap", "--net", "VSS", "--around", "0,0,1"],
    ["--kind", "ptap", "--net", "VSS", "--around", "0,0,a,1"],
    ["--kind", "ptap", "--net", "VSS", "--around", "3,0,1,1"],
])
def test_bad_arguments_fail(tmp_path, arguments):
    draw(tmp_path / "ring.gds")
    with pytest.raises(SystemExit) as stop:
        code = checker.main([str(tmp_path / "ring.gds"), "--cell", "ring_test"] + arguments)
        raise SystemExit(code)
    assert stop.value.code != 0


def test_internal_error_fails(tmp_path, monkeypatch, capsys):
    draw(tmp_path / "ring.gds")

    def broken(*arguments):
        raise RuntimeError("broken on purpose")
    monkeypatch.setattr(checker, "closure", broken)
    assert checker.main([str(tmp_path / "ring.gds"), "--cell", "ring_test", "--kind", "ptap", "--net", "VSS"]) == 3
    assert "internal error: RuntimeError: broken on purpose" in capsys.readouterr().out


def test_unknown_check_fails():
    done = subprocess.run([sys.executable, "-m", "kavit.check", "no_such_check"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 2 and "checks are guard_ring" in done.stderr


# PLANTED FAULT
@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    """The generator with tests/faults/guard_ring_gap.patch applied to a copy of it."""
    return patched_module(tmp_path_factory.mktemp("fault"), "kavit/layout/guard_ring.py", PATCH, "patched_guard_ring")


def test_patch_says_it_is_a_test_bug():
    assert says_test_bug(PATCH)


@pytest.mark.parametrize("kind", guard_ring.KINDS)
def test_patched_generator_fails_the_check(tmp_path, patched, kind):
    draw(tmp_path / "ring.gds", kind, generator=patched)
    result = run(tmp_path / "ring.gds", kind)
    assert not result.ok
    assert "widest gap" in result.failed[0]


def test_patched_generator_fails_around_cells_with_taps(tmp_path, patched):
    ring = array_with_ring(tmp_path / "array.gds", patched)
    result = run(tmp_path / "array.gds", "ptap", cell="array_test")
    assert f"open, widest gap {ring.tap_inner.height() / 1000:.3f} um" in result.failed[0]


# COMMAND LINE WORDS
@pytest.mark.parametrize("words, expected", [
    (["a.gds", "--around", "-1,-2,3,4"], ["a.gds", "--around=-1,-2,3,4"]),
    (["--around", "1,2,3,4", "--net", "VSS"], ["--around=1,2,3,4", "--net", "VSS"]),
    (["--net", "VSS", "--around=-1,-2,3,4"], ["--net", "VSS", "--around=-1,-2,3,4"]),
])
def test_box_joined_to_its_option(words, expected):
    assert checker.joined(words) == expected


def test_option_without_its_box_fails(tmp_path):
    with pytest.raises(SystemExit):
        checker.main([str(tmp_path / "none.gds"), "--cell", "x", "--kind", "ptap", "--net", "VSS", "--around"])
