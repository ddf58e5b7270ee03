import re
import tomllib
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import numpy as np
import pytest

from kavit import pdk, spice
from kavit.netlist import netlist
from kavit.sizing import clock
from kavit.sizing.unit import SizingError
from shared import ROOT, SIZES, labels, read_back, schematic_pins, trace_net, under

SCHEMATIC = ROOT / "xschem" / "kavit_clock_buffer.sch"
VDD = 1.8
CHOSEN = clock.candidate((2, 2), (1, 1), (3, 3), (4, 16))


# SYNTHETIC PHASES
def ramp(time, start, duration, low, high):
    return low + (high - low) * np.clip((time - start) / duration, 0, 1)


def waves(shift_rise=0.0, shift_fall=0.0, step=1e-12):
    """CK with ideal edges every half period; PHA rises 100 ps (plus shift_rise) after each CK rise and
    falls 100 ps (plus shift_fall) after each CK fall, each over 100 ps, PHB the mirror image.

    PHA and PHB cross halfway through each ramp, at 0.9 V, 150 ps (plus the shift) after the CK edge.
    """
    time = np.arange(0, 3 * clock.PERIOD + 1e-9, step)
    half = clock.PERIOD / 2
    ck = np.zeros_like(time)
    pha = np.zeros_like(time)
    for start in np.arange(0.5e-9, time[-1], clock.PERIOD):
        # CK edges of 20 ps centred on start and start + T/2
        ck = np.where(time >= start - 1e-9, ramp(time, start - 10e-12, 20e-12, 0, VDD), ck)
        ck = np.where(time >= start + half - 1e-9, ramp(time, start + half - 10e-12, 20e-12, VDD, 0), ck)
        pha = np.where(time >= start + 0.1e-9 + shift_rise - 1e-9,
                       ramp(time, start + 0.1e-9 + shift_rise, 0.1e-9, 0, VDD), pha)
        pha = np.where(time >= start + half + 0.1e-9 + shift_fall - 1e-9,
                       ramp(time, start + half + 0.1e-9 + shift_fall, 0.1e-9, VDD, 0), pha)
    phb = VDD - pha
    return time, ck, pha, phb, np.full_like(time, 2e-4)


def candidate(window, crossing=1.6, current=1e-4):
    phases = clock.Phases(crossing, crossing, clock.PERIOD / 2 + window / 2, clock.PERIOD / 2 - window / 2,
                          1e-10, 1e-10, current)
    return clock.Candidate(dict(CHOSEN), {"tt": phases, "ss": phases, "ff": phases})


# MEASUREMENT AGAINST A HAND CALCULATION
def test_symmetric_phases_have_no_window_difference():
    result = clock.measure(*waves(), VDD)
    assert result.crossing_rise == pytest.approx(0.9, abs=1e-6)
    assert result.crossing_fall == pytest.approx(0.9, abs=1e-6)
    assert result.window_a == pytest.approx(clock.PERIOD / 2, abs=1e-14)
    assert result.window_difference == pytest.approx(0, abs=1e-6)
    assert result.delay_rise == pytest.approx(150e-12, abs=1e-14)
    assert result.dvdd_current == pytest.approx(2e-4)


def test_late_fall_widens_a_window_by_hand():
    # PHA falls 4 ps late: A's window grows by 4 ps and B's shrinks by 4 ps, 8 ps over 16 ns is +0.05 %.
    # A window taken from the wrong pair of crossings reads B's window and gives -0.05 %.
    result = clock.measure(*waves(shift_fall=4e-12), VDD)
    assert result.window_a - result.window_b == pytest.approx(8e-12, abs=1e-15)
    assert result.window_difference == pytest.approx(0.05, abs=1e-5)
    assert result.delay_fall - result.delay_rise == pytest.approx(4e-12, abs=1e-15)


def test_late_rise_narrows_a_window_by_hand():
    result = clock.measure(*waves(shift_rise=4e-12), VDD)
    assert result.window_difference == pytest.approx(-0.05, abs=1e-5)


def test_missing_crossing_fails():
    time, ck, pha, phb, current = waves()
    with pytest.raises(clock.ClockError):
        clock.measure(time, ck, np.full_like(pha, VDD), np.zeros_like(phb), current, VDD)


