import re
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from kavit import pdk
from kavit.check import arrangement as rules
from kavit.check import guard_ring
from kavit.check.arrangement import ArrangementError
from kavit.layout import CELLS, unit_array, unit_source
from kavit.netlist import netlist
from kavit.sizing import unit
from kavit.sizing.__main__ import write_sizes
from shared import labels, read_back, schematic_pins, trace_net, under

ROOT = Path(__file__).resolve().parents[1]
CASES_FOLDER = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "xschem" / "kavit_unit_array.sch"
SIZES_FILE = ROOT / "kavit" / "sizes.toml"
REF_UNITS = tomllib.loads(SIZES_FILE.read_text())["ref_units"]

# Conductors from met1 up and the cuts between them
CONDUCTORS = {"met1": pdk.MET1, "met2": pdk.MET2, "met3": pdk.MET3}
CUTS = [(pdk.VIA1, "met1", "met2"), (pdk.VIA2, "met2", "met3")]
LABELS = {pdk.MET1_LABEL: "met1", pdk.MET2_LABEL: "met2"}


def case(name):
    return [line for line in (CASES_FOLDER / name).read_text().splitlines() if line.strip()]


def grid(rows):
    """Token rows as {(column, row): name}, row 0 at the bottom."""
    return {(column, len(rows) - 1 - index): name
            for index, line in enumerate(rows) for column, name in enumerate(line.split())}


def rows_of(cells):
    columns = max(column for column, _ in cells) + 1
    height = max(row for _, row in cells) + 1
    return [" ".join(cells[column, row] for column in range(columns)) for row in reversed(range(height))]


def swapped(rows, *moves):
    """Rows with each pair of cells exchanged; each move names what it expects at both cells."""
    cells = grid(rows)
    for (first, first_name), (second, second_name) in moves:
        assert (cells[first], cells[second]) == (first_name, second_name)
        cells[first], cells[second] = cells[second], cells[first]
    return rows_of(cells)


def renamed(rows, one, other):
    cells = grid(rows)
    return rows_of({cell: {one: other, other: one}.get(name, name) for cell, name in cells.items()})


def mirrored(rows):
    return [" ".join(reversed(line.split())) for line in rows]


# ARRANGEMENT CHECK
def test_committed_arrangement_passes():
    report = rules.check(unit_array.ARRANGEMENT, REF_UNITS)
    assert (report.columns, report.rows) == (18, 10)
    assert report.centre == (8.5, 4.5)
    assert report.worst == ("REF", 0.5)
    assert report.sub_dac == pytest.approx((0.0, 1 / 63))


def test_committed_arrangement_is_the_output_of_interleave():
    assert unit_array.interleave() == unit_array.ARRANGEMENT


def test_committed_arrangement_turns_into_itself_upside_down_with_a_and_b_exchanged():
    cells = grid(unit_array.ARRANGEMENT)
    exchange = {"A": "B", "B": "A"}
    for (column, row), name in cells.items():
        image = exchange[name[0]] + name[1:] if rules.side(name) else name
        assert cells[column, 9 - row] == image, (column, row)


def test_sub_dacs_one_pitch_apart_fail():
    rows = case("arrangement_sub_dacs_one_pitch_apart.txt")
    with pytest.raises(ArrangementError) as error:
        rules.check(rows, REF_UNITS)
    faults = str(error.value).splitlines()[1:]
    assert len(faults) == 1
    assert "A's and B's centroids differ by +0.9683, +0.0159 pitches, more than 0.05 pitch" in faults[0]


# One A unit and one B unit exchanged a row apart move B's centroid less A's by 2/63 pitch in y
A_B_MOVES = [(((1, 5), "A8_0"), ((1, 4), "B8_0")), (((3, 5), "A8_2"), ((3, 4), "B8_2"))]


def test_sub_dacs_just_inside_the_limit_pass():
    report = rules.check(swapped(unit_array.ARRANGEMENT, A_B_MOVES[0]), REF_UNITS)
    assert report.sub_dac == pytest.approx((0.0, 3 / 63))


def test_sub_dacs_just_past_the_limit_fail():
    with pytest.raises(ArrangementError, match=r"centroids differ by \+0\.0000, \+0\.0794 pitches"):
        rules.check(swapped(unit_array.ARRANGEMENT, *A_B_MOVES), REF_UNITS)


