import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kavit import pdk
from kavit.layout import CELLS, subdac, switch_pair, unit_array
from kavit.netlist import netlist
from shared import labels, read_back, schematic_pins, trace_net, under

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "kavit_subdac.sch"
SYMBOL = ROOT / "xschem" / "kavit_subdac.sym"
CONFIG = ROOT / "signoff" / "kavit_dac.toml"
SYMBOL_PIN = re.compile(r"^B 5 .*\{name=(\w+) ", re.M)

# Conductors from diffusion to met3 and the cuts between them
CONDUCTORS = {"poly": pdk.POLY, "li": pdk.LI, "met1": pdk.MET1, "met2": pdk.MET2, "met3": pdk.MET3}
CUTS = [(pdk.LICON, "poly", "li"), (pdk.LICON, "sd", "li"), (pdk.MCON, "li", "met1"),
        (pdk.VIA1, "met1", "met2"), (pdk.VIA2, "met2", "met3")]
LABEL_LAYERS = {pdk.MET1_LABEL: "met1", pdk.MET2_LABEL: "met2", pdk.MET3_LABEL: "met3"}

# The core routes every CS end to a drain track of the array, laid at its track pitch
CS_PITCH = unit_array.TRACK_PITCH
FULL_SCALE_MA = 1.0
TECHLEF = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


def layer_of(port):
    if port in ("P", "N"):
        return "met3"
    return "met1" if port == "VSS" else "met2"


class Layout:
    """Merged conductors of the written row, its pair instances and its top-level labels."""

    def __init__(self, path):
        self.layout, self.top = read_back(path)
        region = lambda layer: db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer))).merged()
        self.layers = {key: region(layer) for key, layer in CONDUCTORS.items()}
        diff = region(pdk.DIFF)
        self.layers["sd"] = (diff - self.layers["poly"]).merged()
        self.cuts = [(region(layer), lower, upper) for layer, lower, upper in CUTS]
        self.via2 = region(pdk.VIA2)
        self.texts = []
        for layer, conductor in LABEL_LAYERS.items():
            for shape in self.top.shapes(self.layout.layer(*layer)).each():
                if shape.is_text():
                    self.texts.append((shape.text.string, conductor, shape.text.trans.disp))
        self.labels = {text: (conductor, point) for text, conductor, point in self.texts}
        self.outline = db.Region(self.top.shapes(self.layout.layer(*pdk.BOUNDARY))).bbox()
        self.instances = sorted(self.top.each_inst(), key=lambda instance: instance.trans.disp.x)

    def net(self, port):
        conductor, point = self.labels[port]
        return trace_net(self.layers, self.cuts, {conductor: [point]})

    def pair_points(self, instance):
        """The met1 label points of one placed pair, in the row's coordinates."""
        points = labels(self.layout, instance.cell, pdk.MET1_LABEL)
        return {name: instance.trans * db.Point(point.x, point.y) for name, point in points.items()}

    def reached(self, net):
        """(position, pair port) of every pair label that a net's met1 touches, positions left to right."""
        return sorted((position, name) for position, instance in enumerate(self.instances)
                      for name, point in self.pair_points(instance).items()
                      if not under(net["met1"], point).is_empty())

    def line(self, port):
        conductor, point = self.labels[port]
        return under(self.layers[conductor], point)


