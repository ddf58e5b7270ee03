import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from kavit import pdk
from kavit.layout import switch_driver
from kavit.layout.device import Row
from kavit.netlist import netlist
from kavit.sizing import driver
from shared import labels, read_back, schematic_pins, under

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "kavit_switch_driver.sch"
SIZES_FILE = ROOT / "kavit" / "sizes.toml"
OTHER_SIZES = {"drv_l": 0.18, "drv_n_w": 1.0, "drv_p_w": 2.0}
SMALLEST_SIZES = {"drv_l": 0.15, "drv_n_w": 0.42, "drv_p_w": 0.42}
ALL_SIZES = [None, OTHER_SIZES, SMALLEST_SIZES]
VDD = 1.8


def regions(layout, top):
    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
    return {name: region(layer) for name, layer in (
        ("nwell", pdk.NWELL), ("diff", pdk.DIFF), ("tap", pdk.TAP), ("poly", pdk.POLY), ("licon", pdk.LICON),
        ("li", pdk.LI), ("met1", pdk.MET1), ("nsdm", pdk.NSDM), ("psdm", pdk.PSDM), ("npc", pdk.NPC))}


def um(value):
    return pdk.to_dbu(value)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "kavit_switch_driver.gds"
    subprocess.run([sys.executable, "-m", "kavit.layout", "kavit_switch_driver", str(path)], cwd=ROOT, check=True)
    return path


# BAD PARAMETERS
@pytest.mark.parametrize("key, value, message", [
    ("drv_n_w", 0.415, "below the kit minimum"),
    ("drv_p_w", 0.415, "below the kit minimum"),
    ("drv_l", 0.145, "below the kit minimum"),
    ("drv_n_w", 0.642, "off the 0.005 um grid"),
    ("drv_l", 0.152, "off the 0.005 um grid"),
    ("drv_p_w", 0.0, "positive number"),
    ("drv_n_w", -1.0, "positive number"),
    ("drv_l", "0.15", "positive number"),
    ("drv_p_w", True, "positive number"),
])
def test_bad_size_stops_the_cell(tmp_path, key, value, message):
    sizes = dict(driver.SIZES, **{key: value})
    with pytest.raises(ValueError, match=message):
        switch_driver.write(tmp_path / "bad.gds", sizes)


def test_missing_size_stops_the_cell(tmp_path):
    sizes = {key: value for key, value in driver.SIZES.items() if key != "drv_p_w"}
    with pytest.raises(ValueError, match="sizes have no drv_p_w"):
        switch_driver.write(tmp_path / "bad.gds", sizes)


@pytest.mark.parametrize("gates", [0, -1, 2.5, True])
def test_row_needs_whole_gates(gates):
    with pytest.raises(ValueError, match="gates must be a whole number"):
        Row(1.0, 0.15, gates)


def test_smallest_sizes_draw(tmp_path):
    layout, top = read_back(switch_driver.write(tmp_path / "cell.gds", SMALLEST_SIZES))
    assert top.name == "kavit_switch_driver"


# PORTS
def test_ports_match_schematic():
    assert schematic_pins(SCHEMATIC) == list(switch_driver.PORTS)


def test_port_labels_on_met1(gds):
    layout, top = read_back(gds)
    assert top.name == "kavit_switch_driver"
    metal = db.Region(top.shapes(layout.layer(*pdk.MET1)))
    ports = labels(layout, top, pdk.MET1_LABEL)
    assert sorted(ports) == sorted(schematic_pins(SCHEMATIC))
    for name, point in ports.items():
        assert not under(metal, point).is_empty(), name


# OUTLINE
@pytest.mark.parametrize("sizes", ALL_SIZES)
def test_outline_holds_everything(tmp_path, sizes):
    layout, top = read_back(switch_driver.write(tmp_path / "cell.gds", sizes))
    outline = db.Region(top.shapes(layout.layer(*pdk.BOUNDARY)))
    assert outline.count() == 1 and outline.is_box()
    assert outline.bbox() == top.bbox()
    box = outline.bbox()
    assert box.left == 0 and box.bottom == 0
    for value in (box.right, box.top):
        assert value % um(pdk.GRID) == 0


