import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kavit import pdk
from kavit.check import arrangement as rules
from kavit.layout import unit_array
from shared import read_back, says_test_bug, trace_net

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "kavit_dac.toml"
FAULTS = ROOT / "tests" / "faults"
COPIED = ("kavit", "xschem", "Makefile")
UNIT_L = 2.5  # um, the unit's length in kavit/sizes.toml, which tells its fingers from the cascode's
WIDE_GROUP = "B8_0"
OPEN_PLACE = (16, 8)  # column and row, ring included, of the unit whose cascode gate is opened

CONDUCTORS = {"li": pdk.LI, "met1": pdk.MET1, "met2": pdk.MET2}
CUTS = [(pdk.MCON, "li", "met1"), (pdk.VIA1, "met1", "met2")]
INSTANCE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(kavit_unit_source\w*)\s*$", re.M | re.I)


# SCRATCH COPIES
def scratch(folder, patch=None):
    """The generators, schematics and Makefile copied to folder, with the patch applied when given."""
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, folder / name)
    if patch is not None:
        for options in (["--dry-run"], []):
            done = subprocess.run(["patch", "-p1", "--fuzz=0", *options, "-i", str(patch)], cwd=folder,
                                  capture_output=True, text=True)
            assert done.returncode == 0, done.stdout + done.stderr
            assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout
    return folder


def build(folder):
    """The array's GDS and LVS netlist, drawn and netlisted by the copy's own code."""
    environment = dict(os.environ, PYTHONPATH=str(folder))
    gds, netlist = folder / "kavit_unit_array.gds", folder / "kavit_unit_array.spice"
    for command in (["-m", "kavit.layout", unit_array.NAME, str(gds)],
                    ["-m", "kavit.netlist", "xschem/kavit_unit_array.sch", str(netlist)]):
        done = subprocess.run([sys.executable, *command], cwd=folder, env=environment, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return gds, netlist.read_text()


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return build(scratch(tmp_path_factory.mktemp("clean")))


@pytest.fixture(scope="module")
def wide(tmp_path_factory):
    return build(scratch(tmp_path_factory.mktemp("msb"), FAULTS / "msb_double_width_inl.patch"))


@pytest.fixture(scope="module")
def opened(tmp_path_factory):
    return build(scratch(tmp_path_factory.mktemp("cascode"), FAULTS / "cascode_gate_open.patch"))


# LAYOUT READ BACK
def groups():
    """{(column, row): group} of the committed arrangement, row 0 at the bottom."""
    report = rules.check(unit_array.ARRANGEMENT, unit_array.read_sizes()["ref_units"])
    return {place: group for group, places in report.places.items() for place in places}


def placed_units(path):
    """{(column, row): instance} of the units placed in the array, counted as the arrangement counts."""
    layout, top = read_back(path)
    instances = [instance for instance in top.each_inst() if instance.cell.name.startswith("kavit_unit_source")]
    xs = sorted({instance.trans.disp.x for instance in instances})
    ys = sorted({instance.trans.disp.y for instance in instances})
    return layout, top, {(xs.index(instance.trans.disp.x), ys.index(instance.trans.disp.y)): instance
                         for instance in instances}


def unit_width(layout, cell):
    """Total width in um of the unit device's gates in a unit cell, from poly over diffusion."""
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.POLY)))
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.DIFF)))
    gates = [polygon.bbox() for polygon in (poly & diff).merged().each()]
    length = round(UNIT_L / layout.dbu)
    return round(sum(gate.height() for gate in gates if gate.width() == length) * layout.dbu, 3)


def widths(path):
    layout, _, units = placed_units(path)
    return {place: unit_width(layout, instance.cell) for place, instance in units.items()}


def column_pitch(path):
    layout, _, units = placed_units(path)  # the instances live only as long as their layout
    return units[1, 0].trans.disp.x - units[0, 0].trans.disp.x


def vbc_reached(path):
    """Places of the units whose VBC strap the array's VBC port reaches through li1, met1 and met2."""
    layout, top, units = placed_units(path)
    layers = {key: db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged() for key, layer in CONDUCTORS.items()}
    cuts = [(db.Region(top.begin_shapes_rec(layout.layer(*layer))), lower, upper) for layer, lower, upper in CUTS]
    ports = [shape.text for shape in top.shapes(layout.layer(*pdk.MET2_LABEL)).each()
             if shape.is_text() and shape.text.string == "VBC"]
    assert len(ports) == 1
    net = trace_net(layers, cuts, {"met2": [ports[0].trans.disp]})
    reached = set()
    for place, instance in units.items():
        strap = unit_array.Unit(layout, instance.cell).vbc.moved(instance.trans.disp)
        if net["met1"].interacting(db.Region(db.Box(strap.center(), strap.center()).enlarged(1, 1))).count():
            reached.add(place)
    return reached