@pytest.mark.parametrize("garble", ["short", "nan", "backwards"])
def test_garbled_waveforms_fail(garble):
    time, ck, pha, phb, current = waves()
    if garble == "short":
        pha = pha[:-1]
    elif garble == "nan":
        pha = pha.copy()
        pha[len(pha) // 2] = np.nan
    else:
        time = time[::-1]
    with pytest.raises(clock.ClockError):
        clock.measure(time, ck, pha, phb, current, VDD)


def test_too_few_cycles_fail():
    time, ck, pha, phb, current = waves()
    keep = time < 1.2 * clock.PERIOD
    with pytest.raises(clock.ClockError):
        clock.measure(time[keep], ck[keep], pha[keep], phb[keep], current[keep], VDD)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_columns(tmp_path / "waves.txt", 4)


# LIMITS
def test_crossing_just_past_the_bound():
    bound = 1.465
    assert clock.crossing_ok(bound + clock.CROSSING_MARGIN + 1e-4, bound)
    assert not clock.crossing_ok(bound + clock.CROSSING_MARGIN - 1e-4, bound)


def test_window_just_past_the_target():
    assert clock.window_ok(0.0499)
    assert clock.window_ok(-0.0499)
    assert not clock.window_ok(0.0501)
    assert not clock.window_ok(-0.0501)


def test_pick_window_fails_past_the_target():
    over = candidate(2 * clock.PERIOD * 0.000501)
    with pytest.raises(SizingError):
        clock.pick_window([over], 1.4)


def test_pick_window_fails_below_the_bound():
    with pytest.raises(SizingError):
        clock.pick_window([candidate(0.0, crossing=1.5)], 1.46)


# WORST AND LEAST, BOTH ORDERS
def test_worst_window_in_both_orders():
    for values in ((0.03, -0.04, 0.01), (-0.04, 0.03, 0.01), (0.01, 0.03, -0.04)):
        entry = clock.Candidate(dict(CHOSEN), {
            corner: clock.Phases(1.6, 1.6, clock.PERIOD / 2 + value * clock.PERIOD / 100,
                                 clock.PERIOD / 2 - value * clock.PERIOD / 100, 0, 0, 0)
            for corner, value in zip(clock.CORNERS, values)})
        assert entry.worst_window == pytest.approx(-0.04)


def test_pick_window_in_both_orders():
    small, large = candidate(2 * clock.PERIOD * 0.0001), candidate(-2 * clock.PERIOD * 0.0003)
    assert clock.pick_window([small, large], 1.4) is small
    assert clock.pick_window([large, small], 1.4) is small


def test_pick_latch_in_both_orders():
    low, high = candidate(0, current=1e-4), candidate(0, current=2e-4)
    assert clock.pick_latch([low, high], 1.4) is low
    assert clock.pick_latch([high, low], 1.4) is low
    failing = candidate(0, crossing=1.44, current=5e-5)
    assert clock.pick_latch([failing, high], 1.4) is high
    with pytest.raises(SizingError):
        clock.pick_latch([failing], 1.45)


# INPUTS
def test_missing_size_fails():
    sizes = dict(CHOSEN)
    del sizes["clk_nand_p_m"]
    with pytest.raises(ValueError, match="clk_nand_p_m"):
        clock.subcircuit(sizes)


@pytest.mark.parametrize("value", [2.5, -1, "4", True])
def test_garbled_size_fails(value):
    with pytest.raises(ValueError):
        clock.check_sizes({**CHOSEN, "clk_nand_n_m": value})


def test_missing_input_fails():
    inputs = {key: SIZES[key] for key in clock.INPUT_KEYS}
    del inputs["ss_cascode_vdsat_v"]
    with pytest.raises(SizingError, match="ss_cascode_vdsat_v"):
        clock.check_inputs(inputs)


def test_garbled_sizes_file_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("amux_w = = 40\n")
    with pytest.raises(SizingError):
        clock.read_inputs(path)


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(clock.ClockError):
        clock.deck("tt", 0.87, netlist=path)
    with pytest.raises(clock.ClockError):
        clock.deck("tt", 0.87, netlist=tmp_path / "none.spice")


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        clock.deck("nokit", 0.87, sizes=CHOSEN)


# SECOND SIMULATION
def test_gate_bound_against_a_second_stack(tmp_path):
    """The ss bound: one AMUX switch held at the bound gate, its source at the low line, carries the full scale."""
    inputs = clock.read_inputs()
    bound = clock.gate_bounds(inputs, tmp_path, jobs=1)["ss"]
    lines = ["AMUX switch at the gate bound", spice.library_line("ss"), ".temp 85",
             "Vavdd avdd 0 1.62", "Rload avdd out 200",
             f"Vgate gate 0 {bound['gate_v']}", f"Vline line 0 {bound['low_line_v']}",
             f"Xamux out gate line 0 {spice.NFET} w={inputs['amux_w']} l={inputs['amux_l']} "
             f"ad={inputs['amux_w'] * 0.29} as={inputs['amux_w'] * 0.29} pd={2 * (inputs['amux_w'] + 0.29)} "
             f"ps={2 * (inputs['amux_w'] + 0.29)}",
             ".control", "set num_threads=1", "op", "let amux_ma = i(vline) * 1e3", "print amux_ma", ".endc", ".end"]
    figures = spice.run("\n".join(lines) + "\n", tmp_path / "check", expect=("amux_ma",))
    assert figures["amux_ma"] == pytest.approx(1.0, abs=0.005)


def test_schematic_matches_the_sizing_netlist():
    """Same devices and connections in the schematic as in the sizing's own subcircuit."""
    text = SCHEMATIC.read_text()
    names = re.findall(r"\{name=(M\w+)", text)
    assert names == [device[0] for device in clock.devices_of(CHOSEN)]


# Listed miss kavit:miss:clock_schematic_figures in signoff/pending: the netlist written from the
# schematic carries no diffusion areas and perimeters, the sizing's own netlist does, and the
# crossings differ by 2 to 5 mV (tt 3.5 mV) against the 2 mV held here
@pytest.mark.xfail(strict=True, reason="kavit:miss:clock_schematic_figures, see signoff/pending")
def test_figures_against_the_schematic_netlist(tmp_path):
    """The sizes file's crossing and window figures against the xschem netlist run on its own."""
    keys = [f"clk_{corner}_{name}" for corner in clock.CORNERS for name in ("crossing_v", "window_pct", "line_v")]
    missing = [key for key in keys + list(clock.KEYS) if key not in SIZES]
    assert not missing, f"kavit/sizes.toml has no {', '.join(missing)}"
    path = netlist(SCHEMATIC, tmp_path / "cell.spice")

    def one(corner):
        return corner, clock.simulate(corner, SIZES[f"clk_{corner}_line_v"], tmp_path / corner, netlist=path)

    with ThreadPoolExecutor(max_workers=3) as pool:
        results = dict(pool.map(one, clock.CORNERS))
    for corner, phases in results.items():
        assert phases.crossing == pytest.approx(SIZES[f"clk_{corner}_crossing_v"], abs=0.002), corner
        assert phases.window_difference == pytest.approx(SIZES[f"clk_{corner}_window_pct"], abs=0.002), corner
        assert abs(phases.window_difference) <= clock.WINDOW_LIMIT, corner
        assert phases.crossing >= SIZES["clk_ss_gate_bound_v"] + clock.CROSSING_MARGIN or corner != "ss"


# CELL
def test_ports_match_schematic():
    assert schematic_pins(SCHEMATIC) == list(clock.PORTS)


def test_cell_registered():
    from kavit.layout import CELLS
    assert "kavit_clock_buffer" in CELLS
    makefile = (ROOT / "Makefile").read_text()
    assert "kavit_clock_buffer" in re.search(r"^CELLS := (.*)$", makefile, re.M).group(1).split()
    signoff = tomllib.loads((ROOT / "signoff" / "kavit_dac.toml").read_text())
    assert "kavit_clock_buffer" in signoff["library"]["cells"]


def test_port_labels_on_met1(tmp_path):
    """Every port labelled once, on metal: the rails on met1, CK and the phases on met2."""
    from kavit.layout import clock_buffer
    layout, top = read_back(clock_buffer.write(tmp_path / "cell.gds", {key: CHOSEN[key] for key in clock.KEYS}))
    assert top.name == "kavit_clock_buffer"
    found = []
    for metal, label in ((pdk.MET1, pdk.MET1_LABEL), (pdk.MET2, pdk.MET2_LABEL)):
        region = db.Region(top.shapes(layout.layer(*metal)))
        texts = [shape.text for shape in top.shapes(layout.layer(*label)).each() if shape.is_text()]
        for text in texts:
            assert not under(region, text.trans.disp).is_empty(), text.string
        found += [text.string for text in texts]
    assert sorted(found) == sorted(clock.PORTS)


# LAYOUT
CUTS = ((pdk.LICON, "poly", "li"), (pdk.MCON, "li", "met1"), (pdk.VIA1, "met1", "met2"))
PORT_METAL = {"CK": "met2", "PHA": "met2", "PHB": "met2", "DVDD": "met1", "VSS": "met1"}
METALS = {"poly": pdk.POLY, "li": pdk.LI, "met1": pdk.MET1, "met2": pdk.MET2}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    from kavit.layout import clock_buffer
    path = tmp_path_factory.mktemp("clock") / "cell.gds"
    layout, top = read_back(clock_buffer.write(path, {key: CHOSEN[key] for key in clock.KEYS}))
    layers = {name: db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged() for name, layer in METALS.items()}
    cuts = [(db.Region(top.begin_shapes_rec(layout.layer(*layer))), lower, upper) for layer, lower, upper in CUTS]
    # Poly under a diffusion contact is no gate contact
    diff = db.Region(top.begin_shapes_rec(layout.layer(*pdk.DIFF)))
    cuts[0] = (cuts[0][0].not_interacting(diff), "poly", "li")
    ports = {**labels(layout, top, pdk.MET1_LABEL), **labels(layout, top, pdk.MET2_LABEL)}
    nets = {name: trace_net(layers, cuts, {PORT_METAL[name]: [point]}) for name, point in ports.items()}
    return layout, top, ports, nets


def test_no_two_port_nets_joined(drawn):
    _, _, ports, nets = drawn
    for name, net in nets.items():
        for other, point in ports.items():
            if other != name:
                assert under(net[PORT_METAL[other]], point).is_empty(), f"{name} reaches {other}"


def test_phases_carry_the_same_metal(drawn):
    """PHA's and PHB's metal on each layer agree in area within one grid step along their outline."""
    _, _, _, nets = drawn
    grid = pdk.to_dbu(pdk.GRID)
    for layer in METALS:
        a, b = nets["PHA"][layer], nets["PHB"][layer]
        assert not a.is_empty(), layer
        assert abs(a.area() - b.area()) <= grid * max(a.perimeter(), b.perimeter()) / 2, layer


def test_phases_mirror_each_other(drawn):
    """The phase labels and the li1 of the two NANDs are mirror images about x = 0."""
    layout, top, ports, nets = drawn
    axis = top.bbox().center().x
    assert ports["PHA"].y == ports["PHB"].y
    assert ports["PHA"].x - axis == axis - ports["PHB"].x
    mirror = db.Trans(db.Trans.M90)
    shift = db.Trans(db.Vector(2 * axis, 0))
    flipped = nets["PHB"]["li"].transformed(shift * mirror)
    assert (flipped ^ nets["PHA"]["li"]).is_empty()


def test_drawn_fingers_follow_the_sizes(drawn):
    layout, top, _, _ = drawn
    poly = db.Region(top.begin_shapes_rec(layout.layer(*pdk.POLY)))
    diff = db.Region(top.begin_shapes_rec(layout.layer(*pdk.DIFF)))
    well = db.Region(top.begin_shapes_rec(layout.layer(*pdk.NWELL)))
    gates = (poly & diff).merged()
    pfets, nfets = gates.inside(well), gates.outside(well)
    s = clock.check_sizes(CHOSEN)
    expect_n = sum(device[6] for device in clock.devices_of(s) if device[5] == "n")
    expect_p = sum(device[6] for device in clock.devices_of(s) if device[5] == "p")
    assert nfets.count() == expect_n
    assert pfets.count() == expect_p
    for gate in nfets.each():
        assert (gate.bbox().width(), gate.bbox().height()) == (pdk.to_dbu(s["clk_l"]), pdk.to_dbu(s["clk_n_w"]))
    for gate in pfets.each():
        assert (gate.bbox().width(), gate.bbox().height()) == (pdk.to_dbu(s["clk_l"]), pdk.to_dbu(s["clk_p_w"]))


def test_drawn_fingers_of_other_sizes(tmp_path):
    from kavit.layout import clock_buffer
    sizes = {**{key: CHOSEN[key] for key in clock.KEYS}, "clk_drv_n_m": 2, "clk_drv_p_m": 2, "clk_nand_p_m": 12}
    layout, top = read_back(clock_buffer.write(tmp_path / "cell.gds", sizes))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*pdk.POLY)))
    diff = db.Region(top.begin_shapes_rec(layout.layer(*pdk.DIFF)))
    well = db.Region(top.begin_shapes_rec(layout.layer(*pdk.NWELL)))
    gates = (poly & diff).merged()
    assert gates.outside(well).count() == 2 + 1 + 2 * (1 + 2 + 2 * 4)
    assert gates.inside(well).count() == 2 + 1 + 2 * (1 + 2 + 2 * 12)


@pytest.mark.parametrize("key, value", [("clk_nand_p_m", 2.5), ("clk_drv_n_m", 0), ("clk_l", "0.15"), ("clk_pre_p_m", True)])
def test_garbled_layout_size_fails(tmp_path, key, value):
    from kavit.layout import clock_buffer
    with pytest.raises(ValueError):
        clock_buffer.write(tmp_path / "bad.gds", {**{k: CHOSEN[k] for k in clock.KEYS}, key: value})


def test_missing_layout_size_fails(tmp_path):
    from kavit.layout import clock_buffer
    sizes = {key: CHOSEN[key] for key in clock.KEYS if key != "clk_nand_n_m"}
    with pytest.raises(ValueError, match="clk_nand_n_m"):
        clock_buffer.write(tmp_path / "bad.gds", sizes)
