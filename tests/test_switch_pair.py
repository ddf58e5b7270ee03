import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kavit import pdk, spice
from kavit.layout import CELLS, switch_pair
from kavit.netlist import netlist
from kavit.sizing import devices
from shared import SIZES as FILE_SIZES
from shared import labels, read_back, schematic_pins, trace_net

ROOT = Path(__file__).resolve().parents[1]
OTHER_SIZES = {"switch_w_per_unit": 2.5, "switch_l": 0.18}
SIZES = [None, OTHER_SIZES]
CASES = [(weight, sizes) for weight in switch_pair.WEIGHTS for sizes in SIZES]
CASE_IDS = [f"w{weight}-{'file' if sizes is None else 'other'}" for weight, sizes in CASES]

# Conductors and the cuts between them, as the kit stacks them
CONDUCTORS = {"poly": pdk.POLY, "li": pdk.LI, "met1": pdk.MET1, "met2": pdk.MET2}
CUTS = [(pdk.LICON, "poly", "li"), (pdk.LICON, "sd", "li"), (pdk.MCON, "li", "met1"), (pdk.VIA1, "met1", "met2")]


def schematic(weight):
    return ROOT / "xschem" / f"kavit_switch_pair_w{weight}.sch"


def sizes_of(sizes):
    return switch_pair.read_sizes() if sizes is None else sizes


class Layout:
    """Merged layers of a written cell and its labels, read back from the GDS."""

    def __init__(self, path):
        self.layout, self.top = read_back(path)
        region = lambda layer: db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer))).merged()
        self.layers = {key: region(layer) for key, layer in CONDUCTORS.items()}
        self.diff = region(pdk.DIFF)
        self.gates = self.layers["poly"] & self.diff
        self.layers["sd"] = (self.diff - self.layers["poly"]).merged()
        cuts = {layer: region(layer) for layer in (pdk.LICON, pdk.MCON, pdk.VIA1)}
        self.cuts = [(cuts[layer], lower, upper) for layer, lower, upper in CUTS]
        self.labels = labels(self.layout, self.top, pdk.MET1_LABEL)

    def net(self, label):
        """Every conductor joined to the met1 under a label."""
        net = trace_net(self.layers, self.cuts, {"met1": [self.labels[label]]})
        assert not net["met1"].is_empty(), f"{label} is not on met1"
        return net


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    cells = {}
    for weight, sizes in CASES:
        path = folder / f"w{weight}_{'file' if sizes is None else 'other'}.gds"
        switch_pair.write(path, weight, sizes)
        cells[weight, sizes is None] = Layout(path)
    return cells


def cell(written, weight, sizes):
    return written[weight, sizes is None]


def centroid(gates):
    """Area-weighted centre of the gates, twice over, in nm, and their area."""
    area = x = y = 0
    for polygon in gates.each():
        assert polygon.is_box()
        box = polygon.bbox()
        area += box.area()
        x += box.area() * (box.left + box.right)
        y += box.area() * (box.bottom + box.top)
    return x, y, area


# BAD PARAMETERS
@pytest.mark.parametrize("weight", [0, 3, 16, -1, 2.0, "8", True, None])
def test_weight_outside_the_set_fails(weight, tmp_path):
    with pytest.raises(ValueError, match="weight must be one of 1, 2, 4, 8"):
        switch_pair.write(tmp_path / "bad.gds", weight, {"switch_w_per_unit": 1.0, "switch_l": 0.15})


@pytest.mark.parametrize("weight", switch_pair.WEIGHTS)
def test_half_just_below_the_minimum_fails(weight, tmp_path):
    with pytest.raises(ValueError, match="below the kit minimum of 0.42 um"):
        switch_pair.write(tmp_path / "bad.gds", weight, {"switch_w_per_unit": 0.83, "switch_l": 0.15})


@pytest.mark.parametrize("weight", switch_pair.WEIGHTS)
def test_half_at_the_minimum_is_drawn(weight, tmp_path):
    layout = Layout(switch_pair.write(tmp_path / "cell.gds", weight, {"switch_w_per_unit": 0.84, "switch_l": 0.15}))
    heights = {polygon.bbox().height() for polygon in layout.gates.each()}
    assert heights == {420}


@pytest.mark.parametrize("sizes, message", [
    ({"switch_w_per_unit": 1.005, "switch_l": 0.15}, "off the 0.005 um grid"),
    ({"switch_w_per_unit": 0.845, "switch_l": 0.15}, "off the 0.005 um grid"),
    ({"switch_w_per_unit": 1.0, "switch_l": 0.152}, "off the 0.005 um grid"),
    ({"switch_w_per_unit": 1.0, "switch_l": 0.145}, "below the kit minimum"),
    ({"switch_w_per_unit": 0.0, "switch_l": 0.15}, "positive number"),
    ({"switch_w_per_unit": "1.0", "switch_l": 0.15}, "positive number"),
    ({"switch_w_per_unit": 1.0, "switch_l": -0.15}, "positive number"),
    ({"switch_w_per_unit": 1.0}, "no switch_l"),
    ({"switch_l": 0.15}, "no switch_w_per_unit"),
])
def test_bad_size_fails(sizes, message, tmp_path):
    with pytest.raises(ValueError, match=message):
        switch_pair.write(tmp_path / "bad.gds", 8, sizes)


