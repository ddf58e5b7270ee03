import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from kavit import pdk, spice
from kavit.layout import CELLS, load
from kavit.sizing import load as sizing
from kavit.sizing.unit import SizingError
from shared import labels, read_back, schematic_pins, trace_net, under

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "kavit_load.sch"
CONFIG = "signoff/kavit_dac.toml"
SIGNOFF_NETLIST = ROOT / "build" / "signoff" / "kavit_dac" / "netlists" / "kavit_load.spice"
EXTRACTED_NETLIST = ROOT / "build" / "extracted" / "kavit_load.spice"
SIZES = {"load_w": 5.73, "load_l": 5.775, "load_bodies": 2}
LOADS = ("OUTP", "OUTN", "DUMPP", "DUMPN")

# HAND CALCULATION, from the kit's res_high_po subcircuit at tt, 27 C
HEAD_OHM_UM = 345.8312          # rhead_ps, over the effective width plus 0.1558 um
SHEET_OHM = 325.0               # sw_sky130_fd_pr__res_high_po_rs
WIDTH_LOSS = 0.001              # weff = w - 0.001
LENGTH_GAIN = 0.247             # leff = l + 0.247
TC1, TC2, TNOM = 0.514e-3, 0.122e-5, 30.0


def hand_load_ohm(width, length, bodies, temp=27.0):
    effective = width - WIDTH_LOSS
    head = HEAD_OHM_UM / (effective + 0.1558)
    drift = temp - TNOM
    body = SHEET_OHM * (length + LENGTH_GAIN) / effective * (1 + TC1 * drift + TC2 * drift ** 2)
    return (head + body) / bodies


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return load.write(tmp_path_factory.mktemp("gds") / "kavit_load.gds", SIZES)


@pytest.fixture(scope="module")
def drawn(gds):
    layout, top = read_back(gds)
    layers = {layer: region(layout, top, layer) for layer in (pdk.POLY, pdk.LI, pdk.MET1)}
    cuts = [(region(layout, top, pdk.LICON), pdk.POLY, pdk.LI), (region(layout, top, pdk.MCON), pdk.LI, pdk.MET1)]
    bodies = sorted(region(layout, top, pdk.POLYRES).each(), key=lambda polygon: polygon.bbox().left)
    return layout, top, layers, cuts, [polygon.bbox() for polygon in bodies]


def heads(drawn, name):
    """The (body, end) pairs that the port's met1 and li1 reach, not crossing any resistor body."""
    layout, top, layers, cuts, bodies = drawn
    point = labels(layout, top, pdk.MET1_LABEL)[name]
    wiring = {key: value for key, value in layers.items() if key != pdk.POLY}
    net = trace_net(wiring, [cut for cut in cuts if cut[1] != pdk.POLY], {pdk.MET1: [point]})
    slots = cuts[0][0] & net[pdk.LI]
    reached = set()
    for slot in slots.each():
        box = slot.bbox()
        for index, body in enumerate(bodies):
            if body.left <= box.left and box.right <= body.right:
                reached.add((index, "top" if box.bottom >= body.top else "bottom"))
    return reached


# SIZING
def test_one_body_is_over_the_limit_and_two_are_not():
    assert sizing.bodies_for(5.73) == 2
    assert sizing.density(5.73, 1) > sizing.DENSITY_LIMIT
    assert sizing.density(5.73, 2) == pytest.approx(87.26, abs=0.01)


def test_bodies_just_past_the_limit():
    # 0.573 mA is exactly 100 uA/um on 5.73 um
    assert sizing.bodies_for(5.73, current=0.573e-3) == 1
    assert sizing.bodies_for(5.73, current=0.5731e-3) == 2


@pytest.mark.parametrize("width", [5.0, 0.0, 6.0])
def test_width_outside_the_kit_fails(width):
    with pytest.raises(SizingError, match="not one of the kit's"):
        sizing.bodies_for(width)


def test_slots_as_drawn():
    assert [sizing.slots(width) for width in sizing.WIDTHS] == [1, 1, 2, 4, 8]


@pytest.mark.parametrize("values, expected", [([201.0, 199.5], 1), ([199.5, 201.0], 0)])
def test_closest_length_either_order(values, expected):
    assert sizing.closest((5.0, 6.0), values) == ((5.0, 6.0)[expected], values[expected])


def test_sizing_figure_against_a_hand_calculation(tmp_path):
    simulated = sizing.simulate(tmp_path, 5.73, 2, (5.775,), ("tt",), jobs=1)["tt"][0]
    assert simulated == pytest.approx(hand_load_ohm(5.73, 5.775, 2), rel=2e-4)
    assert simulated == pytest.approx(sizing.TARGET, rel=sizing.TOLERANCE)


def test_sizes_file_lines():
    result = sizing.Load({"load_w": 5.73, "load_l": 5.775, "load_bodies": 2}, {"tt_load_ohm": 199.93312})
    assert sizing.size_lines(result) == ["load_w = 5.73\n", "load_l = 5.775\n", "load_bodies = 2\n"]
    assert sizing.figure_lines(result) == ["tt_load_ohm = 199.933\n"]


