import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kavit import pdk
from kavit.layout import CELLS, driver_strip, subdac, switch_driver
from kavit.netlist import netlist
from shared import labels, read_back, schematic_pins, trace_net, under

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "kavit_driver_strip.sch"
SYMBOL = ROOT / "xschem" / "kavit_driver_strip.sym"
DRIVER_SCHEMATIC = ROOT / "xschem" / "kavit_switch_driver.sch"
DRIVER_SYMBOL = ROOT / "xschem" / "kavit_switch_driver.sym"
BUILT_SUBDAC = ROOT / "build" / "gds" / "kavit_subdac.gds"
CONFIG = ROOT / "signoff" / "kavit_dac.toml"
SYMBOL_PIN = re.compile(r"^B 5 .*\{name=(\w+) ", re.M)

CONDUCTORS = {"poly": pdk.POLY, "li": pdk.LI, "met1": pdk.MET1, "met2": pdk.MET2}
CUTS = [(pdk.LICON, "poly", "li"), (pdk.LICON, "sd", "li"), (pdk.MCON, "li", "met1"), (pdk.VIA1, "met1", "met2")]
LABEL_LAYERS = {pdk.MET1_LABEL: "met1", pdk.MET2_LABEL: "met2"}
GATES = tuple(f"{gate}{cell}" for cell in driver_strip.CELLS for gate in ("GP", "GN"))
DATA = tuple(f"D{cell}" for cell in driver_strip.CELLS)

# The widest driver that still fits the 3.5 um from the weight-2 cell's GP to the weight-1 cell's
WIDEST_LENGTH = 0.2


def layer_of(port):
    return "met1" if port in ("DVDD", "VSS") else "met2"


class Layout:
    """Merged conductors of the written strip, its driver instances and its top-level labels."""

    def __init__(self, path):
        self.layout, self.top = read_back(path)
        region = lambda layer: db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer))).merged()
        self.layers = {key: region(layer) for key, layer in CONDUCTORS.items()}
        self.layers["sd"] = (region(pdk.DIFF) - self.layers["poly"]).merged()
        self.cuts = [(region(layer), lower, upper) for layer, lower, upper in CUTS]
        self.nwell = region(pdk.NWELL)
        self.texts = []
        for layer, conductor in LABEL_LAYERS.items():
            for shape in self.top.shapes(self.layout.layer(*layer)).each():
                if shape.is_text():
                    self.texts.append((shape.text.string, conductor, shape.text.trans.disp))
        self.labels = {text: (conductor, point) for text, conductor, point in self.texts}
        self.outline = db.Region(self.top.shapes(self.layout.layer(*pdk.BOUNDARY))).bbox()
        self.instances = sorted(self.top.each_inst(), key=lambda instance: instance.bbox().left)
        self.nets = {}

    def net(self, port):
        if port not in self.nets:
            conductor, point = self.labels[port]
            self.nets[port] = trace_net(self.layers, self.cuts, {conductor: [point]})
        return self.nets[port]

    def driver_points(self, instance):
        points = labels(self.layout, instance.cell, pdk.MET1_LABEL)
        return {name: instance.trans * db.Point(point.x, point.y) for name, point in points.items()}

    def reached(self, net):
        """(position, driver port) of every driver label that a net's met1 touches, left to right."""
        return sorted((position, name) for position, instance in enumerate(self.instances)
                      for name, point in self.driver_points(instance).items()
                      if not under(net["met1"], point).is_empty())

    def end(self, port, y):
        """The port's met2 cut to a 1 nm slice at y."""
        conductor, point = self.labels[port]
        slice_ = db.Region(db.Box(self.outline.left, y, self.outline.right, y + 1))
        return (under(self.layers[conductor], point) & slice_).bbox()


class Frame:
    """Gate labels and their met2 columns at the bottom edge of the built sub-DAC."""

    def __init__(self, path):
        if not path.is_file():
            pytest.fail(f"no built sub-DAC at {path}: run make build first")
        layout, top = read_back(path)
        self.points = labels(layout, top, pdk.MET2_LABEL)
        self.outline = top.bbox()
        met2 = db.Region(top.begin_shapes_rec(layout.layer(*pdk.MET2))).merged()
        bottom = top.bbox().bottom
        edge = db.Region(db.Box(top.bbox().left, bottom, top.bbox().right, bottom + 1))
        self.ends = {port: (under(met2, self.points[port]) & edge).bbox() for port in GATES}


