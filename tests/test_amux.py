import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kavit import pdk
from kavit.layout import CELLS, amux
from kavit.netlist import netlist
from shared import labels, read_back, schematic_pins, trace_net, under

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "kavit_amux.sch"
SYMBOL = ROOT / "xschem" / "kavit_amux.sym"
CONFIG = ROOT / "signoff" / "kavit_dac.toml"
TECHLEF = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
SYMBOL_PIN = re.compile(r"^B 5 .*\{name=(\w+) ", re.M)
FILE_SIZES = {"amux_w": 40.0, "amux_l": 0.15}
OTHER_SIZES = {"amux_w": 24.0, "amux_l": 0.18}

# Conductors from diffusion to met3 and the cuts between them
CONDUCTORS = {"poly": pdk.POLY, "li": pdk.LI, "met1": pdk.MET1, "met2": pdk.MET2, "met3": pdk.MET3}
CUTS = [(pdk.LICON, "poly", "li"), (pdk.LICON, "sd", "li"), (pdk.MCON, "li", "met1"),
        (pdk.VIA1, "met1", "met2"), (pdk.VIA2, "met2", "met3")]
LABEL_LAYERS = {pdk.MET1_LABEL: "met1", pdk.MET2_LABEL: "met2", pdk.MET3_LABEL: "met3"}
SD_NETS = amux.LINES + amux.OUTPUTS


class Layout:
    """Merged conductors of a written cell, its cuts and its top-level labels."""

    def __init__(self, path):
        self.layout, self.top = read_back(path)
        region = lambda layer: db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer))).merged()
        self.layers = {key: region(layer) for key, layer in CONDUCTORS.items()}
        self.diff = region(pdk.DIFF)
        self.gates = self.layers["poly"] & self.diff
        self.layers["sd"] = (self.diff - self.layers["poly"]).merged()
        self.raw = {layer: db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer)))
                    for layer in (pdk.MCON, pdk.VIA1, pdk.VIA2)}
        self.cuts = [(region(layer), lower, upper) for layer, lower, upper in CUTS]
        self.texts = []
        for layer, conductor in LABEL_LAYERS.items():
            for text, point in labels(self.layout, self.top, layer).items():
                self.texts.append((text, conductor, point))
        self.labels = {text: (conductor, point) for text, conductor, point in self.texts}
        self.outline = db.Region(self.top.shapes(self.layout.layer(*pdk.BOUNDARY))).bbox()
        self.nets = {}

    def net(self, port):
        if port not in self.nets:
            conductor, point = self.labels[port]
            self.nets[port] = trace_net(self.layers, self.cuts, {conductor: [point]})
        return self.nets[port]

    def switches(self):
        """(drain, gate, source) of every gate, found from the nets that reach it."""
        poly = {phase: self.net(phase)["poly"] for phase in ("PHA", "PHB")}
        sd = {port: self.net(port)["sd"] for port in SD_NETS}
        found = []
        for polygon in self.gates.each():
            gate = db.Region(polygon)
            phases = [phase for phase, region in poly.items() if not region.interacting(gate).is_empty()]
            sides = gate.sized(1)
            reached = sorted(port for port, region in sd.items() if not region.interacting(sides).is_empty())
            found.append((tuple(phases), tuple(reached), polygon.bbox()))
        return found


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return {name: Layout(amux.write(folder / f"{name}.gds", sizes))
            for name, sizes in (("file", FILE_SIZES), ("other", OTHER_SIZES))}


CASES = ["file", "other"]


def switch_of(phases, reached):
    """The SWITCHES entry that a gate with these phases and strip nets belongs to, or None."""
    for drain, gate, source in amux.SWITCHES:
        if phases == (gate,) and reached == tuple(sorted((drain, source))):
            return drain, gate, source
    return None


# SIZES
def test_sizes_file_holds_the_keys():
    assert set(amux.read_sizes()) == set(amux.KEYS)


@pytest.mark.parametrize("sizes, message", [
    ({"amux_w": 40.0}, "no amux_l"),
    ({"amux_l": 0.15}, "no amux_w"),
    ({"amux_w": 40.0, "amux_l": 0.145}, "below the kit minimum"),
    ({"amux_w": 40.0, "amux_l": 0.152}, "off the 0.005 um grid"),
    ({"amux_w": 40.005, "amux_l": 0.15}, "off the 0.005 um grid"),
    ({"amux_w": "40", "amux_l": 0.15}, "positive number"),
    ({"amux_w": -40.0, "amux_l": 0.15}, "positive number"),
    ({"amux_w": 4.1, "amux_l": 0.15}, "below the kit minimum of 0.42 um"),
])
def test_bad_size_fails(sizes, message, tmp_path):
    with pytest.raises(ValueError, match=message):
        amux.write(tmp_path / "bad.gds", sizes)
    assert not (tmp_path / "bad.gds").exists()


@pytest.mark.parametrize("fingers, message", [(9, "must be even"), (0, "at least 1"), (2.5, "whole number"),
                                              (2, "less than the 1 mA of two fingers")])