@pytest.fixture(scope="module")
def row(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "kavit_subdac.gds"
    subprocess.run([sys.executable, "-m", "kavit.layout", "kavit_subdac", str(path)], cwd=ROOT, check=True)
    return Layout(path)


def assert_pins_are_the_ports(schematic):
    assert schematic_pins(schematic) == list(subdac.PORTS)


def assert_cs_ends_apart(ends):
    """ends maps each CS port to its met2 box at the top edge; neighbours keep a track pitch between them."""
    boxes = sorted(ends.items(), key=lambda item: item[1].left)
    for (name, box), (other, other_box) in zip(boxes, boxes[1:]):
        gap = other_box.left - box.right
        assert gap >= CS_PITCH, f"{name} and {other} ends are {gap} nm apart, less than {CS_PITCH} nm"


# PORTS
def test_schematic_pins_are_the_ports():
    assert_pins_are_the_ports(SCHEMATIC)


def test_schematic_with_a_pin_missing_fails(tmp_path):
    lines = SCHEMATIC.read_text().splitlines()
    kept = [line for line in lines if not re.match(r"C \{ipin\.sym\} .*\blab=GN4\}", line)]
    assert len(kept) == len(lines) - 1
    partial = tmp_path / "kavit_subdac.sch"
    partial.write_text("\n".join(kept) + "\n")
    with pytest.raises(AssertionError):
        assert_pins_are_the_ports(partial)


def test_symbols_carry_the_ports_in_order():
    assert SYMBOL_PIN.findall(SYMBOL.read_text()) == list(subdac.PORTS)
    for weight in switch_pair.WEIGHTS:
        symbol = ROOT / "xschem" / f"kavit_switch_pair_w{weight}.sym"
        pair_schematic = ROOT / "xschem" / f"kavit_switch_pair_w{weight}.sch"
        assert SYMBOL_PIN.findall(symbol.read_text()) == schematic_pins(pair_schematic) == list(switch_pair.PORTS)


def test_every_port_label_once_on_its_own_metal(row):
    assert row.top.name == "kavit_subdac"
    names = [text for text, _, _ in row.texts]
    assert sorted(names) == sorted(subdac.PORTS)
    for text, conductor, point in row.texts:
        assert conductor == layer_of(text), f"{text} labelled on {conductor}"
        assert not under(row.layers[conductor], point).is_empty(), f"{text} is not on {conductor}"


def test_cs_ports_at_the_top_edge_and_gates_at_the_bottom(row):
    assert row.outline == row.top.bbox()
    half = subdac.COLUMN // 2
    for cell, _ in subdac.ROW:
        assert row.labels[f"CS{cell}"][1].y == row.outline.top - half
        for gate in ("GP", "GN"):
            assert row.labels[f"{gate}{cell}"][1].y == row.outline.bottom + half


def cs_ends(row):
    """The met2 under each CS label, cut to the top edge."""
    edge = db.Region(db.Box(row.outline.left, row.outline.top - 1, row.outline.right, row.outline.top))
    return {f"CS{cell}": (row.line(f"CS{cell}") & edge).bbox() for cell, _ in subdac.ROW}


def test_cs_ends_keep_a_track_pitch_apart(row):
    ends = cs_ends(row)
    assert all(not box.empty() for box in ends.values())
    assert_cs_ends_apart(ends)


@pytest.mark.parametrize("gap, fails", [(CS_PITCH, False), (CS_PITCH - 5, True)])
def test_cs_ends_just_inside_a_track_pitch_fail(row, gap, fails):
    ends = cs_ends(row)
    first, second = ends["CS8_0"], ends["CS8_1"]
    ends["CS8_1"] = second.moved(first.right + gap - second.left, 0)
    if fails:
        with pytest.raises(AssertionError, match="CS8_0 and CS8_1 ends"):
            assert_cs_ends_apart(ends)
    else:
        assert_cs_ends_apart(ends)


# NETS
@pytest.mark.parametrize("gate", ["CS", "GP", "GN"])
def test_cs_and_gate_ports_reach_their_own_pair(row, gate):
    for position, (cell, _) in enumerate(subdac.ROW):
        net = row.net(f"{gate}{cell}")
        assert row.reached(net) == [(position, gate)], f"{gate}{cell}"


@pytest.mark.parametrize("line, drain", [("P", "DP"), ("N", "DN")])
def test_each_line_reaches_every_pair_on_its_own_drain(row, line, drain):
    net = row.net(line)
    assert row.reached(net) == [(position, drain) for position in range(len(subdac.ROW))]


def test_vss_joins_every_pair(row):
    net = row.net("VSS")
    assert row.reached(net) == [(position, "VSS") for position in range(len(subdac.ROW))]


def test_port_nets_are_separate(row):
    nets = {port: row.net(port) for port in subdac.PORTS}
    for port, net in nets.items():
        for other, other_net in nets.items():
            if other <= port:
                continue
            for key in net:
                assert (net[key] & other_net[key]).is_empty(), f"{port} and {other} share {key}"


# PLACEMENT
def test_one_pair_instance_per_position_in_order(row):
    names = [switch_pair.name(weight) for _, weight in subdac.ROW]
    assert [instance.cell.name for instance in row.instances] == names
    assert all(instance.trans.rot == 0 and not instance.trans.is_mirror() for instance in row.instances)
    boxes = [instance.bbox() for instance in row.instances]
    assert boxes[0].left == row.outline.left and boxes[-1].right == row.outline.right
    assert all(box.bottom == row.outline.bottom and box.top == row.outline.top for box in boxes)
    for box, following in zip(boxes, boxes[1:]):
        assert box.right == following.left


def test_pair_cells_are_the_ones_signed_off_alone(row, tmp_path):
    for weight in switch_pair.WEIGHTS:
        alone, alone_top = read_back(switch_pair.write(tmp_path / f"w{weight}.gds", weight))
        placed = row.layout.cell(switch_pair.name(weight))
        for index in alone.layer_indexes():
            info = alone.get_info(index)
            mine = db.Region(placed.shapes(row.layout.layer(info.layer, info.datatype)))
            theirs = db.Region(alone_top.shapes(index))
            assert (mine ^ theirs).is_empty(), f"w{weight} {info.layer}/{info.datatype}"


# LINES
def kit_met3_density():
    """Met3's DC average current density in mA/um from the kit's nominal techlef."""
    text = TECHLEF.read_text()
    block = re.search(r"^LAYER met3\n(.*?)^END met3", text, re.M | re.S)
    assert block, f"{TECHLEF} has no met3 layer"
    value = re.search(r"DCCURRENTDENSITY AVERAGE ([\d.]+) ;", block.group(1))
    assert value, f"{TECHLEF} gives no DC current density for met3"
    return float(value.group(1))


def test_density_is_the_kits():
    assert subdac.MET3_CURRENT_DENSITY == kit_met3_density()
    assert subdac.LINE_CURRENT == FULL_SCALE_MA


@pytest.mark.parametrize("line", ["P", "N"])
def test_line_width_carries_full_scale(row, line):
    metal = row.line(line)
    assert metal.count() == 1 and metal.is_box()
    box = metal.bbox()
    assert box.right == row.outline.right
    assert box.height() * pdk.DBU * kit_met3_density() >= FULL_SCALE_MA


@pytest.mark.parametrize("width, message", [
    (0.145, "carries 0.986 mA, less than the 1 mA"),
    (0.32, "holds no via2"),
    (0.333, "on the 0.005 um grid"),
    ("2", "on the 0.005 um grid"),
])
def test_line_too_narrow_or_garbled_fails(tmp_path, width, message):
    with pytest.raises(ValueError, match=message):
        subdac.write(tmp_path / "bad.gds", line_width=width)
    assert not (tmp_path / "bad.gds").exists()


def test_narrowest_line_that_lands_a_via2_is_drawn(tmp_path):
    layout = Layout(subdac.write(tmp_path / "narrow.gds", line_width=0.33))
    assert layout.line("P").bbox().height() == layout.line("N").bbox().height() == 330
    assert layout.reached(layout.net("P")) == [(position, "DP") for position in range(len(subdac.ROW))]


def taps(row, line):
    """Via2 under a line, for each pair in the pair's own coordinates."""
    metal = row.line(line)
    found = []
    for instance in row.instances:
        cuts = row.via2.interacting(metal) & db.Region(instance.bbox())
        found.append(cuts.transformed(instance.trans.inverted()))
    return found


def test_lines_tap_every_pair_of_a_weight_alike_and_mirror_each_other(row):
    lines = {line: taps(row, line) for line in ("P", "N")}
    first = {}
    for position, (_, weight) in enumerate(subdac.ROW):
        pair = row.instances[position].cell
        points = labels(row.layout, pair, pdk.MET1_LABEL)
        met2 = db.Region(pair.shapes(row.layout.layer(*pdk.MET2))).merged()
        columns = {net: under(met2, points[net]).bbox() for net in ("DP", "DN")}
        p, n = lines["P"][position], lines["N"][position]
        assert p.count() == n.count() > 0
        assert (p - db.Region(columns["DP"])).is_empty() and (n - db.Region(columns["DN"])).is_empty()

        # N's taps are P's mirrored about the pair's middle and moved onto the DN column
        mirror = db.Trans(columns["DN"].center().x - columns["DP"].center().x, 2 * points["CS"].y) * db.Trans(db.Trans.M0)
        assert (p.transformed(mirror) ^ n).is_empty()
        first.setdefault(weight, position)
        assert (p ^ lines["P"][first[weight]]).is_empty() and (n ^ lines["N"][first[weight]]).is_empty()


def test_columns_cross_both_lines_alike(row):
    lines = {line: row.line(line) for line in ("P", "N")}
    for cell, _ in subdac.ROW:
        for port in (f"CS{cell}", f"GP{cell}", f"GN{cell}"):
            met2 = row.net(port)["met2"]
            crossed = {line: (met2 & metal).area() for line, metal in lines.items()}
            assert crossed["P"] == crossed["N"] > 0, f"{port} crosses {crossed}"


# SCHEMATIC
def test_schematic_places_the_pairs_in_row_order(tmp_path):
    text = netlist(SCHEMATIC, tmp_path / "kavit_subdac.spice").read_text()
    assert re.search(r"^\.subckt kavit_subdac " + " ".join(subdac.PORTS) + "$", text.replace("\n+ ", " "), re.M)
    body = text.split(".ends")[0]
    instances = [line.split() for line in body.splitlines() if line.startswith("x")]
    assert [parts[0] for parts in instances] == [f"x{cell}" for cell, _ in subdac.ROW]
    for parts, (cell, weight) in zip(instances, subdac.ROW):
        assert parts[1:] == [f"CS{cell}", "P", "N", f"GP{cell}", f"GN{cell}", "VSS", switch_pair.name(weight)]
    for weight in switch_pair.WEIGHTS:
        assert re.search(rf"^\.subckt {switch_pair.name(weight)} CS DP DN GP GN VSS$", text, re.M)


# REGISTRATION
def test_cell_is_registered():
    assert CELLS["kavit_subdac"] is subdac
    config = tomllib.loads(CONFIG.read_text())
    assert "kavit_subdac" in config["library"]["cells"]
    [entry] = [cell for cell in config.get("cell", []) if cell["name"] == "kavit_subdac"]
    assert entry["parasitics"] == "rc"


def test_sizes_without_a_key_fail(tmp_path):
    with pytest.raises(ValueError, match="no switch_l"):
        subdac.write(tmp_path / "bad.gds", {"switch_w_per_unit": 3.0})