@pytest.fixture(scope="module")
def strip(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "kavit_driver_strip.gds"
    subprocess.run([sys.executable, "-m", "kavit.layout", driver_strip.NAME, str(path)], cwd=ROOT, check=True)
    return Layout(path)


@pytest.fixture(scope="module")
def frame():
    return Frame(BUILT_SUBDAC)


def assert_pins_are_the_ports(schematic):
    assert schematic_pins(schematic) == list(driver_strip.PORTS)


# PORTS
def test_port_order():
    assert driver_strip.PORTS == (
        "D8_0", "D8_1", "D8_2", "D8_3", "D8_4", "D8_5", "D8_6", "D4", "D2", "D1",
        "GP8_0", "GN8_0", "GP8_1", "GN8_1", "GP8_2", "GN8_2", "GP8_3", "GN8_3", "GP8_4", "GN8_4",
        "GP8_5", "GN8_5", "GP8_6", "GN8_6", "GP4", "GN4", "GP2", "GN2", "GP1", "GN1", "DVDD", "VSS")


def test_schematic_pins_are_the_ports():
    assert_pins_are_the_ports(SCHEMATIC)


def test_schematic_with_a_pin_missing_fails(tmp_path):
    lines = SCHEMATIC.read_text().splitlines()
    kept = [line for line in lines if not re.match(r"C \{opin\.sym\} .*\blab=GN1\}", line)]
    assert len(kept) == len(lines) - 1
    partial = tmp_path / "kavit_driver_strip.sch"
    partial.write_text("\n".join(kept) + "\n")
    with pytest.raises(AssertionError):
        assert_pins_are_the_ports(partial)


def test_symbols_carry_the_ports_in_order():
    assert SYMBOL_PIN.findall(SYMBOL.read_text()) == list(driver_strip.PORTS)
    assert SYMBOL_PIN.findall(DRIVER_SYMBOL.read_text()) == schematic_pins(DRIVER_SCHEMATIC) == list(switch_driver.PORTS)


def test_every_port_label_once_on_its_own_metal(strip):
    assert strip.top.name == driver_strip.NAME
    names = [text for text, _, _ in strip.texts]
    assert sorted(names) == sorted(driver_strip.PORTS)
    for text, conductor, point in strip.texts:
        assert conductor == layer_of(text), f"{text} labelled on {conductor}"
        assert not under(strip.layers[conductor], point).is_empty(), f"{text} is not on {conductor}"


def test_gates_at_the_top_edge_and_data_at_the_bottom(strip):
    assert strip.outline == strip.top.bbox()
    half = subdac.COLUMN // 2
    for port in GATES:
        assert strip.labels[port][1].y == strip.outline.top - half, port
    for port in DATA:
        assert strip.labels[port][1].y == strip.outline.bottom + half, port


# THE SUB-DAC'S FRAME
def assert_gates_under_the_frame(points, frame_points):
    for port in GATES:
        assert points[port].x == frame_points[port].x, f"{port} at {points[port].x} nm, the sub-DAC's at {frame_points[port].x} nm"


def test_gate_ports_sit_at_the_built_sub_dacs_gate_labels(strip, frame):
    assert_gates_under_the_frame({port: point for port, (_, point) in strip.labels.items()}, frame.points)


def test_gate_ends_meet_the_sub_dacs_columns_in_a_straight_run(strip, frame):
    for port in GATES:
        end = strip.end(port, strip.outline.top - 1)
        theirs = frame.ends[port]
        assert not theirs.empty(), f"the built sub-DAC has no met2 at the bottom edge under {port}"
        assert (end.left, end.right) == (theirs.left, theirs.right), port


def test_outline_is_the_sub_dacs_width_and_one_driver_high(strip, frame, tmp_path):
    layout, alone = read_back(switch_driver.write(tmp_path / "driver.gds"))
    assert (strip.outline.left, strip.outline.right) == (frame.outline.left, frame.outline.right)
    assert strip.outline.bottom == 0 and strip.outline.height() == alone.bbox().height()


@pytest.mark.parametrize("shift", [-5, 5])
def test_a_gate_port_one_grid_step_off_fails(strip, frame, shift):
    points = {port: point for port, (_, point) in strip.labels.items()}
    points["GN4"] = db.Point(points["GN4"].x + shift, points["GN4"].y)
    with pytest.raises(AssertionError, match="GN4 at"):
        assert_gates_under_the_frame(points, frame.points)


# NETS
@pytest.mark.parametrize("kind", ["D", "GP", "GN"])
def test_each_port_reaches_its_own_driver(strip, kind):
    for position, cell in enumerate(driver_strip.CELLS):
        net = strip.net(f"{kind}{cell}")
        assert strip.reached(net) == [(position, kind)], f"{kind}{cell}"


@pytest.mark.parametrize("supply", ["DVDD", "VSS"])
def test_supplies_join_every_driver(strip, supply):
    net = strip.net(supply)
    assert strip.reached(net) == [(position, supply) for position in range(len(driver_strip.CELLS))]


def test_rails_run_the_whole_length(strip):
    for supply in ("DVDD", "VSS"):
        _, point = strip.labels[supply]
        rail = under(strip.layers["met1"], point).bbox()
        assert (rail.left, rail.right) == (strip.outline.left, strip.outline.right), supply


def test_one_n_well_over_the_whole_strip(strip):
    assert strip.nwell.count() == 1
    box = strip.nwell.bbox()
    assert (box.left, box.right) == (strip.outline.left, strip.outline.right)


def test_vss_faces_the_ring_and_the_n_well_keeps_away_from_it(strip):
    # The top edge faces the block's N-well ring to AVDD, which must never merge with the strip's own well
    rails = {supply: under(strip.layers["met1"], strip.labels[supply][1]).bbox() for supply in ("DVDD", "VSS")}
    assert rails["DVDD"].top < rails["VSS"].bottom
    assert strip.outline.top - strip.nwell.bbox().top >= pdk.to_dbu(pdk.NWELL_SPACE)


def test_well_and_implant_rules_that_signoffs_deck_leaves_out(strip):
    # Signoff's KLayout deck holds no psd.7, so the bands the strip carries through its gaps are checked here
    def region(layer):
        return db.Region(strip.top.begin_shapes_rec(strip.layout.layer(*layer))).merged()

    nwell, nsdm, psdm, diff, tap = (region(layer) for layer in (pdk.NWELL, pdk.NSDM, pdk.PSDM, pdk.DIFF, pdk.TAP))
    pdiff, ndiff, ptap, ntap = diff & psdm, diff & nsdm, tap & psdm, tap & nsdm
    assert (diff - pdiff - ndiff).is_empty() and (tap - ptap - ntap).is_empty()
    assert (nsdm & psdm).is_empty()
    um = pdk.to_dbu

    def inside(outer, inner, rule):
        return (inner - outer).is_empty() and outer.enclosing_check(inner, um(rule)).is_empty()

    def apart(first, second, rule):
        return (first & second).is_empty() and first.separation_check(second, um(rule)).is_empty()

    assert inside(nwell, pdiff, pdk.NWELL_PDIFF_ENCLOSURE) and inside(nwell, ntap, pdk.NWELL_NTAP_ENCLOSURE)
    assert apart(ndiff, nwell, pdk.NDIFF_NWELL_SPACE) and apart(ptap, nwell, pdk.PTAP_NWELL_SPACE)
    assert apart(nsdm, pdiff + ptap, pdk.OPPOSITE_IMPLANT_SPACE)
    assert apart(psdm, ndiff + ntap, pdk.OPPOSITE_IMPLANT_SPACE)
    for implant in (nsdm, psdm):
        assert implant.width_check(um(pdk.IMPLANT_WIDTH)).is_empty()
        assert all(polygon.area() * strip.layout.dbu ** 2 >= pdk.IMPLANT_AREA for polygon in implant.each())


def test_port_nets_are_separate(strip):
    nets = {port: strip.net(port) for port in driver_strip.PORTS}
    for port, net in nets.items():
        for other, other_net in nets.items():
            if other <= port:
                continue
            for key in net:
                assert (net[key] & other_net[key]).is_empty(), f"{port} and {other} share {key}"


# PLACEMENT
def test_ten_driver_instances_in_row_order(strip):
    assert [instance.cell.name for instance in strip.instances] == [switch_driver.NAME] * len(driver_strip.CELLS)
    assert len({instance.cell.cell_index() for instance in strip.instances}) == 1
    assert len({(instance.trans.rot, instance.trans.is_mirror()) for instance in strip.instances}) == 1
    boxes = [instance.bbox() for instance in strip.instances]
    assert all(box.bottom == strip.outline.bottom and box.top == strip.outline.top for box in boxes)
    assert boxes[0].left >= strip.outline.left and boxes[-1].right <= strip.outline.right
    for box, following in zip(boxes, boxes[1:]):
        assert box.right <= following.left
    for position, cell in enumerate(driver_strip.CELLS):
        x = strip.labels[f"GP{cell}"][1].x
        assert boxes[position].left < x < boxes[position].right, cell


def test_every_driver_sees_its_ports_alike(strip):
    offsets = set()
    for position, cell in enumerate(driver_strip.CELLS):
        left = strip.instances[position].bbox().left
        offsets.add(tuple(strip.labels[f"{kind}{cell}"][1].x - left for kind in ("D", "GP", "GN")))
    assert len(offsets) == 1


def test_driver_is_the_one_signed_off_alone(strip, tmp_path):
    alone, alone_top = read_back(switch_driver.write(tmp_path / "driver.gds"))
    placed = strip.layout.cell(switch_driver.NAME)
    for index in alone.layer_indexes():
        info = alone.get_info(index)
        mine = db.Region(placed.shapes(strip.layout.layer(info.layer, info.datatype)))
        theirs = db.Region(alone_top.shapes(index))
        assert (mine ^ theirs).is_empty(), f"{info.layer}/{info.datatype}"


# SIZES
def test_widest_driver_that_fits_draws_and_one_step_wider_fails(tmp_path):
    sizes = dict(driver_strip.read_sizes(), drv_l=WIDEST_LENGTH)
    layout = Layout(driver_strip.write(tmp_path / "widest.gds", sizes))
    gates = driver_strip.Frame(sizes).gates
    assert {port: layout.labels[port][1].x for port in GATES} == {port: gates[port] for port in GATES}
    with pytest.raises(ValueError, match="the drivers of 2 and 1 overlap by 20 nm"):
        driver_strip.write(tmp_path / "wider.gds", dict(sizes, drv_l=WIDEST_LENGTH + pdk.GRID))
    assert not (tmp_path / "wider.gds").exists()


@pytest.mark.parametrize("key, value, message", [
    ("drv_n_w", 0.642, "off the 0.005 um grid"),
    ("drv_l", "0.15", "positive number"),
    ("drv_p_w", True, "positive number"),
    ("switch_l", 0.145, "below the kit minimum"),
])
def test_garbled_size_fails(tmp_path, key, value, message):
    sizes = dict(driver_strip.read_sizes(), **{key: value})
    with pytest.raises(ValueError, match=message):
        driver_strip.write(tmp_path / "bad.gds", sizes)
    assert not (tmp_path / "bad.gds").exists()


@pytest.mark.parametrize("absent", ["drv_p_w", "switch_w_per_unit"])
def test_missing_size_fails(tmp_path, absent):
    sizes = {key: value for key, value in driver_strip.read_sizes().items() if key != absent}
    with pytest.raises(ValueError, match=f"sizes have no {absent}$"):
        driver_strip.write(tmp_path / "bad.gds", sizes)


def sizes_lines(keys):
    lines = [line for line in (ROOT / "kavit" / "sizes.toml").read_text().splitlines() if line.split(" = ")[0] in keys]
    assert sorted(line.split(" = ")[0] for line in lines) == sorted(keys), "sizes file lacks a key"
    return lines


def test_sizes_file_without_a_key_fails(tmp_path):
    partial = tmp_path / "sizes.toml"
    partial.write_text("\n".join(sizes_lines([key for key in driver_strip.KEYS if key != "drv_n_w"])) + "\n")
    with pytest.raises(ValueError, match="has no drv_n_w$"):
        driver_strip.read_sizes(partial)


def test_garbled_sizes_file_fails(tmp_path):
    first, *rest = sizes_lines(driver_strip.KEYS)
    garbled = tmp_path / "sizes.toml"
    garbled.write_text("\n".join([first.replace(" = ", " = = "), *rest]) + "\n")
    with pytest.raises(ValueError, match="Expected value|Invalid"):
        driver_strip.read_sizes(garbled)


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        driver_strip.read_sizes(tmp_path / "absent.toml")


# SCHEMATIC
def test_schematic_places_the_drivers_in_row_order(tmp_path):
    text = netlist(SCHEMATIC, tmp_path / "kavit_driver_strip.spice").read_text()
    assert re.search(r"^\.subckt kavit_driver_strip " + " ".join(driver_strip.PORTS) + "$",
                     text.replace("\n+ ", " "), re.M)
    body = text.split(".ends")[0]
    instances = [line.split() for line in body.splitlines() if line.startswith("x")]
    assert [parts[0] for parts in instances] == [f"x{cell}" for cell in driver_strip.CELLS]
    for parts, cell in zip(instances, driver_strip.CELLS):
        assert parts[1:] == [f"D{cell}", f"GP{cell}", f"GN{cell}", "DVDD", "VSS", switch_driver.NAME]
    assert re.search(r"^\.subckt kavit_switch_driver D GP GN DVDD VSS$", text, re.M)


# REGISTRATION
def test_cell_is_registered_and_extracted_with_capacitance_only():
    assert CELLS[driver_strip.NAME] is driver_strip
    config = tomllib.loads(CONFIG.read_text())
    assert driver_strip.NAME in config["library"]["cells"]
    assert driver_strip.NAME not in [cell["name"] for cell in config.get("cell", [])]
    makefile = (ROOT / "Makefile").read_text()
    assert re.search(r"^CELLS := .*\bkavit_driver_strip\b", makefile, re.M)
    rule = re.search(r"^\$\(BUILD\)/netlist/kavit_driver_strip\.spice: (.*)$", makefile, re.M)
    assert rule and set(rule.group(1).split()) >= {"xschem/kavit_switch_driver.sch", "xschem/kavit_switch_driver.sym"}