def test_group_at_one_pitch_passes():
    report = rules.check(swapped(unit_array.ARRANGEMENT, (((9, 6), "A2"), ((9, 8), "A4"))), REF_UNITS)
    assert report.offsets["A2"] == pytest.approx((0.0, 1.0))
    assert report.worst == ("A2", pytest.approx(1.0))


def test_group_past_one_pitch_fails():
    with pytest.raises(ArrangementError, match=r"A2 centroid sits -1\.500, \+0\.000 pitches from the centre"):
        rules.check(swapped(unit_array.ARRANGEMENT, (((8, 3), "A2"), ((5, 3), "A8_1"))), REF_UNITS)


def test_reference_past_one_pitch_fails():
    moves = [(((8, 4), "REF"), ((6, 4), "A8_2")), (((8, 5), "REF"), ((6, 5), "B8_2"))]
    with pytest.raises(ArrangementError, match=r"REF centroid sits -2\.500, \+0\.000"):
        rules.check(swapped(unit_array.ARRANGEMENT, *moves), REF_UNITS)


# A8_3 ends 0.75 pitch off, A8_6 0.5 and A8_5 0.25
WORST_MOVES = [(((4, 2), "A8_3"), ((6, 2), "A8_5")), (((10, 2), "A8_3"), ((14, 2), "A8_6"))]


def test_worst_offset_in_either_order():
    rows = swapped(unit_array.ARRANGEMENT, *WORST_MOVES)
    first = rules.check(rows, REF_UNITS)
    assert first.offsets["A8_3"] == pytest.approx((0.75, 0.0))
    assert first.offsets["A8_6"] == pytest.approx((-0.5, 0.0))
    assert first.worst == ("A8_3", pytest.approx(0.75))
    second = rules.check(renamed(rows, "A8_3", "A8_6"), REF_UNITS)
    assert second.worst == ("A8_6", pytest.approx(0.75))
    image = rules.check(mirrored(rows), REF_UNITS)
    assert image.offsets["A8_3"] == pytest.approx((-0.75, 0.0))
    assert image.worst == ("A8_3", pytest.approx(0.75))


def test_mirror_image_of_the_committed_arrangement_passes():
    report = rules.check(mirrored(unit_array.ARRANGEMENT), REF_UNITS)
    assert report.worst == ("REF", 0.5)


def test_group_with_a_unit_too_many_and_one_too_few_fails():
    cells = grid(unit_array.ARRANGEMENT)
    assert cells[2, 2] == "A8_1"
    cells[2, 2] = "A8_0"
    with pytest.raises(ArrangementError) as error:
        rules.check(rows_of(cells), REF_UNITS)
    assert "A8_0 has 9 units, needs 8" in str(error.value)
    assert "A8_1 has 7 units, needs 8" in str(error.value)


def test_group_with_no_units_fails():
    cells = grid(unit_array.ARRANGEMENT)
    for cell in [cell for cell, name in cells.items() if name == "B2"]:
        cells[cell] = rules.DUMMY
    with pytest.raises(ArrangementError, match="B2 has 0 units, needs 2"):
        rules.check(rows_of(cells), REF_UNITS)


@pytest.mark.parametrize("side", ["top", "bottom", "left", "right"])
def test_missing_dummy_side_fails(side):
    rows = list(unit_array.ARRANGEMENT)
    if side in ("top", "bottom"):
        rows = rows[1:] if side == "top" else rows[:-1]
    else:
        rows = [" ".join(line.split()[1:] if side == "left" else line.split()[:-1]) for line in rows]
    with pytest.raises(ArrangementError, match=f"the {side} side lacks dummies"):
        rules.check(rows, REF_UNITS)


def test_one_unit_short_of_a_dummy_side_fails():
    rows = swapped(unit_array.ARRANGEMENT, (((0, 5), "dummy"), ((1, 5), "A8_0")))
    with pytest.raises(ArrangementError, match="the left side lacks dummies: A8_0 at column 0, row 5"):
        rules.check(rows, REF_UNITS)


def test_one_unit_cells_on_one_side_of_the_centre_fail():
    rows = swapped(unit_array.ARRANGEMENT, (((9, 5), "B1"), ((10, 3), "B8_3")))
    with pytest.raises(ArrangementError, match="do not sit either side of the centre"):
        rules.check(rows, REF_UNITS)


