import re
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from kavit import pdk, spice
from kavit.layout import cascode_mirror
from kavit.netlist import netlist
from kavit.sizing import clock, driver, load, mirror, unit
from kavit.sizing.__main__ import write_sizes
from kavit.sizing.unit import SizingError
from shared import read_back, schematic_pins, under

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "xschem" / "kavit_cascode_mirror.sch"
UNIT_SCHEMATIC = ROOT / "xschem" / "kavit_unit_source.sch"
SIZES_FILE = ROOT / "kavit" / "sizes.toml"
SIZES = tomllib.loads(SIZES_FILE.read_text())
OTHER_SIZES = {**cascode_mirror.read_sizes(), "mirror_pfet_w": 10.0, "mirror_pfet_nf": 2, "mirror_pfet_l": 1.0,
               "mirror_bottom_w": 1.5, "mirror_bottom_l": 2.0}
METAL = {pdk.MET1_LABEL: pdk.MET1, pdk.MET2_LABEL: pdk.MET2}


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "kavit_cascode_mirror.gds"
    subprocess.run([sys.executable, "-m", "kavit.layout", "kavit_cascode_mirror", str(path)], cwd=ROOT, check=True)
    return path


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    return (netlist(SCHEMATIC, folder / "kavit_cascode_mirror.spice"),
            netlist(UNIT_SCHEMATIC, folder / "kavit_unit_source.spice"))


# SUPPLY CURRENT
def test_supply_current_matches_a_hand_sum():
    # AVDD: 1 mA through the loads, 1 mA through the dump loads, 31.746 uA of IREF, 32 uA of branches
    supply = mirror.supply_current(1.8, 31.746e-6, 32.0e-6)
    assert supply["avdd"] == pytest.approx(2.063746, abs=1e-9)
    assert supply["dvdd"] == pytest.approx(0.3, abs=1e-12)
    assert supply["total"] == pytest.approx(2.363746, abs=1e-9)


def test_dvdd_placeholder_follows_the_supply():
    assert mirror.supply_current(1.62, 0.0, 0.0)["dvdd"] == pytest.approx(0.27)
    assert mirror.supply_current(1.98, 0.0, 0.0)["dvdd"] == pytest.approx(0.33)


def test_sizes_file_estimate_is_the_sum_of_its_parts():
    for corner, (_, vdd, _) in spice.CORNERS.items():
        branches = SIZES[f"{corner}_mirror_copy_ua"] + SIZES[f"{corner}_mirror_branch_ua"]
        avdd = 2.0 + (SIZES["iref_ua"] + branches) / 1e3
        dvdd = SIZES["dvdd_placeholder_ma"] * vdd / 1.8
        assert SIZES[f"{corner}_avdd_ma"] == pytest.approx(avdd, rel=1e-5)
        assert SIZES[f"{corner}_supply_ma"] == pytest.approx(avdd + dvdd, rel=1e-5)
    assert SIZES["tt_supply_ma"] < mirror.SUPPLY_TARGET_MA


@pytest.mark.parametrize("arguments, message", [
    ((1.8, 31.746e-6, -1e-6), "mirror branches must not be negative"),
    ((1.8, -31.746e-6, 32e-6), "IREF must not be negative"),
    ((0.0, 31.746e-6, 32e-6), "supply must be positive"),
])
def test_bad_supply_inputs_fail(arguments, message):
    with pytest.raises(ValueError, match=message):
        mirror.supply_current(*arguments)


# SIZES INPUT
@pytest.mark.parametrize("case, message", [
    ("mirror_sizes_negative_current.toml", "unit_current_ua must be positive"),
    ("mirror_sizes_zero_ref_units.toml", "ref_units must be a whole number of at least 1"),
    ("mirror_sizes_no_ss_vbc.toml", "sizes have no ss_vbc_v"),
    ("mirror_sizes_garbled.toml", "not valid TOML"),
])
def test_bad_sizes_fail(case, message):
    with pytest.raises(SizingError, match=message):
        mirror.read_inputs(CASES / case)


