import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kavit import pdk
from kavit.check import guard_ring
from kavit.layout import CELLS, dac_core, subdac
from kavit.layout.unit_array import TRACK_PITCH
from shared import labels, read_back, schematic_pins, under

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "kavit_dac_core.sch"
DECK = ROOT / "benches" / "core.sp"
CONFIG = ROOT / "signoff" / "kavit_dac.toml"
METALS = {pdk.MET1_LABEL: pdk.MET1, pdk.MET2_LABEL: pdk.MET2, pdk.MET3_LABEL: pdk.MET3}


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    path = tmp_path_factory.mktemp("core") / "kavit_dac_core.gds"
    dac_core.write(path)
    layout, top = read_back(path)
    found = {}
    for label_layer, metal in METALS.items():
        for text, point in labels(layout, top, label_layer).items():
            found.setdefault(text, []).append((label_layer, metal, point))
    return path, layout, top, found


# PORTS
def test_schematic_pins_are_the_ports_in_the_benchs_order():
    assert schematic_pins(SCHEMATIC) == list(dac_core.PORTS)


def test_bench_instance_follows_the_port_order():
    text = DECK.read_text()
    line = re.search(r"^Xcore (.*?)kavit_dac_core", text.replace("\n+", " "), re.M | re.S).group(1).split()
    assert len(line) == len(dac_core.PORTS)
    for node, port in zip(line, dac_core.PORTS):
        if port.endswith(("_GP", "_GN")):
            cell, gate = port[1:].rsplit("_", 1)
            assert node == f"{gate.lower()}{cell}", (node, port)
        elif port == "VSS":
            assert node == "0"
        else:
            assert node == port.lower(), (node, port)


def test_every_port_label_once_on_its_own_metal(core):
    _, layout, top, found = core
    assert sorted(found) == sorted(dac_core.PORTS)
    for port, places in found.items():
        if port == "VSS":
            continue
        assert len(places) == 1, port
        _, metal, point = places[0]
        region = db.Region(top.shapes(layout.layer(*metal))).merged()
        assert not under(region, point).is_empty(), port


def test_ports_leave_at_their_edges(core):
    _, _, top, found = core
    box = top.bbox()
    for port, places in found.items():
        point = places[0][2]
        if port.startswith("A") and port.endswith(("_GP", "_GN")) or port == "AVDD":
            assert point.y - box.bottom < 300, port
        elif port.startswith("B") and port.endswith(("_GP", "_GN")):
            assert box.top - point.y < 300, port
        elif port in ("A_P", "A_N", "B_P", "B_N"):
            assert box.right - point.x < 2000, port
        elif port == "IREF":
            assert point.x - box.left < 500, port


def test_a_and_b_rows_mirror_each_other_about_the_units(core):
    _, layout, top, _ = core
    array = layout.cell("kavit_unit_array")
    units = db.Box()
    for instance in array.each_inst():
        units += instance.bbox()
    rows = [instance for instance in top.each_inst() if instance.cell.name == subdac.NAME]
    assert len(rows) == 2
    below, above = sorted(rows, key=lambda instance: instance.bbox().bottom)
    assert not below.trans.is_mirror() and above.trans.is_mirror()
    assert below.bbox().left == above.bbox().left and below.bbox().right == above.bbox().right
    assert below.bbox().bottom + above.bbox().top == units.bottom + units.top


def test_core_ring_passes_the_ring_check(core):
    path = core[0]
    result = guard_ring.check(path, dac_core.NAME, "ptap", "VSS")
    assert result.ok, result.failed


def test_the_core_holds_no_dvdd_cell(core):
    _, layout, _, _ = core
    assert layout.cell("kavit_switch_driver") is None


# TRACK CLEARANCE
@pytest.mark.parametrize("gap, clashes", [(TRACK_PITCH, False), (TRACK_PITCH - 5, True)])
def test_tracks_a_pitch_apart_do_not_clash(gap, clashes):
    ports, targets = [("A8_0", 1000)], [("A8_1", 1000 + gap)]
    assert dac_core.clash(ports, targets) is clashes
    assert dac_core.clash([("A8_1", 1000 + gap)], [("A8_0", 1000)]) is clashes


def test_a_net_may_meet_its_own_target():
    assert not dac_core.clash([("VBN", 1000), ("VBN", 5000)], [("VBN", 1000)])


def test_no_clear_place_fails(monkeypatch):
    monkeypatch.setattr(dac_core, "clash", lambda ports, targets: True)
    layout = db.Layout()
    layout.dbu = pdk.DBU
    with pytest.raises(ValueError, match="no place within"):
        dac_core.draw(layout)


# REGISTRY
def test_cell_is_registered():
    assert CELLS[dac_core.NAME] is dac_core
    config = tomllib.loads(CONFIG.read_text())
    assert dac_core.NAME in config["library"]["cells"]
    extraction = {cell["name"]: cell.get("parasitics") for cell in config.get("cell", [])}
    for name in ("kavit_unit_array", "kavit_subdac", dac_core.NAME):
        assert extraction.get(name) == "rc", name


def test_core_rows_read_the_core_bench():
    config = tomllib.loads(CONFIG.read_text())
    rows = {spec["name"]: spec for spec in config["spec"]}
    assert rows["core_gain_match"]["figure"] == "core.gain_match_pct"
    assert (rows["core_gain_match"]["min"], rows["core_gain_match"]["max"]) == (-0.1, 0.1)
    assert rows["core_weight_error"]["max"] == 0.1
    assert rows["core_step_error"]["max"] == 0.05
    for name in ("core_gain_match", "core_weight_error", "core_step_error"):
        assert rows[name]["cell"] == dac_core.NAME
