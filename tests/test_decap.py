import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kavit import pdk
from kavit.check import guard_ring
from kavit.layout import CELLS, dac_core, decap
from kavit.netlist import netlist
from shared import labels, read_back, schematic_pins, under

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "xschem" / "kavit_decap.sch"
CORE_SCHEMATIC = ROOT / "xschem" / "kavit_dac_core.sch"
CONFIG = ROOT / "signoff" / "kavit_dac.toml"
DEVICE = re.compile(r"^C \{sky130_fd_pr/nfet_01v8\.sym\}[^{]*\{(.*?)\}$", re.M | re.S)


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def schematic_size(path):
    """W, L and mult of the one nfet_01v8 in an xschem schematic; nf must be 1."""
    found = DEVICE.findall(Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} nfet_01v8 instances, expected 1")
    values = dict(re.findall(r"^(\w+)=(\S+)$", found[0], re.M))
    size = []
    for key in ("W", "L", "nf", "mult"):
        if key not in values:
            raise ValueError(f"{path}: no {key}")
        try:
            size.append(float(values[key]))
        except ValueError:
            raise ValueError(f"{path}: {key}={values[key]} is no number") from None
    width, length, nf, mult = size
    if nf != 1:
        raise ValueError(f"{path}: nf={nf:g}, the fingers go in mult")
    return width, length, mult


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "kavit_decap.gds"
    subprocess.run([sys.executable, "-m", "kavit.layout", decap.NAME, str(path)], cwd=ROOT, check=True)
    return path


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    path = tmp_path_factory.mktemp("core") / "kavit_dac_core.gds"
    dac_core.write(path)
    return read_back(path)


# SCHEMATIC
def test_ports_match_schematic_pins():
    assert schematic_pins(SCHEMATIC) == list(decap.PORTS)


def test_schematic_carries_the_generators_size():
    assert schematic_size(SCHEMATIC) == (decap.WIDTH, decap.LENGTH, decap.FINGERS)


def test_netlist_holds_one_device_on_top_and_vss(tmp_path):
    text = netlist(SCHEMATIC, tmp_path / "kavit_decap.spice").read_text()
    assert re.search(r"^\.subckt kavit_decap TOP VSS$", text, re.M)
    devices = re.findall(r"^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_01v8 (.*)$", text, re.M)
    assert len(devices) == 1
    *nets, values = devices[0]
    assert nets == ["VSS", "TOP", "VSS", "VSS"]
    values = dict(re.findall(r"(\w+)=(\S+)", values))
    assert (float(values["W"]), float(values["L"]), int(values["m"])) == (decap.WIDTH, decap.LENGTH, decap.FINGERS)


@pytest.mark.parametrize("case, message", [
    ("kavit_decap_garbled_width.sch", "W=16.O is no number"),
    ("kavit_decap_no_mult.sch", "no mult"),
    ("kavit_decap_fingers_in_nf.sch", "nf=5"),
])
def test_garbled_or_missing_schematic_size_fails(case, message):
    with pytest.raises(ValueError, match=message):
        schematic_size(CASES / case)


def test_other_size_in_the_schematic_is_seen(tmp_path):
    changed = tmp_path / "kavit_decap.sch"
    changed.write_text(SCHEMATIC.read_text().replace("mult=5", "mult=4"))
    assert schematic_size(changed) != (decap.WIDTH, decap.LENGTH, decap.FINGERS)


# LAYOUT
def test_port_labels_sit_on_their_metal(gds):
    layout, top = read_back(gds)
    assert top.name == decap.NAME
    found = {}
    for label_layer, metal_layer in ((pdk.MET1_LABEL, pdk.MET1), (pdk.MET2_LABEL, pdk.MET2)):
        metal = region(layout, top, metal_layer)
        for text, point in labels(layout, top, label_layer).items():
            assert not under(metal, point).is_empty(), text
            found[text] = label_layer
    assert found == {"TOP": pdk.MET2_LABEL, "VSS": pdk.MET1_LABEL}
    top_point = labels(layout, top, pdk.MET2_LABEL)["TOP"]
    assert under(region(layout, top, pdk.MET2), top_point).bbox().bottom == top.bbox().bottom


@pytest.mark.parametrize("size", [decap.size(), (4.0, 1.0, 3)], ids=["committed", "other"])
def test_gates_follow_the_size(tmp_path, size):
    layout, top = read_back(decap.write(tmp_path / "cell.gds", *size))
    width, length, fingers = size
    gates = region(layout, top, pdk.POLY) & region(layout, top, pdk.DIFF)
    assert gates.count() == fingers
    assert gates.area() * layout.dbu ** 2 == pytest.approx(width * length * fingers)
    assert decap.gate_area(*size) == pytest.approx(width * length * fingers)