@pytest.mark.parametrize("sizes", ALL_SIZES)
def test_gates_follow_sizes(tmp_path, sizes):
    layout, top = read_back(switch_driver.write(tmp_path / "cell.gds", sizes))
    sizes = sizes or switch_driver.read_sizes()
    shapes = regions(layout, top)
    gates = shapes["poly"] & shapes["diff"]
    pfet_gates = gates & shapes["nwell"]
    nfet_gates = gates - shapes["nwell"]
    columns = len(switch_driver.GATES)
    assert pfet_gates.count() == nfet_gates.count() == columns
    assert pfet_gates.area() * layout.dbu ** 2 == pytest.approx(columns * sizes["drv_p_w"] * sizes["drv_l"])
    assert nfet_gates.area() * layout.dbu ** 2 == pytest.approx(columns * sizes["drv_n_w"] * sizes["drv_l"])


def test_cells_abut_side_by_side(tmp_path):
    layout, top = read_back(switch_driver.write(tmp_path / "cell.gds"))
    width = top.bbox().width()
    pair = layout.create_cell("pair")
    for x in (0, width):
        pair.insert(db.CellInstArray(top.cell_index(), db.Trans(x, 0)))
    shapes = {name: db.Region(pair.begin_shapes_rec(layout.layer(*layer))).merged() for name, layer in (
        ("nwell", pdk.NWELL), ("difftap", pdk.DIFF), ("tap", pdk.TAP), ("poly", pdk.POLY), ("li", pdk.LI),
        ("met1", pdk.MET1))}
    shapes["difftap"] = (shapes["difftap"] + shapes.pop("tap")).merged()
    assert shapes["nwell"].count() == 1
    for name, rule in (("difftap", pdk.DIFF_SPACE), ("poly", pdk.POLY_SPACE), ("li", pdk.LI_SPACE),
                       ("met1", pdk.MET1_SPACE)):
        assert shapes[name].space_check(um(rule)).is_empty(), name


# RULES THE KIT DECKS LEAVE OUT OR MAGIC REBUILDS
@pytest.mark.parametrize("sizes", ALL_SIZES)
def test_well_and_implant_rules(tmp_path, sizes):
    layout, top = read_back(switch_driver.write(tmp_path / "cell.gds", sizes))
    shapes = regions(layout, top)
    nwell, nsdm, psdm = shapes["nwell"], shapes["nsdm"], shapes["psdm"]
    pdiff, ndiff = shapes["diff"] & psdm, shapes["diff"] & nsdm
    ptap, ntap = shapes["tap"] & psdm, shapes["tap"] & nsdm
    assert not pdiff.is_empty() and not ndiff.is_empty() and not ptap.is_empty() and not ntap.is_empty()
    assert (shapes["diff"] - pdiff - ndiff).is_empty() and (shapes["tap"] - ptap - ntap).is_empty()
    assert (nsdm & psdm).is_empty()

    def inside(outer, inner, rule):
        return (inner - outer).is_empty() and outer.enclosing_check(inner, um(rule)).is_empty()

    def apart(first, second, rule):
        return (first & second).is_empty() and first.separation_check(second, um(rule)).is_empty()

    assert nwell.width_check(um(pdk.NWELL_WIDTH)).is_empty()
    assert inside(nwell, pdiff, pdk.NWELL_PDIFF_ENCLOSURE)
    assert apart(ndiff, nwell, pdk.NDIFF_NWELL_SPACE)
    assert inside(nwell, ntap, pdk.NWELL_NTAP_ENCLOSURE)
    assert apart(ptap, nwell, pdk.PTAP_NWELL_SPACE)
    assert inside(psdm, pdiff, pdk.PSDM_DIFF_ENCLOSURE)
    assert inside(nsdm, ndiff, pdk.NSDM_DIFF_ENCLOSURE)
    assert inside(psdm, ptap, pdk.PSDM_TAP_ENCLOSURE)
    assert inside(nsdm, ntap, pdk.NSDM_TAP_ENCLOSURE)
    assert apart(nsdm, pdiff + ptap, pdk.OPPOSITE_IMPLANT_SPACE)
    assert apart(psdm, ndiff + ntap, pdk.OPPOSITE_IMPLANT_SPACE)
    for implant in (nsdm, psdm):
        assert implant.width_check(um(pdk.IMPLANT_WIDTH)).is_empty()
        assert all(polygon.area() * layout.dbu ** 2 >= pdk.IMPLANT_AREA for polygon in implant.each())