# BAD SIZES
@pytest.mark.parametrize("change, message", [
    ({"load_w": 5.0}, "not one of the kit's widths"),
    ({"load_l": 5.777}, "off the 0.005 um grid"),
    ({"load_l": 0.0}, "positive number"),
    ({"load_l": "5.775"}, "positive number"),
    ({"load_bodies": 1}, "must be 2"),
    ({"load_bodies": 3}, "must be 2"),
])
def test_bad_sizes_fail(tmp_path, change, message):
    with pytest.raises(ValueError, match=message):
        load.write(tmp_path / "bad.gds", {**SIZES, **change})


def test_missing_size_fails(tmp_path):
    sizes = {key: value for key, value in SIZES.items() if key != "load_l"}
    with pytest.raises(ValueError, match="no load_l"):
        load.write(tmp_path / "bad.gds", sizes)


# PORTS
def test_ports_match_schematic():
    assert schematic_pins(SCHEMATIC) == list(load.PORTS)


def test_port_labels_on_met1(drawn):
    layout, top, layers, _, _ = drawn
    ports = labels(layout, top, pdk.MET1_LABEL)
    assert top.name == "kavit_load"
    assert sorted(ports) == sorted(load.PORTS)
    for name, point in ports.items():
        assert not under(layers[pdk.MET1], point).is_empty(), f"{name} is not on met1"


def test_each_port_reaches_its_own_bodies(drawn):
    order = ("dummy", *load.ORDER, "dummy")
    for name in LOADS:
        expected = {(index, "bottom") for index, net in enumerate(order) if net == name}
        assert len(expected) == 2
        assert heads(drawn, name) == expected, name


def test_avdd_reaches_every_top_head_and_both_dummy_heads(drawn):
    reached = heads(drawn, "AVDD")
    count = len(load.ORDER) + 2
    assert {(index, "top") for index in range(count)} <= reached
    assert reached - {(index, "top") for index in range(count)} == {(0, "bottom"), (count - 1, "bottom")}


def test_no_two_ports_joined(drawn):
    reached = {name: heads(drawn, name) for name in (*LOADS, "AVDD")}
    names = list(reached)
    for first in range(len(names)):
        for second in range(first + 1, len(names)):
            assert not reached[names[first]] & reached[names[second]], (names[first], names[second])


def test_dummies_carry_no_port(drawn):
    last = len(load.ORDER) + 1
    for name in LOADS:
        assert not {index for index, _ in heads(drawn, name)} & {0, last}, name


def test_centroids_coincide():
    places = {name: [index for index, net in enumerate(load.ORDER) if net == name] for name in LOADS}
    middle = (len(load.ORDER) - 1) / 2
    for name, indices in places.items():
        assert sum(indices) / len(indices) == middle, name


def test_order_that_is_not_mirrored_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(load, "ORDER", ("DUMPP", "OUTP", "OUTN", "DUMPN", "DUMPN", "OUTP", "OUTN", "DUMPP"))
    with pytest.raises(ValueError, match="must be mirrored"):
        load.write(tmp_path / "bad.gds", SIZES)


# REGISTRATION
def test_cell_registered():
    assert CELLS["kavit_load"] is load
    assert "kavit_load" in re.search(r"^CELLS :=(.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    assert re.search(r'^cells = \[.*"kavit_load".*\]$', (ROOT / CONFIG).read_text(), re.M)


# DRAWN RESISTANCE
def extracted_netlist():
    """The signoff run's netlist of the cell, or one that signoff extract writes now."""
    if SIGNOFF_NETLIST.is_file():
        return SIGNOFF_NETLIST
    run = subprocess.run(["signoff", "extract", CONFIG, "kavit_load"], cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0 or not EXTRACTED_NETLIST.is_file():
        pytest.fail(f"no extracted netlist of kavit_load: signoff extract exited {run.returncode}:\n"
                    f"{run.stdout}{run.stderr}")
    return EXTRACTED_NETLIST


def test_drawn_resistance_is_200_ohm_at_tt(tmp_path):
    netlist = extracted_netlist()
    process, vdd, temp = spice.corner("tt")
    current = sizing.CURRENT
    lines = ["kavit_load extracted, each port to AVDD at tt", spice.library_line(process),
             f".include {netlist.resolve()}", f".temp {temp}", f"Vavdd avdd 0 {vdd}",
             "Xload outp outn dumpp dumpn avdd 0 kavit_load",
             *[f"I{name} {name.lower()} 0 {current}" for name in LOADS],
             ".control", "set num_threads=1", "op",
             *[f"let r_{name.lower()} = ({vdd} - v({name.lower()})) / {current}" for name in LOADS],
             *[f"print r_{name.lower()}" for name in LOADS], ".endc", ".end"]
    figures = spice.run("\n".join(lines) + "\n", tmp_path, expect=[f"r_{name.lower()}" for name in LOADS])
    values = [figures[f"r_{name.lower()}"] for name in LOADS]
    for name, value in zip(LOADS, values):
        assert abs(value / sizing.TARGET - 1) <= 0.01, f"{name}: {value:.3f} ohm"
    spread = (max(values) - min(values)) / (sum(values) / len(values))
    assert spread <= 0.002, f"loads differ by {spread * 100:.3f} %"