def test_one_unit_cells_across_one_axis_pass():
    report = rules.check(unit_array.ARRANGEMENT, REF_UNITS)
    assert report.places["A1"] == [(9, 4)] and report.places["B1"] == [(9, 5)]


@pytest.mark.parametrize("arrangement, message", [
    ("dummy dummy dummy", "a list of rows"),
    (None, "a list of rows"),
    ([], "at least three rows"),
    (["dummy dummy dummy", "dummy dummy dummy"], "at least three rows"),
    (["dummy dummy", "dummy dummy", "dummy dummy"], "at least three columns"),
    (["dummy dummy dummy", 3, "dummy dummy dummy"], "row 1 from the top is not a string"),
])
def test_garbled_arrangement_fails(arrangement, message):
    with pytest.raises(ArrangementError, match=message):
        rules.check(arrangement, REF_UNITS)


def test_smallest_arrangement_parses():
    assert rules.parse(["dummy dummy dummy"] * 3) == [["dummy"] * 3] * 3


def test_rows_of_unequal_length_fail():
    with pytest.raises(ArrangementError, match="rows differ in length: 17, 18 names"):
        rules.check(case("arrangement_uneven_rows.txt"), REF_UNITS)


def test_unknown_group_fails():
    cells = grid(unit_array.ARRANGEMENT)
    cells[1, 1] = "A8_7"
    with pytest.raises(ArrangementError, match="unknown group 'A8_7' at column 1, row 1"):
        rules.check(rows_of(cells), REF_UNITS)


@pytest.mark.parametrize("ref_units", [0, -2, 2.5, True, "2", None])
def test_bad_ref_units_fail(ref_units):
    with pytest.raises(ArrangementError, match="ref_units must be a whole number of at least 1"):
        rules.check(unit_array.ARRANGEMENT, ref_units)


def test_reference_count_off_the_sizes_file_fails():
    with pytest.raises(ArrangementError, match=f"REF has {REF_UNITS} units, needs {REF_UNITS + 1}"):
        rules.check(unit_array.ARRANGEMENT, REF_UNITS + 1)


# GENERATOR
def test_generator_refuses_a_failing_arrangement_with_the_checks_message(tmp_path):
    rows = case("arrangement_sub_dacs_one_pitch_apart.txt")
    with pytest.raises(ArrangementError) as expected:
        rules.check(rows, REF_UNITS)
    with pytest.raises(ArrangementError) as refused:
        unit_array.write(tmp_path / "bad.gds", arrangement=rows)
    assert str(refused.value) == str(expected.value)
    assert not (tmp_path / "bad.gds").exists()


def test_generator_refuses_a_reference_count_off_the_arrangement(tmp_path):
    sizes = dict(unit_array.read_sizes(), ref_units=REF_UNITS + 1)
    with pytest.raises(ArrangementError, match=f"REF has {REF_UNITS} units, needs {REF_UNITS + 1}"):
        unit_array.write(tmp_path / "bad.gds", sizes)


def test_sizes_file_holds_the_line_that_the_sizing_writes(tmp_path):
    sizes = SimpleNamespace(unit_w=3.8, unit_l=2.5, cascode_w=1.695, cascode_l=0.35, unit_overdrive=0.3, figures={})
    model = SimpleNamespace(a_vth=0.004, a_beta=0.0007, sizes=[SimpleNamespace(samples=200)], seed=11)
    pair = SimpleNamespace(width=1.25, length=0.15, figures={})
    write_sizes(tmp_path / "sizes.toml", sizes, model, pair)
    written = tomllib.loads((tmp_path / "sizes.toml").read_text())
    assert written["ref_units"] == unit.REF_UNITS == REF_UNITS
    line = re.search(r"^ref_units = .*$", (tmp_path / "sizes.toml").read_text(), re.M).group(0)
    assert line in SIZES_FILE.read_text().splitlines()


def test_no_a_track_runs_beside_a_b_track_or_the_reference():
    layout = db.Layout()
    layout.dbu = pdk.DBU
    cell = unit_source.draw(layout, unit_source.read_sizes())
    plan = unit_array.Plan(rules.check(unit_array.ARRANGEMENT, REF_UNITS), unit_array.Unit(layout, cell))
    kinds = lambda name: "shield" if name == unit_array.SHIELD else rules.side(name) or name
    for column, tracks in plan.tracks.items():
        for one, other in zip(tracks, tracks[1:]):
            pair = {kinds(one), kinds(other)}
            assert "shield" in pair or len(pair) == 1, (column, one, other)