def test_bad_finger_count_fails(fingers, message, tmp_path):
    with pytest.raises(ValueError, match=message):
        amux.write(tmp_path / "bad.gds", FILE_SIZES, fingers)


def test_narrowest_switch_whose_lanes_carry_a_switch_is_drawn_and_one_step_less_fails(tmp_path):
    """Lanes narrow with the fingers; the first width whose lanes carry 1 mA is drawn, one grid step of finger less fails."""
    finger = None
    for step in range(84, 400):
        width = round(step * pdk.GRID * amux.FINGERS, 3)
        try:
            geometry = amux.Amux({"amux_w": width, "amux_l": 0.15})
        except ValueError as error:
            assert "carries" in str(error) or "holds no" in str(error) or "too" in str(error)
            continue
        finger = width
        break
    assert finger is not None
    assert geometry.lane_width * pdk.DBU * kit_density("met2") >= amux.SWITCH_CURRENT
    less = round(finger - pdk.GRID * amux.FINGERS, 3)
    with pytest.raises(ValueError, match="met2 lane of .* carries .* less than the 1 mA"):
        amux.write(tmp_path / "bad.gds", {"amux_w": less, "amux_l": 0.15})
    Layout(amux.write(tmp_path / "narrow.gds", {"amux_w": finger, "amux_l": 0.15}))


# PORTS
def test_ports_match_schematic_and_symbol():
    assert schematic_pins(SCHEMATIC) == list(amux.PORTS)
    assert SYMBOL_PIN.findall(SYMBOL.read_text()) == list(amux.PORTS)


@pytest.mark.parametrize("case", CASES)
def test_labels_present_once_on_their_own_metal_and_side(written, case):
    layout = written[case]
    assert layout.top.name == amux.NAME
    assert sorted(text for text, _, _ in layout.texts) == sorted(amux.PORTS)
    box = layout.outline
    for port, (conductor, point) in layout.labels.items():
        assert not under(layout.layers[conductor], point).is_empty(), f"{port} is not on {conductor}"
        reach = under(layout.layers[conductor], point).bbox()
        if port in amux.LINES:
            assert conductor == "met2" and reach.left == box.left, f"{port} does not enter on the left edge"
        elif port in amux.OUTPUTS:
            assert conductor == "met2" and reach.right == box.right, f"{port} does not leave on the right edge"
        elif port in ("PHA", "PHB"):
            assert conductor == "met3" and reach.bottom == box.bottom, f"{port} does not reach the bottom edge"
        else:
            assert conductor == "met1"


@pytest.mark.parametrize("case", CASES)
def test_no_two_ports_are_joined(written, case):
    layout = written[case]
    nets = {port: layout.net(port) for port in amux.PORTS}
    for port, net in nets.items():
        for other, other_net in nets.items():
            if other <= port:
                continue
            for conductor, region in net.items():
                assert (region & other_net[conductor]).is_empty(), f"{port} and {other} share {conductor}"


def test_ring_ties_to_vss(written):
    layout = written["file"]
    tap = db.Region(layout.top.begin_shapes_rec(layout.layout.layer(*pdk.TAP))).merged()
    assert tap.count() == 1
    assert not layout.net("VSS")["li"].interacting(tap).is_empty()


# SWITCHES
@pytest.mark.parametrize("case", CASES)
def test_every_gate_belongs_to_its_switch(written, case):
    layout = written[case]
    counts = {switch: 0 for switch in amux.SWITCHES}
    for phases, reached, box in layout.switches():
        switch = switch_of(phases, reached)
        assert switch is not None, f"gate at {box} reaches {phases} and {reached}"
        counts[switch] += 1
    assert counts == {switch: amux.FINGERS for switch in amux.SWITCHES}


@pytest.mark.parametrize("case", CASES)
def test_gates_follow_sizes(written, case):
    layout = written[case]
    sizes = FILE_SIZES if case == "file" else OTHER_SIZES
    finger = pdk.to_dbu(sizes["amux_w"] / amux.FINGERS)
    for polygon in layout.gates.each():
        box = polygon.bbox()
        assert (box.width(), box.height()) == (pdk.to_dbu(sizes["amux_l"]), finger)


# COMMON CENTROID
def centroid(boxes):
    area = sum(box.area() for box in boxes)
    return (sum(box.area() * (box.left + box.right) for box in boxes) / (2 * area),
            sum(box.area() * (box.bottom + box.top) for box in boxes) / (2 * area))


@pytest.mark.parametrize("case", CASES)
def test_corresponding_switches_of_a_and_b_share_a_centroid(written, case):
    layout = written[case]
    boxes = {switch: [] for switch in amux.SWITCHES}
    for phases, reached, box in layout.switches():
        boxes[switch_of(phases, reached)].append(box)
    for drain, gate, source in amux.SWITCHES[:4]:
        partner = (drain, amux.SWAP[gate], amux.SWAP[source])
        assert centroid(boxes[drain, gate, source]) == centroid(boxes[partner]), f"{drain} {gate} {source}"