@pytest.mark.parametrize("size, message", [
    ((16.003, 5.6, 5), "off the 0.005 um grid"),
    ((16.0, 0.145, 5), "below the kit minimum"),
    ((0.40, 5.6, 5), "below the kit minimum"),
    ((16.0, 5.6, 0), "at least 1"),
    ((16.0, 5.6, 2.5), "at least 1"),
    (("16", 5.6, 5), "must be a positive number"),
    ((None, 5.6, 5), "must be a positive number"),
])
def test_garbled_size_stops_the_cell(tmp_path, size, message):
    with pytest.raises(ValueError, match=message):
        decap.write(tmp_path / "bad.gds", *size)


def test_every_strip_reaches_the_ring_in_li1(gds):
    layout, top = read_back(gds)
    diff = region(layout, top, pdk.DIFF) - region(layout, top, pdk.POLY)
    strips = diff.interacting(region(layout, top, pdk.LICON))
    assert strips.count() == decap.FINGERS + 1
    joined = region(layout, top, pdk.LI).interacting(strips)
    assert joined.count() == 1, "the strips are not joined in li1"
    assert not joined.interacting(region(layout, top, pdk.TAP)).is_empty(), "the strips do not reach the ring"


def test_ring_passes_the_ring_check(gds):
    result = guard_ring.check(gds, decap.NAME, "ptap", "VSS")
    assert result.ok, result.failed


# IN THE CORE
def test_the_decap_lies_on_vbc_in_the_core(core):
    layout, top = core
    array, capacitor = layout.cell("kavit_unit_array"), layout.cell(decap.NAME)
    placed = {instance.cell.name: instance.trans for instance in top.each_inst()}
    array_ports = labels(layout, array, pdk.MET2_LABEL)
    vbc, vbn = (placed["kavit_unit_array"].trans(db.Point(array_ports[name])) for name in ("VBC", "VBN"))
    port = placed[decap.NAME].trans(db.Point(labels(layout, capacitor, pdk.MET2_LABEL)["TOP"]))
    metal = region(layout, top, pdk.MET2)
    net = under(metal, vbc)
    assert net.count() == 1
    assert not under(net, port).is_empty(), "TOP is not on the array's VBC track"
    assert under(net, vbn).is_empty(), "VBN is joined to VBC"


def test_the_decap_stands_in_the_mirrors_place_mirrored(core):
    layout, top = core
    boxes = {instance.cell.name: [] for instance in top.each_inst()}
    for instance in top.each_inst():
        boxes[instance.cell.name].append(instance.bbox())
    mirror, capacitor, array = boxes["kavit_cascode_mirror"][0], boxes[decap.NAME][0], boxes["kavit_unit_array"][0]
    rows = boxes["kavit_subdac"]
    assert len(boxes[decap.NAME]) == 1
    assert capacitor.left == mirror.left == array.left
    axis_twice = min(row.bottom for row in rows) + max(row.top for row in rows)
    assert capacitor.bottom == axis_twice - mirror.top
    assert capacitor.top <= axis_twice - mirror.bottom
    assert capacitor.right < min(row.left for row in rows)
    assert not capacitor.overlaps(array)


def test_core_schematic_holds_the_decap_on_vbc(tmp_path):
    text = netlist(CORE_SCHEMATIC, tmp_path / "kavit_dac_core.spice").read_text()
    assert re.findall(r"^xdecap (.*) kavit_decap$", text, re.M) == ["VBC VSS"]
    assert re.search(r"^xmirror IREF VBC AVDD VSS kavit_cascode_mirror$", text, re.M)


def test_a_decap_too_wide_for_the_band_stops_the_core(monkeypatch):
    drawn = decap.draw
    monkeypatch.setattr(decap, "draw", lambda layout: drawn(layout, decap.WIDTH, decap.LENGTH, decap.FINGERS + 1))
    layout = db.Layout()
    layout.dbu = pdk.DBU
    with pytest.raises(ValueError, match="does not fit"):
        dac_core.draw(layout)


def test_a_decap_higher_than_the_mirror_stops_the_core(monkeypatch):
    drawn = decap.draw
    monkeypatch.setattr(decap, "draw", lambda layout: drawn(layout, decap.WIDTH + 0.5, decap.LENGTH, decap.FINGERS))
    layout = db.Layout()
    layout.dbu = pdk.DBU
    with pytest.raises(ValueError, match="does not fit"):
        dac_core.draw(layout)


# REGISTRY
def test_cell_is_registered():
    assert CELLS[decap.NAME] is decap
    config = tomllib.loads(CONFIG.read_text())
    assert decap.NAME in config["library"]["cells"]
    makefile = (ROOT / "Makefile").read_text()
    assert decap.NAME in re.search(r"^CELLS := (.*)$", makefile, re.M).group(1).split()