def test_one_reference_unit_is_accepted():
    inputs = mirror.read_inputs(CASES / "mirror_sizes_one_ref_unit.toml")
    assert inputs["ref_units"] == 1
    assert mirror.reference_current(15.873e-6, inputs["ref_units"]) == pytest.approx(15.873e-6)


def test_missing_mirror_inputs_file_fails(tmp_path):
    with pytest.raises(SizingError, match="not found"):
        mirror.read_inputs(tmp_path / "absent.toml")


@pytest.mark.parametrize("units", [0, 1.5, -2, True])
def test_reference_current_refuses_bad_unit_counts(units):
    with pytest.raises(ValueError, match="at least 1"):
        mirror.reference_current(15.873e-6, units)


def test_reference_current_refuses_a_zero_unit_current():
    with pytest.raises(ValueError, match="must be positive"):
        mirror.reference_current(0.0, 2)


# CHOICES
TARGETS = {"tt_vbc_v": 1.27, "ss_vbc_v": 1.36, "ff_vbc_v": 1.18}


def corners(**values):
    """Figures of one candidate (index 0) at every corner."""
    return {corner: {f"{name}_0": value[corner] for name, value in values.items()} for corner in ("tt", "ss", "ff")}


@pytest.mark.parametrize("errors, worst", [
    ({"tt": 0.010, "ss": -0.030, "ff": 0.0}, -0.030),
    ({"tt": -0.030, "ss": 0.010, "ff": 0.0}, -0.030),
    ({"tt": 0.0, "ss": 0.010, "ff": 0.012}, 0.012),
    ({"tt": 0.0, "ss": 0.012, "ff": 0.010}, 0.012),
])
def test_vbc_error_is_the_worst_corner_in_either_order(errors, worst):
    figures = corners(vbc={corner: TARGETS[f"{corner}_vbc_v"] + error for corner, error in errors.items()})
    assert mirror.vbc_error(figures, TARGETS, 0) == pytest.approx(worst)


def margins(values):
    return {"ss": {f"pfet_margin_{index}": value for index, value in enumerate(values)}}


@pytest.mark.parametrize("values, pfet", [
    ((0.09, 0.10, 0.20, 0.30), 10.0),
    ((0.30, 0.20, 0.10, 0.09), 5.0),
    ((0.0999, 0.0999, 0.1001, 0.2), 20.0),
])
def test_narrowest_pfet_with_its_margin_wins(values, pfet):
    assert mirror.pick_pfet(margins(values)) == pfet


def test_no_pfet_with_its_margin_fails():
    with pytest.raises(SizingError, match="no pfet"):
        mirror.pick_pfet(margins((0.05, 0.07, 0.09, 0.0999)))


def candidate_figures(errors):
    return {corner: {f"vbc_{index}": TARGETS[f"{corner}_vbc_v"] + error for index, error in enumerate(errors)}
            for corner in ("tt", "ss", "ff")}


@pytest.mark.parametrize("errors, best", [((0.008, -0.002, 0.005), 1), ((0.005, -0.002, 0.008), 1),
                                          ((-0.003, 0.004), 0), ((0.004, -0.003), 1)])
def test_least_error_wins_in_either_order(errors, best):
    assert mirror.best_of(candidate_figures(errors), TARGETS, range(len(errors))) == best


def test_bottom_width_on_the_edge_of_the_search_fails():
    candidates = [(20.0, mirror.BOTTOM_WIDTH_MIN), (20.0, 1.0)]
    with pytest.raises(SizingError, match="edge of the search"):
        mirror.pick_bottom(candidate_figures((0.001, 0.010)), TARGETS, candidates)


def test_vbc_just_past_the_tolerance_fails():
    candidates = [(20.0, 1.0), (20.0, 1.2)]
    tolerance = mirror.VBC_TOLERANCE
    assert mirror.pick_bottom(candidate_figures((tolerance - 1e-4, 0.05)), TARGETS, candidates) == 0
    with pytest.raises(SizingError, match="more than 20 mV"):
        mirror.pick_bottom(candidate_figures((tolerance + 1e-4, 0.05)), TARGETS, candidates)