# CURRENT DENSITY
def kit_density(layer):
    """DC average current density of a layer from the kit's nominal techlef, mA/um or mA per cut."""
    text = TECHLEF.read_text()
    block = re.search(rf"^LAYER {layer}\n(.*?)^END {layer}", text, re.M | re.S)
    assert block, f"{TECHLEF} has no {layer} layer"
    value = re.search(r"DCCURRENTDENSITY AVERAGE ([\d.]+) ;", block.group(1))
    assert value, f"{TECHLEF} gives no DC current density for {layer}"
    return float(value.group(1))


def test_densities_are_the_kits():
    assert amux.MET1_CURRENT_DENSITY == kit_density("met1")
    assert amux.MET2_CURRENT_DENSITY == kit_density("met2")
    assert amux.MET3_CURRENT_DENSITY == kit_density("met3")
    assert amux.MCON_CURRENT == kit_density("mcon")
    assert amux.VIA1_CURRENT == kit_density("via")
    assert amux.VIA2_CURRENT == kit_density("via2")


def narrowest(region):
    return min(min(polygon.bbox().width(), polygon.bbox().height()) for polygon in region.each()) * pdk.DBU


@pytest.mark.parametrize("case", CASES)
def test_source_and_drain_metal_carries_its_current(written, case):
    layout = written[case]
    finger = amux.SWITCH_CURRENT / amux.FINGERS
    strip = 2 * finger
    for port in SD_NETS:
        net = layout.net(port)

        # Met1 strips over the strips, each with its mcons and a via1
        strips = net["met1"]
        assert strips.count() >= amux.FINGERS
        assert narrowest(strips) * kit_density("met1") >= strip
        for polygon in strips.each():
            piece = db.Region(polygon)
            assert layout.raw[pdk.MCON].interacting(piece).count() * kit_density("mcon") >= strip
            assert layout.raw[pdk.VIA1].interacting(piece).count() * kit_density("via") >= strip

        # Met2 lanes and met3 trunks carry a whole switch, and so does every via2 array between them
        assert narrowest(net["met2"]) * kit_density("met2") >= amux.SWITCH_CURRENT
        assert net["met3"].count() == 1
        assert narrowest(net["met3"]) * kit_density("met3") >= amux.SWITCH_CURRENT
        for polygon in net["met2"].each():
            cuts = layout.raw[pdk.VIA2].interacting(db.Region(polygon)).count()
            assert cuts * kit_density("via2") >= amux.SWITCH_CURRENT


def test_density_check_fails_a_lane_just_too_narrow():
    assert 0.355 * kit_density("met2") < amux.SWITCH_CURRENT <= 0.36 * kit_density("met2")
    assert amux.carried(355, amux.MET2_CURRENT_DENSITY) < amux.SWITCH_CURRENT <= amux.carried(360, amux.MET2_CURRENT_DENSITY)


# SCHEMATIC
def test_netlist_takes_sizes_file(tmp_path):
    text = netlist(SCHEMATIC, tmp_path / "cell.spice").read_text()
    sizes = amux.read_sizes()
    devices = [line.split() for line in text.splitlines() if "sky130_fd_pr__nfet_01v8" in line]
    assert [device[0] for device in devices] == [f"XM{index}" for index in range(1, 9)]
    assert [tuple(device[1:4]) for device in devices] == list(amux.SWITCHES)
    for device in devices:
        assert device[4] == "VSS"
        values = dict(re.findall(r"(\w+)=(\S+)", " ".join(device)))
        assert int(float(values["m"])) == amux.FINGERS
        assert int(float(values["nf"])) == 1
        assert float(values["W"]) * amux.FINGERS == pytest.approx(sizes["amux_w"])
        assert float(values["L"]) == pytest.approx(sizes["amux_l"])
    assert re.search(r"^\.subckt kavit_amux " + " ".join(amux.PORTS) + "$", text, re.M)


# REGISTRATION
def test_cell_registered_and_extracted_with_resistance(tmp_path):
    assert CELLS[amux.NAME] is amux
    path = tmp_path / "kavit_amux.gds"
    subprocess.run([sys.executable, "-m", "kavit.layout", amux.NAME, str(path)], cwd=ROOT, check=True)
    layout, top = read_back(path)
    assert top.name == amux.NAME
    config = tomllib.loads(CONFIG.read_text())
    assert amux.NAME in config["library"]["cells"]
    assert {"name": amux.NAME, "parasitics": "rc"} in config["cell"]
    assert re.search(r"^CELLS := .*\bkavit_amux\b", (ROOT / "Makefile").read_text(), re.M)


@pytest.mark.parametrize("case", CASES)
def test_outline_holds_everything(written, case):
    layout = written[case]
    box = layout.outline
    assert box == layout.top.bbox()
    assert box.left == 0 and box.bottom == 0
    assert all(value % pdk.to_dbu(pdk.GRID) == 0 for value in (box.right, box.top))