@pytest.mark.parametrize("sizes", ALL_SIZES)
def test_npc_and_contact_rules(tmp_path, sizes):
    layout, top = read_back(switch_driver.write(tmp_path / "cell.gds", sizes))
    shapes = regions(layout, top)
    diff, tap, poly, licon, npc, psdm = (shapes[name] for name in ("diff", "tap", "poly", "licon", "npc", "psdm"))
    gates = poly & diff
    poly_licons = licon.interacting(poly) - licon.interacting(diff + tap)
    assert poly_licons.count() == 4
    assert (npc & gates).is_empty() and npc.separation_check(gates, um(pdk.NPC_GATE_SPACE)).is_empty()
    assert (poly_licons - npc).is_empty()
    assert npc.enclosing_check(poly_licons, um(pdk.NPC_LICON_ENCLOSURE)).is_empty()
    assert (poly_licons & psdm).is_empty()
    assert poly_licons.separation_check(psdm, um(pdk.POLY_LICON_PSDM_SPACE)).is_empty()
    assert gates.separation_check(tap, um(pdk.GATE_TAP_SPACE), False, db.Metrics.Projection).is_empty()


# SCHEMATIC SIZES
def test_netlist_takes_sizes_file(tmp_path):
    text = netlist(SCHEMATIC, tmp_path / "cell.spice").read_text()
    sizes = switch_driver.read_sizes()
    assert re.search(r"^\.subckt kavit_switch_driver D GP GN DVDD VSS$", text, re.M)
    devices = {}
    for line in text.splitlines():
        match = re.match(r"^(X\S+) .*sky130_fd_pr__([np])fet_01v8\b", line)
        if match:
            devices[match.group(1)] = (match.group(2), dict(re.findall(r"(\w+)=(\S+)", line)))
    assert len(devices) == 10
    for name, (kind, values) in devices.items():
        fingers = 2 if name in ("XM1", "XM2") else 1
        assert float(values["W"]) == pytest.approx(fingers * sizes[f"drv_{kind}_w"]), name
        assert float(values["L"]) == pytest.approx(sizes["drv_l"]), name
        assert int(float(values["nf"])) == fingers, name


# SIZES FILE
def test_sizes_file_holds_the_driver_sizes():
    lines = [line for line in SIZES_FILE.read_text().splitlines() if line.startswith("drv_")]
    written = dict(tomllib.loads("\n".join(lines)))
    assert list(written) == list(driver.SIZES)
    assert written == driver.SIZES
    assert switch_driver.read_sizes() == driver.SIZES


# CROSSING MEASURE
def ramp(time, start, stop, rising):
    fraction = np.clip((time - start) / (stop - start), 0.0, 1.0)
    return VDD * (fraction if rising else 1.0 - fraction)


def waves(rise_lag, fall_lag):
    """D rises at 1 ns and falls at 5 ns; the falling output starts its 1 ns ramp lag ns after the rising one."""
    time = np.linspace(0.0, 9.0, 9001) * 1e-9
    d = np.where((time > 1e-9) & (time < 5e-9), VDD, 0.0)
    gn = np.where(time < 5e-9, ramp(time, 1.1e-9, 2.1e-9, True), ramp(time, (5.1 + fall_lag) * 1e-9, (6.1 + fall_lag) * 1e-9, False))
    gp = np.where(time < 5e-9, ramp(time, (1.1 + rise_lag) * 1e-9, (2.1 + rise_lag) * 1e-9, False), ramp(time, 5.1e-9, 6.1e-9, True))
    return time, d, gp, gn