# NETLIST READ BACK
def subcircuits(text):
    """{name: [device line]} of every subcircuit of a netlist."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I):
        found[match.group(1)] = [line for line in match.group(2).splitlines() if line[:1].upper() == "X"]
    return found


def unit_device_width(lines):
    """Total width in um of the device whose gate is VBN (W times m) in a unit source subcircuit."""
    totals = []
    for line in lines:
        words = line.split()
        if words[2] == "VBN":
            values = dict(re.findall(r"\b(\w+)=(\S+)", line))
            totals.append(float(values["W"]) * float(values.get("m", 1)))
    assert len(totals) == 1, lines
    return round(totals[0], 3)


def array_instances(text):
    """(instance, drain, VBN net, VBC net, VSS net, subcircuit) of every unit in the array's netlist."""
    body = re.search(r"^\.subckt\s+kavit_unit_array\b.*?^\.ends", text, re.M | re.S | re.I).group(0)
    return INSTANCE.findall(body)


# FAULT ENTRIES
@pytest.mark.parametrize("name", ["msb_double_width_inl", "cascode_gate_open"])
def test_fault_entry_runs_the_inl_row_on_a_build(name):
    entries = [entry for entry in tomllib.loads(CONFIG.read_text())["fault"] if entry["name"] == name]
    assert len(entries) == 1
    entry = entries[0]
    assert (entry["patch"], entry["build"], entry["fails"]) == (f"tests/faults/{name}.patch", "make build", "spec:inl")


@pytest.mark.parametrize("name", ["msb_double_width_inl", "cascode_gate_open"])
def test_patch_says_it_is_a_test_bug(name):
    patch = FAULTS / f"{name}.patch"
    assert says_test_bug(patch)
    lines = patch.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(("diff --git", "---")))
    assert name in " ".join(lines[:start])


# MSB_DOUBLE_WIDTH_INL
def test_clean_array_has_every_unit_at_the_unit_width(clean):
    gds, text = clean
    assert set(widths(gds).values()) == {unit_array.read_sizes()["unit_w"]}
    assert {unit_device_width(lines) for name, lines in subcircuits(text).items()
            if name.startswith("kavit_unit_source")} == {unit_array.read_sizes()["unit_w"]}


def test_patched_layout_doubles_exactly_the_eight_units_of_the_group(wide):
    gds, _ = wide
    unit = unit_array.read_sizes()["unit_w"]
    found = widths(gds)
    doubled = {place for place, width in found.items() if width == round(2 * unit, 3)}
    assert doubled == {place for place, group in groups().items() if group == WIDE_GROUP}
    assert len(doubled) == 8
    assert all(width == unit for place, width in found.items() if place not in doubled)


def test_patched_array_takes_its_column_pitch_from_the_wide_unit(clean, wide):
    layout, _, units = placed_units(wide[0])
    cells = {instance.cell.name: instance.cell for instance in units.values()}
    assert len(cells) == 2
    narrow, broad = sorted((unit_array.Unit(layout, cell).width for cell in cells.values()))
    assert column_pitch(wide[0]) - column_pitch(clean[0]) == broad - narrow


def test_patched_netlist_doubles_exactly_the_eight_units_of_the_group(wide):
    _, text = wide
    unit = unit_array.read_sizes()["unit_w"]
    widths_of = {name: unit_device_width(lines) for name, lines in subcircuits(text).items()
                 if name.startswith("kavit_unit_source")}
    units = array_instances(text)
    doubled = [drain for _, drain, _, _, _, cell in units if widths_of[cell] == round(2 * unit, 3)]
    assert doubled == [WIDE_GROUP] * 8
    assert all(widths_of[cell] == unit for _, drain, _, _, _, cell in units if drain != WIDE_GROUP)


# CASCODE_GATE_OPEN
def inner_places():
    return {place for place, group in groups().items() if group != rules.DUMMY}


def test_clean_array_feeds_every_cascode_gate(clean):
    gds, text = clean
    assert inner_places() <= vbc_reached(gds)
    assert {vbc for _, drain, _, vbc, _, _ in array_instances(text) if drain != "VSS"} == {"VBC"}


def test_patched_layout_opens_one_cascode_gate_of_the_stated_unit(opened):
    gds, _ = opened
    reached = vbc_reached(gds)
    assert inner_places() - reached == {OPEN_PLACE}
    assert groups()[OPEN_PLACE] == "A8_0"


def test_patched_netlist_opens_the_same_cascode_gate(opened):
    _, text = opened
    units = array_instances(text)
    open_units = [(drain, vbc) for _, drain, _, vbc, _, _ in units if drain != "VSS" and vbc != "VBC"]
    assert len(open_units) == 1
    drain, vbc = open_units[0]
    assert drain == "A8_0"
    assert sum(1 for unit in units if vbc in unit[1:5]) == 1
    header = re.search(r"^\.subckt\s+kavit_unit_array\b[^\n]*", text, re.M | re.I).group(0)
    assert vbc not in header.split()


def test_patch_that_no_longer_applies_fails(tmp_path):
    broken = tmp_path / "broken.patch"
    text = (FAULTS / "cascode_gate_open.patch").read_text()
    broken.write_text(text.replace("for strap in (unit.vbn, unit.vbc):", "for strap in (unit.vbc, unit.vbn):", 1))
    with pytest.raises(AssertionError):
        scratch(tmp_path / "copy", broken)


# The open cascode gate has no DC path of its own, so the static bench must tie every node to ground
# through a shunt, or the fault's run falls back to ngspice's transient operating point at every code
# and times out.
def test_static_bench_gives_an_open_gate_a_dc_path():
    deck = (ROOT / "benches" / "static.sp").read_text()
    assert re.search(r"^\.options?\b.*\brshunt\s*=", deck, re.M | re.I)