def test_unknown_weight_on_the_command_line_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "kavit.layout", "kavit_switch_pair_w3", str(tmp_path / "bad.gds")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    assert "no generator for kavit_switch_pair_w3" in run.stderr
    assert not (tmp_path / "bad.gds").exists()


# PORTS
@pytest.mark.parametrize("weight", switch_pair.WEIGHTS)
def test_ports_match_schematic(weight):
    assert schematic_pins(schematic(weight)) == list(switch_pair.PORTS)


@pytest.mark.parametrize("weight, sizes", CASES, ids=CASE_IDS)
def test_port_labels_sit_on_their_own_met1(written, weight, sizes):
    layout = cell(written, weight, sizes)
    assert layout.top.name == f"kavit_switch_pair_w{weight}"
    assert sorted(layout.labels) == sorted(schematic_pins(schematic(weight)))
    pieces = {}
    for label in layout.labels:
        net = layout.net(label)
        pieces[label] = net["met1"]
    for label, metal in pieces.items():
        for other, other_metal in pieces.items():
            if other != label:
                assert (metal & other_metal).is_empty(), f"{label} and {other} share met1"


def test_cell_from_the_command_line(tmp_path):
    path = tmp_path / "kavit_switch_pair_w8.gds"
    subprocess.run([sys.executable, "-m", "kavit.layout", "kavit_switch_pair_w8", str(path)], cwd=ROOT, check=True)
    layout, top = read_back(path)
    assert top.name == "kavit_switch_pair_w8"
    assert set(CELLS) >= {f"kavit_switch_pair_w{weight}" for weight in switch_pair.WEIGHTS}


# OUTLINE
@pytest.mark.parametrize("weight, sizes", CASES, ids=CASE_IDS)
def test_outline_holds_everything(written, weight, sizes):
    layout = cell(written, weight, sizes)
    outline = db.Region(layout.top.shapes(layout.layout.layer(*pdk.BOUNDARY)))
    assert outline.count() == 1 and outline.is_box()
    box = outline.bbox()
    assert box == layout.top.bbox()
    assert box.left == 0 and box.bottom == 0
    for value in (box.left, box.bottom, box.right, box.top):
        assert value % pdk.to_dbu(pdk.GRID) == 0


@pytest.mark.parametrize("sizes", SIZES, ids=["file", "other"])
def test_weights_share_one_height(written, sizes):
    heights = {cell(written, weight, sizes).top.bbox().height() for weight in switch_pair.WEIGHTS}
    assert len(heights) == 1


# GATES
@pytest.mark.parametrize("weight, sizes", CASES, ids=CASE_IDS)
def test_gates_follow_sizes(written, weight, sizes):
    layout = cell(written, weight, sizes)
    values = sizes_of(sizes)
    width, length = values["switch_w_per_unit"], values["switch_l"]
    assert layout.gates.count() == 4 * weight
    assert layout.gates.area() * pdk.DBU ** 2 == pytest.approx(2 * weight * width * length)
    for polygon in layout.gates.each():
        box = polygon.bbox()
        assert (box.width(), box.height()) == (pdk.to_dbu(length), pdk.to_dbu(width / 2))


@pytest.mark.parametrize("weight, sizes", CASES, ids=CASE_IDS)
def test_each_gate_belongs_to_one_switch(written, weight, sizes):
    layout = cell(written, weight, sizes)
    poly = {gate: layout.net(gate)["poly"] for gate in ("GP", "GN")}
    assert (poly["GP"] & poly["GN"]).is_empty()
    for polygon in layout.gates.each():
        gate = db.Region(polygon)
        owners = [name for name, region in poly.items() if not region.interacting(gate).is_empty()]
        assert len(owners) == 1, f"gate at {polygon.bbox()} reaches {owners}"
    assert layout.gates.interacting(poly["GP"]).count() == 2 * weight
    assert layout.gates.interacting(poly["GN"]).count() == 2 * weight


@pytest.mark.parametrize("weight, sizes", CASES, ids=CASE_IDS)
def test_each_gate_lies_between_the_common_source_and_its_drain(written, weight, sizes):
    layout = cell(written, weight, sizes)
    sd = {label: layout.net(label)["sd"] for label in ("CS", "DP", "DN")}
    for gate, drain in (("GP", "DP"), ("GN", "DN")):
        for polygon in layout.gates.interacting(layout.net(gate)["poly"]).each():
            sides = db.Region(polygon).sized(1)
            reached = sorted(label for label, region in sd.items() if not region.interacting(sides).is_empty())
            assert reached == sorted(["CS", drain]), f"{gate} gate at {polygon.bbox()} reaches {reached}"