# LAYOUT READ BACK
class Layout:
    """Merged conductors of the written array, its unit instances and its top-level labels."""

    def __init__(self, path):
        self.layout, self.top = read_back(path)
        region = lambda layer: db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer))).merged()
        self.layers = {key: region(layer) for key, layer in CONDUCTORS.items()}
        self.cuts = [(region(layer), lower, upper) for layer, lower, upper in CUTS]
        self.labels = {}
        for layer, conductor in LABELS.items():
            for shape in self.top.shapes(self.layout.layer(*layer)).each():
                if shape.is_text():
                    self.labels.setdefault(shape.text.string, []).append((conductor, shape.text.trans.disp))
        self.instances = list(self.top.each_inst())
        self.unit = self.layout.cell("kavit_unit_source")

    def net(self, label):
        """Every conductor joined to the metal under a label."""
        seeds = {}
        for conductor, point in self.labels[label]:
            seeds.setdefault(conductor, []).append(point)
        return trace_net(self.layers, self.cuts, seeds)

    def unit_pad(self):
        """The D pad of the unit cell in its own coordinates."""
        metal = db.Region(self.unit.shapes(self.layout.layer(*pdk.MET1)))
        points = labels(self.layout, self.unit, pdk.MET1_LABEL)
        assert "D" in points, "no D label in kavit_unit_source"
        return under(metal, points["D"]).merged()