@pytest.mark.parametrize("first, second", [(1.25, 1.30), (1.30, 1.25)])
def test_plain_diode_takes_the_length_nearest_the_target_in_either_order(first, second):
    figures = {corner: {f"diode_{index}": 0.0 for index in range(len(mirror.DIODE_LENGTHS))}
               for corner in ("tt", "ss", "ff")}
    figures["tt"]["diode_3"], figures["tt"]["diode_7"] = first, second
    length, _ = mirror.plain_diode(figures, TARGETS)
    assert length == mirror.DIODE_LENGTHS[3 if abs(first - 1.27) < abs(second - 1.27) else 7]


# SIZES FILE AGAINST THE SIZING
def unit_and_switch_from_file():
    """The unit and switch results as the sizes file holds them, to write the file again."""
    names = list(SIZES)
    figures = {name: SIZES[name] for name in names[names.index("pelgrom_seed") + 1:names.index("iref_ua")]}
    sizes = SimpleNamespace(unit_w=SIZES["unit_w"], unit_l=SIZES["unit_l"], cascode_w=SIZES["cas_w"],
                            cascode_l=SIZES["cas_l"], unit_overdrive=SIZES["unit_overdrive_v"], figures=figures)
    model = SimpleNamespace(a_vth=SIZES["pelgrom_a_vth_mv_um"] / 1e3, a_beta=SIZES["pelgrom_a_beta_pct_um"] / 100,
                            sizes=[SimpleNamespace(samples=SIZES["pelgrom_samples_per_size"])],
                            seed=SIZES["pelgrom_seed"])
    pair = SimpleNamespace(width=SIZES["switch_w_per_unit"], length=SIZES["switch_l"], figures={})
    return sizes, model, pair


def test_full_sizing_hands_the_mirror_the_same_inputs_as_the_file():
    sizes, _, _ = unit_and_switch_from_file()
    unrounded = {**sizes.figures, "unit_current_ua": 1e3 / 63}
    assert mirror.inputs_from(SimpleNamespace(**{**vars(sizes), "figures": unrounded})) == \
        mirror.read_inputs(SIZES_FILE)


def test_sizes_file_is_what_the_sizing_writes(tmp_path):
    """The mirror step runs on the file's own figures, and the file is written again around its result."""
    assert {key: SIZES[key] for key in driver.SIZES} == driver.SIZES
    assert SIZES["amux_w"] == unit.AMUX_WIDTH and SIZES["ref_units"] == unit.REF_UNITS
    bias = mirror.size(mirror.read_inputs(SIZES_FILE), tmp_path / "work", log=lambda *_: None)
    sizes, model, pair = unit_and_switch_from_file()
    buffer, loads = clock_and_loads_from_file(len(mirror.figure_lines(bias)))
    write_sizes(tmp_path / "sizes.toml", sizes, model, pair, unit.AMUX_WIDTH, bias, buffer, loads)
    assert (tmp_path / "sizes.toml").read_text() == SIZES_FILE.read_text()


def clock_and_loads_from_file(mirror_figures):
    """The clock buffer and load results as the sizes file holds them: their sizes by key, and their
    figures as the lines that follow the mirror's in the figures part of the file, in the file's order."""
    names = list(SIZES)
    after_mirror = names[names.index("iref_ua") + mirror_figures:]
    clock_names = [name for name in after_mirror if name.startswith("clk_")]
    load_names = after_mirror[len(clock_names):]
    assert after_mirror[:len(clock_names)] == clock_names, "the clock figures do not follow the mirror's"
    assert load_names and not any(name.startswith("clk_") for name in load_names)
    buffer = clock.ClockSizes({key: SIZES[key] for key in clock.KEYS}, {name: SIZES[name] for name in clock_names})
    loads = load.Load({key: SIZES[key] for key in ("load_w", "load_l", "load_bodies")},
                      {name: SIZES[name] for name in load_names})
    return buffer, loads


