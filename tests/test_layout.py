import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kavit import pdk
from kavit.layout import CELLS, cascode_mirror, switch_driver, switch_pair, unit_array, unit_source
from kavit.layout.device import Nfet
from kavit.netlist import netlist
from shared import labels, read_back, schematic_pins, under

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "kavit_unit_source.sch"
SIZES_FILE = ROOT / "kavit" / "sizes.toml"
OTHER_SIZES = {"unit_w": 2.5, "unit_l": 1.0, "unit_nf": 2, "cas_w": 4.0, "cas_l": 0.5, "cas_nf": 2}


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "kavit_unit_source.gds"
    subprocess.run([sys.executable, "-m", "kavit.layout", "kavit_unit_source", str(path)], cwd=ROOT, check=True)
    return path


# BAD PARAMETERS
@pytest.mark.parametrize("width, length, fingers, message", [
    (0.40, 0.5, 1, "below the kit minimum"),
    (0.80, 0.5, 2, "below the kit minimum"),
    (1.0, 0.502, 1, "off the 0.005 um grid"),
    (1.005, 0.5, 2, "off the 0.005 um grid"),
    (1.0, 0.10, 1, "below the kit minimum"),
    (1.0, 0.5, 0, "at least 1"),
    (1.0, 0.5, -2, "at least 1"),
])
def test_bad_parameter(width, length, fingers, message):
    with pytest.raises(ValueError, match=message):
        Nfet(width, length, fingers)


def test_bad_size_stops_the_cell(tmp_path):
    sizes = dict(OTHER_SIZES, unit_nf=0)
    with pytest.raises(ValueError, match="at least 1"):
        unit_source.write(tmp_path / "bad.gds", sizes)


# PORTS
def test_ports_match_schematic():
    assert schematic_pins(SCHEMATIC) == list(unit_source.PORTS)


def test_port_labels_on_met1(gds):
    layout, top = read_back(gds)
    assert top.name == "kavit_unit_source"
    metal = db.Region(top.begin_shapes_rec(layout.layer(*pdk.MET1)))
    ports = labels(layout, top, pdk.MET1_LABEL)
    assert sorted(ports) == sorted(schematic_pins(SCHEMATIC))
    for name, point in ports.items():
        assert not under(metal, point).is_empty(), name


# OUTLINE
@pytest.mark.parametrize("sizes", [None, OTHER_SIZES])
def test_outline_holds_everything(tmp_path, sizes):
    layout, top = read_back(unit_source.write(tmp_path / "cell.gds", sizes))
    outline = db.Region(top.shapes(layout.layer(*pdk.BOUNDARY)))
    assert outline.count() == 1 and outline.is_box()
    assert outline.bbox() == top.bbox()
    box = outline.bbox()
    for value in (box.left, box.bottom, box.right, box.top):
        assert value % pdk.to_dbu(pdk.GRID) == 0


@pytest.mark.parametrize("sizes", [None, OTHER_SIZES])
def test_gates_follow_sizes(tmp_path, sizes):
    layout, top = read_back(unit_source.write(tmp_path / "cell.gds", sizes))
    sizes = sizes or unit_source.read_sizes()
    poly = db.Region(top.shapes(layout.layer(*pdk.POLY)))
    diff = db.Region(top.shapes(layout.layer(*pdk.DIFF)))
    gates = poly & diff
    area = sum(sizes[f"{device}_w"] * sizes[f"{device}_l"] for device in ("unit", "cas"))
    assert gates.count() == sizes["unit_nf"] + sizes["cas_nf"]
    assert gates.area() * layout.dbu ** 2 == pytest.approx(area)


# RULES THE KIT DECKS LEAVE OUT
SWITCH_SIZES = {"switch_w_per_unit": 2.5, "switch_l": 0.18}
RULE_CASES = [("kavit_unit_source", sizes) for sizes in (None, OTHER_SIZES)]
RULE_CASES += [(name, sizes) for name in switch_pair.CELLS for sizes in (None, SWITCH_SIZES)]


@pytest.mark.parametrize("cell, sizes", RULE_CASES,
                         ids=[f"{cell}-{'file' if sizes is None else 'other'}" for cell, sizes in RULE_CASES])