# COMMON CENTROID
@pytest.mark.parametrize("weight, sizes", CASES, ids=CASE_IDS)
def test_both_switches_centre_on_the_quad(written, weight, sizes):
    layout = cell(written, weight, sizes)
    quad = layout.diff.bbox()
    centre_x, centre_y = quad.left + quad.right, quad.bottom + quad.top
    for gate in ("GP", "GN"):
        x, y, area = centroid(layout.gates.interacting(layout.net(gate)["poly"]))
        assert area > 0
        assert (x, y) == (centre_x * area, centre_y * area), f"{gate} centroid off the quad's centre"


@pytest.mark.parametrize("weight, sizes", CASES, ids=CASE_IDS)
def test_halves_sit_on_opposite_diagonals(written, weight, sizes):
    layout = cell(written, weight, sizes)
    rows = list(layout.diff.each())
    assert len(rows) == 2
    quad = layout.diff.bbox()
    centre_x, centre_y = quad.left + quad.right, quad.bottom + quad.top
    corners = {}
    for gate in ("GP", "GN"):
        gates = layout.gates.interacting(layout.net(gate)["poly"])
        halves = []
        for diffusion in rows:
            x, y, area = centroid(gates & db.Region(diffusion))
            halves.append((x, y, area))
        (x0, y0, area0), (x1, y1, area1) = halves
        assert area0 == area1 > 0, f"{gate} halves differ in area"
        signs = [((x > centre_x * area) - (x < centre_x * area), (y > centre_y * area) - (y < centre_y * area))
                 for x, y, area in halves]
        assert all(sx != 0 and sy != 0 for sx, sy in signs), f"{gate} half on an axis of the quad"
        assert signs[0] == (-signs[1][0], -signs[1][1]), f"{gate} halves not on a diagonal"
        corners[gate] = set(signs)
    assert corners["GP"].isdisjoint(corners["GN"])


# SCHEMATIC SIZES
@pytest.mark.parametrize("weight", switch_pair.WEIGHTS)
def test_netlist_takes_sizes_file(weight, tmp_path):
    text = netlist(schematic(weight), tmp_path / "cell.spice").read_text()
    sizes = switch_pair.read_sizes()
    devices = {line.split()[0]: (line.split()[1:4], dict(re.findall(r"(\w+)=(\S+)", line)))
               for line in text.splitlines() if "sky130_fd_pr__nfet_01v8" in line}
    assert sorted(devices) == ["XM1", "XM2"]
    assert devices["XM1"][0] == ["DP", "GP", "CS"]
    assert devices["XM2"][0] == ["DN", "GN", "CS"]
    for _, values in devices.values():
        assert float(values["W"]) == pytest.approx(sizes["switch_w_per_unit"] / 2)
        assert float(values["L"]) == pytest.approx(sizes["switch_l"])
        assert int(float(values["nf"])) == 1
        assert int(float(values["m"])) == 2 * weight
    assert re.search(rf"^\.subckt kavit_switch_pair_w{weight} CS DP DN GP GN VSS$", text, re.M)


# SCHEMATIC SIMULATES
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_schematics_of_every_weight_simulate(corner, tmp_path):
    """A switch drawn as one device with nf fingers fell in a model bin whose mobility goes negative at
    some corners for the weight-2 width, and ngspice stopped. Each pair carries its weight's current here."""
    lines = devices.header(f"switch pairs at {corner}", corner)
    for weight in switch_pair.WEIGHTS:
        text = netlist(schematic(weight), tmp_path / f"w{weight}.spice").read_text()
        lines += [line for line in text.splitlines() if not line.startswith("**")]
        lines += [f"Vdp{weight} dp{weight} 0 1.0", f"Vdn{weight} dn{weight} 0 1.0",
                  f"Icell{weight} cs{weight} 0 {weight * FILE_SIZES['unit_current_ua']}u",
                  f"X{weight} cs{weight} dp{weight} dn{weight} gp gn 0 kavit_switch_pair_w{weight}"]
    lines += ["Vgp gp 0 {vdd}", "Vgn gn 0 0", ".control", "set num_threads=1", "op",
              *[f"let ip{weight} = -i(vdp{weight})" for weight in switch_pair.WEIGHTS],
              *[f"print ip{weight}" for weight in switch_pair.WEIGHTS], ".endc", ".end"]
    figures = spice.run("\n".join(lines) + "\n", tmp_path / "run", expect=[f"ip{w}" for w in switch_pair.WEIGHTS])
    for weight in switch_pair.WEIGHTS:
        assert figures[f"ip{weight}"] == pytest.approx(weight * FILE_SIZES["unit_current_ua"] * 1e-6, rel=1e-3)