# SCHEMATIC
def test_schematic_port_order(netlists):
    text = netlists[0].read_text()
    assert re.search(r"^\.subckt kavit_cascode_mirror VBN VBC AVDD VSS$", text, re.M)


def test_schematic_takes_the_sizes_file(netlists):
    devices = {line.split()[0]: dict(re.findall(r"(\w+)=(\S+)", line))
               for line in netlists[0].read_text().splitlines() if "sky130_fd_pr__" in line}
    expected = {"XM1": ("unit_w", "unit_l", 1), "XM2": ("mirror_pfet_w", "mirror_pfet_l", SIZES["mirror_pfet_nf"]),
                "XM3": ("mirror_pfet_w", "mirror_pfet_l", SIZES["mirror_pfet_nf"]), "XM4": ("cas_w", "cas_l", 1),
                "XM5": ("mirror_bottom_w", "mirror_bottom_l", 1)}
    assert sorted(devices) == sorted(expected)
    for name, (width, length, fingers) in expected.items():
        assert float(devices[name]["W"]) == pytest.approx(SIZES[width])
        assert float(devices[name]["L"]) == pytest.approx(SIZES[length])
        assert int(float(devices[name]["nf"])) == fingers


def test_schematic_holds_one_copy_and_one_branch():
    """The schematic draws a one-unit copy and a branch of the same current; other ratios need it redrawn."""
    assert SIZES["mirror_copy_units"] == mirror.COPY_UNITS == 1
    assert SIZES["mirror_branch_ratio"] == mirror.BRANCH_RATIO == 1


# VBC of the schematic netlist, with the two reference units as kavit_unit_source, within the sizing's
# own tolerance (20 mV) of the VBC that the unit sizing asked for
def test_vbc_of_the_schematic_at_every_corner(netlists, tmp_path):
    figures = mirror.check_netlist(*netlists, mirror.read_inputs(SIZES_FILE), tmp_path)
    for corner, values in figures.items():
        assert abs(values["vbc"] - SIZES[f"{corner}_vbc_v"]) <= mirror.VBC_TOLERANCE, corner
        assert values["vbn"] <= spice.CORNERS[corner][1] - 0.3, corner


def test_missing_netlist_fails(netlists, tmp_path):
    with pytest.raises(SizingError, match="netlist not found"):
        mirror.check_netlist(tmp_path / "absent.spice", netlists[1], mirror.read_inputs(SIZES_FILE), tmp_path)


# LAYOUT
def test_ports_match_schematic_pins():
    assert schematic_pins(SCHEMATIC) == list(cascode_mirror.PORTS)


def test_port_labels_sit_on_metal(gds):
    layout, top = read_back(gds)
    assert top.name == "kavit_cascode_mirror"
    labels = {}
    for label_layer, metal_layer in METAL.items():
        metal = region(layout, top, metal_layer)
        for shape in top.shapes(layout.layer(*label_layer)).each():
            if shape.is_text():
                point = shape.text.trans.disp
                assert not under(metal, point).is_empty(), shape.text.string
                labels[shape.text.string] = label_layer
    assert sorted(labels) == sorted(schematic_pins(SCHEMATIC))
    assert labels["VBN"] == labels["VBC"] == pdk.MET2_LABEL


@pytest.mark.parametrize("key, value, message", [
    ("mirror_pfet_w", 20.003, "off the 0.005 um grid"),
    ("mirror_pfet_nf", 3, "off the 0.005 um grid"),
    ("mirror_pfet_nf", 0, "at least 1"),
    ("mirror_bottom_w", 0.415, "below the kit minimum"),
    ("mirror_bottom_l", 0.145, "below the kit minimum"),
    ("cas_w", -1.09, "must be a positive number"),
])
def test_bad_parameter_stops_the_cell(tmp_path, key, value, message):
    with pytest.raises(ValueError, match=message):
        cascode_mirror.write(tmp_path / "bad.gds", {**cascode_mirror.read_sizes(), key: value})