def test_implant_and_npc_rules(tmp_path, cell, sizes):
    layout, top = read_back(CELLS[cell].write(tmp_path / "cell.gds", sizes))
    region = lambda layer: db.Region(top.shapes(layout.layer(*layer))).merged()
    diff, tap, poly, licon = region(pdk.DIFF), region(pdk.TAP), region(pdk.POLY), region(pdk.LICON)
    nsdm, psdm, npc = region(pdk.NSDM), region(pdk.PSDM), region(pdk.NPC)
    space = lambda a, b, rule: a.separation_check(b, pdk.to_dbu(rule)).is_empty() and (a & b).is_empty()
    assert space(nsdm, tap, pdk.OPPOSITE_IMPLANT_SPACE)
    assert space(psdm, diff, pdk.OPPOSITE_IMPLANT_SPACE)
    assert space(npc, poly & diff, pdk.NPC_GATE_SPACE)
    poly_licons = licon.interacting(poly) - licon.interacting(diff + tap)
    assert not poly_licons.is_empty()
    assert npc.enclosing_check(poly_licons, pdk.to_dbu(pdk.NPC_LICON_ENCLOSURE)).is_empty()
    assert (poly_licons - npc).is_empty()


# SCHEMATIC SIZES
def test_netlist_takes_sizes_file(tmp_path):
    text = netlist(SCHEMATIC, tmp_path / "cell.spice").read_text()
    sizes = unit_source.read_sizes()
    devices = {line.split()[0]: dict(re.findall(r"(\w+)=(\S+)", line)) for line in text.splitlines()
               if "sky130_fd_pr__nfet_01v8" in line}
    for name, prefix in (("XM1", "unit"), ("XM2", "cas")):
        assert float(devices[name]["W"]) == pytest.approx(sizes[f"{prefix}_w"])
        assert float(devices[name]["L"]) == pytest.approx(sizes[f"{prefix}_l"])
        assert int(float(devices[name]["nf"])) == sizes[f"{prefix}_nf"]
    assert re.search(r"^\.subckt kavit_unit_source D VBN VBC VSS$", text, re.M)


# SIZES FILE
# Each cell module that reads the sizes file, and the key left out of its file below
READERS = [(unit_source, "unit_nf"), (switch_pair, "switch_l"), (switch_driver, "drv_p_w"),
           (cascode_mirror, "mirror_bottom_w"), (unit_array, "ref_units")]
READER_IDS = [module.__name__.split(".")[-1] for module, _ in READERS]


def sizes_lines(keys):
    """The lines of the sizes file that set the given keys."""
    lines = [line for line in SIZES_FILE.read_text().splitlines() if line.split(" = ")[0] in keys]
    assert sorted(line.split(" = ")[0] for line in lines) == sorted(keys), "sizes file lacks a key"
    return lines


@pytest.mark.parametrize("module", [module for module, _ in READERS], ids=READER_IDS)
def test_missing_sizes_file_fails(tmp_path, module):
    with pytest.raises(FileNotFoundError):
        module.read_sizes(tmp_path / "absent.toml")


@pytest.mark.parametrize("module", [module for module, _ in READERS], ids=READER_IDS)
def test_garbled_sizes_file_fails(tmp_path, module):
    first, *rest = sizes_lines(module.KEYS)
    garbled = tmp_path / "sizes.toml"
    garbled.write_text("\n".join([first.replace(" = ", " = = "), *rest]) + "\n")
    with pytest.raises(ValueError, match="Expected value|Invalid"):
        module.read_sizes(garbled)


@pytest.mark.parametrize("module, absent", READERS, ids=READER_IDS)
def test_sizes_file_without_a_key_fails(tmp_path, module, absent):
    partial = tmp_path / "sizes.toml"
    partial.write_text("\n".join(sizes_lines([key for key in module.KEYS if key != absent])) + "\n")
    with pytest.raises(ValueError, match=f"has no {absent}$"):
        module.read_sizes(partial)


def test_unescaped_brace_in_a_schematic_fails(tmp_path):
    """xschem itself writes W=1 nf=1 for this schematic and exits 0."""
    from kavit.netlist import NetlistError
    case = ROOT / "tests" / "cases" / "kavit_switch_pair_brace.sch"
    with pytest.raises(NetlistError, match="unescaped brace"):
        netlist(case, tmp_path / "brace.spice")
    assert not (tmp_path / "brace.spice").exists()