@pytest.fixture(scope="module")
def array(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "kavit_unit_array.gds"
    subprocess.run([sys.executable, "-m", "kavit.layout", "kavit_unit_array", str(path)], cwd=ROOT, check=True)
    return Layout(path)


def placement(layout, pins):
    """The arrangement read back: each instance's place in the grid and the port that its D pad reaches."""
    pad = layout.unit_pad()
    nets = {pin: layout.net(pin)["met1"] for pin in pins if pin not in ("VBN", "VBC")}
    xs = sorted({instance.trans.disp.x for instance in layout.instances})
    ys = sorted({instance.trans.disp.y for instance in layout.instances})
    cells = {}
    for instance in layout.instances:
        place = (xs.index(instance.trans.disp.x), ys.index(instance.trans.disp.y))
        reached = [pin for pin, metal in nets.items() if not metal.interacting(pad.transformed(instance.trans)).is_empty()]
        assert len(reached) == 1, (place, reached)
        cells[place] = rules.DUMMY if reached == ["VSS"] else reached[0]
    return cells, xs, ys


def test_one_unit_source_instance_per_unit_and_dummy(array):
    assert array.top.name == "kavit_unit_array"
    assert len(array.instances) == 180
    assert {instance.cell.name for instance in array.instances} == {"kavit_unit_source"}
    assert all(instance.trans.rot == 0 and not instance.trans.is_mirror() for instance in array.instances)
    assert len({(instance.trans.disp.x, instance.trans.disp.y) for instance in array.instances}) == 180


def test_unit_cell_is_the_one_signed_off_alone(array, tmp_path):
    alone, alone_top = read_back(unit_source.write(tmp_path / "kavit_unit_source.gds"))
    for index in alone.layer_indexes():
        info = alone.get_info(index)
        mine = db.Region(array.unit.shapes(array.layout.layer(info.layer, info.datatype)))
        theirs = db.Region(alone_top.shapes(index))
        assert (mine ^ theirs).is_empty(), f"{info.layer}/{info.datatype}"


def test_port_labels_match_the_schematic_and_sit_on_metal(array):
    pins = schematic_pins(SCHEMATIC)
    assert sorted(array.labels) == sorted(pins)
    assert pins == unit_array.ports(REF_UNITS)
    for name, places in array.labels.items():
        for conductor, point in places:
            touched = under(array.layers[conductor], point)
            assert not touched.is_empty(), f"{name} is not on {conductor}"


def test_drain_ports_leave_at_the_top_or_bottom_edge(array):
    outline = db.Region(array.top.shapes(array.layout.layer(*pdk.BOUNDARY))).bbox()
    assert outline == array.top.bbox()
    for name in rules.groups(REF_UNITS):
        [(conductor, point)] = array.labels[name]
        assert conductor == "met2"
        edge = outline.bottom if rules.side(name) != "B" else outline.top
        assert abs(point.y - edge) <= unit_array.TRACK, name


def test_ports_are_separate_nets(array):
    metal = {pin: array.net(pin) for pin in array.labels if pin != "VSS"}
    for pin, net in metal.items():
        for other, other_net in metal.items():
            if other != pin:
                for key in net:
                    assert (net[key] & other_net[key]).is_empty(), f"{pin} and {other} share {key}"


def test_placement_read_back_reproduces_the_arrangement(array):
    cells, xs, ys = placement(array, schematic_pins(SCHEMATIC))
    assert cells == grid(unit_array.ARRANGEMENT)
    assert len({right - left for left, right in zip(xs, xs[1:])}) == 1
    assert len({top - bottom for bottom, top in zip(ys, ys[1:])}) == 1


def test_ring_dummies_have_their_gates_on_vss_and_the_rest_on_the_bias(array):
    metal = db.Region(array.unit.shapes(array.layout.layer(*pdk.MET1))).merged()
    points = labels(array.layout, array.unit, pdk.MET1_LABEL)
    straps = {name: under(metal, points[name]) for name in ("VBN", "VBC")}
    nets = {name: array.net(name)["met1"] for name in ("VBN", "VBC", "VSS")}
    xs = sorted({instance.trans.disp.x for instance in array.instances})
    ys = sorted({instance.trans.disp.y for instance in array.instances})
    for instance in array.instances:
        column, row = xs.index(instance.trans.disp.x), ys.index(instance.trans.disp.y)
        ring = column in (0, len(xs) - 1) or row in (0, len(ys) - 1)
        for name, strap in straps.items():
            reached = [net for net, region in nets.items() if not region.interacting(strap.transformed(instance.trans)).is_empty()]
            assert reached == (["VSS"] if ring else [name]), (column, row, name)


def test_array_passes_the_guard_ring_check(array, tmp_path):
    path = tmp_path / "kavit_unit_array.gds"
    array.layout.write(str(path))
    result = guard_ring.check(path, "kavit_unit_array", "ptap", "VSS")
    assert result.ok, result.failed


def test_mirror_image_arrangement_is_drawn_as_given(tmp_path):
    rows = mirrored(unit_array.ARRANGEMENT)
    layout = Layout(unit_array.write(tmp_path / "mirrored.gds", arrangement=rows))
    cells, _, _ = placement(layout, unit_array.ports(REF_UNITS))
    assert cells == grid(rows)


def test_arrangement_with_inner_dummies_is_drawn_as_given(tmp_path):
    rows = [" ".join(line.split()[:9] + [rules.DUMMY] + line.split()[9:]) for line in unit_array.ARRANGEMENT]
    report = rules.check(rows, REF_UNITS)
    assert report.offsets["REF"] == (-1.0, 0.0)
    layout = Layout(unit_array.write(tmp_path / "widened.gds", arrangement=rows))
    cells, _, _ = placement(layout, unit_array.ports(REF_UNITS))
    assert cells == grid(rows)


# SCHEMATIC
def test_schematic_holds_every_group_and_the_dummies(tmp_path):
    text = netlist(SCHEMATIC, tmp_path / "kavit_unit_array.spice").read_text()
    body = text.split(".ends")[0]
    drains = {}
    for line in body.splitlines():
        if line.startswith("x"):
            parts = line.split()
            assert parts[-1] == "kavit_unit_source"
            drains.setdefault(tuple(parts[1:5]), []).append(parts[0])
    expected = {(group, "VBN", "VBC", "VSS"): count for group, count in rules.groups(REF_UNITS).items()}
    expected[("VSS", "VSS", "VSS", "VSS")] = 52
    assert {pins: len(names) for pins, names in drains.items()} == expected
    assert re.search(r"^\.subckt kavit_unit_array " + " ".join(unit_array.ports(REF_UNITS)) + "$", text, re.M)
    assert re.search(r"^\.subckt kavit_unit_source D VBN VBC VSS$", text, re.M)


def test_cell_is_registered():
    assert CELLS["kavit_unit_array"] is unit_array