def test_missing_size_stops_the_cell(tmp_path):
    sizes = cascode_mirror.read_sizes()
    del sizes["mirror_bottom_w"]
    with pytest.raises(ValueError, match="sizes have no mirror_bottom_w"):
        cascode_mirror.write(tmp_path / "bad.gds", sizes)


@pytest.mark.parametrize("sizes", [None, OTHER_SIZES, {**cascode_mirror.read_sizes(), "mirror_bottom_w": 0.42}],
                         ids=["file", "other", "narrowest"])
def test_gates_follow_the_sizes(tmp_path, sizes):
    layout, top = read_back(cascode_mirror.write(tmp_path / "cell.gds", sizes))
    sizes = sizes or cascode_mirror.read_sizes()
    gates = region(layout, top, pdk.POLY) & region(layout, top, pdk.DIFF)
    area = (sizes["unit_w"] * sizes["unit_l"] + sizes["cas_w"] * sizes["cas_l"]
            + sizes["mirror_bottom_w"] * sizes["mirror_bottom_l"] + 2 * sizes["mirror_pfet_w"] * sizes["mirror_pfet_l"])
    assert gates.count() == 3 + 2 * sizes["mirror_pfet_nf"]
    assert gates.area() * layout.dbu ** 2 == pytest.approx(area)
    outline = region(layout, top, pdk.BOUNDARY)
    assert outline.count() == 1 and outline.bbox() == top.bbox()


@pytest.mark.parametrize("sizes", [None, OTHER_SIZES], ids=["file", "other"])
def test_implant_and_npc_rules(tmp_path, sizes):
    """Rules that the kit's KLayout deck leaves out, and licon.9 for the pfets' poly contacts."""
    layout, top = read_back(cascode_mirror.write(tmp_path / "cell.gds", sizes))
    diff, tap, poly, licon = (region(layout, top, layer) for layer in (pdk.DIFF, pdk.TAP, pdk.POLY, pdk.LICON))
    nsdm, psdm, npc = (region(layout, top, layer) for layer in (pdk.NSDM, pdk.PSDM, pdk.NPC))
    space = lambda a, b, rule: a.separation_check(b, pdk.to_dbu(rule)).is_empty() and (a & b).is_empty()
    assert space(nsdm, tap & psdm, pdk.OPPOSITE_IMPLANT_SPACE)
    assert space(psdm, diff & nsdm, pdk.OPPOSITE_IMPLANT_SPACE)
    assert space(psdm, tap & nsdm, pdk.OPPOSITE_IMPLANT_SPACE)
    assert (nsdm & psdm).is_empty()
    assert space(npc, poly & diff, pdk.NPC_GATE_SPACE)
    poly_licons = licon.interacting(poly) - licon.interacting(diff + tap)
    assert not poly_licons.is_empty()
    assert npc.enclosing_check(poly_licons, pdk.to_dbu(pdk.NPC_LICON_ENCLOSURE)).is_empty()
    assert (poly_licons - npc).is_empty()
    assert space(poly_licons, psdm, pdk.POLY_LICON_PSDM_SPACE)


def run_check(gds, *arguments):
    return subprocess.run([sys.executable, "-m", "kavit.check", "guard_ring", str(gds), "--cell", "kavit_cascode_mirror",
                           *arguments], cwd=ROOT, capture_output=True, text=True)


def test_rings_pass_the_guard_ring_check(gds):
    ptap = run_check(gds, "--kind", "ptap", "--net", "VSS")
    assert ptap.returncode == 0, ptap.stdout + ptap.stderr
    layout, top = read_back(gds)
    pfets = (region(layout, top, pdk.DIFF) & region(layout, top, pdk.NWELL)).bbox()
    box = ",".join(f"{value * layout.dbu:.3f}" for value in (pfets.left, pfets.bottom, pfets.right, pfets.top))
    nwell = run_check(gds, "--kind", "nwell", "--net", "AVDD", "--around", box)
    assert nwell.returncode == 0, nwell.stdout + nwell.stderr