@pytest.mark.parametrize("rise_lag, fall_lag", [(0.5, 0.2), (0.2, 0.5)])
def test_crossing_of_two_ramps(rise_lag, fall_lag):
    # Two opposite 1 ns ramps offset by lag cross at (1 + lag) / 2 of DVDD
    rising, falling, delay = driver.measure(*waves(rise_lag, fall_lag), VDD)
    assert rising == pytest.approx(VDD * (1 + rise_lag) / 2, abs=2e-3)
    assert falling == pytest.approx(VDD * (1 + fall_lag) / 2, abs=2e-3)
    assert delay == pytest.approx((0.6 + max(rise_lag, fall_lag)) * 1e-9, abs=2e-12)


@pytest.mark.parametrize("first_lag, second_lag", [(0.5, 0.1), (0.1, 0.5)])
def test_crossing_takes_the_least_edge(first_lag, second_lag):
    first = waves(first_lag, 0.3)
    second = waves(second_lag, 0.3)
    joined = [np.concatenate([one, two]) for one, two in zip(first, (second[0] + 9.001e-9, *second[1:]))]
    rising, falling, _ = driver.measure(*joined, VDD)
    assert rising == pytest.approx(VDD * (1 + min(first_lag, second_lag)) / 2, abs=2e-3)
    assert falling == pytest.approx(VDD * 1.3 / 2, abs=2e-3)


def test_wrong_polarity_fails():
    time, d, gp, gn = waves(0.5, 0.5)
    with pytest.raises(driver.CrossingError, match="GN does not end high"):
        driver.measure(time, d, gn, gp, VDD)


def test_output_that_never_falls_fails():
    time, d, gp, gn = waves(0.5, 0.5)
    with pytest.raises(driver.CrossingError, match="GP low"):
        driver.measure(time, d, np.full_like(gp, VDD), gn, VDD)


def test_still_data_fails():
    time, d, gp, gn = waves(0.5, 0.5)
    with pytest.raises(driver.CrossingError, match="never crosses"):
        driver.measure(time, np.zeros_like(d), gp, gn, VDD)


def test_one_edge_only_fails():
    time, d, gp, gn = waves(0.5, 0.5)
    early = time < 4.5e-9
    with pytest.raises(driver.CrossingError, match="both rise and fall"):
        driver.measure(time[early], d[early], gp[early], gn[early], VDD)


def test_unequal_columns_fail():
    time, d, gp, gn = waves(0.5, 0.5)
    with pytest.raises(driver.CrossingError, match="one length"):
        driver.measure(time, d, gp[:-1], gn, VDD)


# CROSSING DECK
def test_deck_needs_the_netlist(tmp_path):
    with pytest.raises(driver.CrossingError, match="no netlist"):
        driver.deck(tmp_path / "absent.spice", "tt", 8.0, 0.15)


def test_deck_needs_the_cell(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt kavit_unit_source D VBN VBC VSS\n.ends\n")
    with pytest.raises(driver.CrossingError, match="holds no .subckt kavit_switch_driver"):
        driver.deck(other, "tt", 8.0, 0.15)


@pytest.mark.parametrize("corner, width, message", [("sf_hot", 8.0, "unknown corner"), ("tt", 0.0, "positive"),
                                                    ("tt", -8.0, "positive")])
def test_deck_refuses_bad_input(tmp_path, corner, width, message):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt kavit_switch_driver D GP GN DVDD VSS\n.ends\n")
    with pytest.raises(ValueError, match=message):
        driver.deck(cell, corner, width, 0.15)


def test_crossing_on_the_schematic(tmp_path):
    cell = netlist(SCHEMATIC, tmp_path / "cell.spice")
    per_unit, length = driver.switch_sizes()
    result = driver.run(cell, "tt", driver.WEIGHT * per_unit, length, tmp_path / "tt")
    assert 1.2 < result.lowest < 1.8
    assert 0 < result.delay < 1e-9
