import math
import tomllib
from pathlib import Path

import pytest

from kavit import spice
from kavit.sizing import devices, switch, unit
from shared import stack_operating_point

ROOT = Path(__file__).resolve().parents[1]
SIZES = tomllib.loads((ROOT / "kavit" / "sizes.toml").read_text())
PERIOD = 4e-9


def sized_unit(figures=None):
    return unit.UnitSizes(SIZES["unit_w"], SIZES["unit_l"], SIZES["unit_overdrive_v"], SIZES["cas_w"],
                          SIZES["cas_l"], SIZES["switch_w_per_unit"], SIZES if figures is None else figures)


# SETTLING PULSE AND POWER LOSS
def test_power_loss_matches_section_v_a():
    """About 1 dB at f0 = 0.26 fs and tau / Ts = 0.3, sinc left out."""
    loss = switch.power_loss_db(0.26 / PERIOD, 0.3 * PERIOD, PERIOD)
    assert loss == pytest.approx(-0.98, abs=0.05)
    assert 0.9 < -loss < 1.1


def test_power_loss_scales_with_the_period_and_grows_with_tau():
    assert switch.power_loss_db(0.26e9, 0.3e-9, 1e-9) == pytest.approx(
        switch.power_loss_db(0.26 / PERIOD, 0.3 * PERIOD, PERIOD))
    assert switch.power_loss_db(0.26 / PERIOD, 0.4 * PERIOD) < switch.power_loss_db(0.26 / PERIOD, 0.3 * PERIOD)
    assert switch.power_loss_db(0.26 / PERIOD, 0.01 * PERIOD) == pytest.approx(0.0, abs=1e-6)


def test_pulse_term_of_a_short_tau_by_hand():
    """For tau << Ts, |fs M P| is fs 2 |sin(2 pi f Ts)| exp(-Ts / 2 tau) / |1 / tau + j 2 pi f|."""
    frequency, tau = 0.26 / PERIOD, 0.05 * PERIOD
    pulse = (2 * abs(math.sin(2 * math.pi * frequency * PERIOD)) * math.exp(-PERIOD / (2 * tau))
             / abs(complex(1 / tau, 2 * math.pi * frequency)) / PERIOD)
    sinc = math.sin(math.pi * 0.26) / (math.pi * 0.26)
    assert switch.pulse_db(frequency, tau) == pytest.approx(20 * math.log10(pulse / sinc), abs=1e-6)


def test_settling_error_and_time_by_hand():
    assert switch.settling_error(0.5e-9) == pytest.approx(63 * math.exp(-4))
    assert switch.settling_error(0.5e-9, period=2e-9, step=1) == pytest.approx(math.exp(-2))
    assert switch.settle_time(0.1e-9) == pytest.approx(0.1e-9 * math.log(126))


@pytest.mark.parametrize("tau, period", [(0.0, PERIOD), (-40e-12, PERIOD), (40e-12, 0.0), (40e-12, -PERIOD)])
def test_zero_or_negative_tau_or_period_fails(tau, period):
    with pytest.raises(ValueError, match="must be positive"):
        switch.settling_error(tau, period)
    with pytest.raises(ValueError, match="must be positive"):
        switch.power_loss_db(0.26 / PERIOD, tau, period)


def test_tone_outside_the_band_fails():
    with pytest.raises(ValueError, match="tone frequency"):
        switch.power_loss_db(0.0, 0.3 * PERIOD)
    with pytest.raises(ValueError, match="tone frequency"):
        switch.power_loss_db(1 / PERIOD, 0.3 * PERIOD)


def test_target_just_past_the_limit_fails():
    assert switch.error_ok(switch.TARGET_LSB * 0.99)
    assert not switch.error_ok(switch.TARGET_LSB * 1.01)


# WEIGHTS AND WIDTHS
@pytest.mark.parametrize("weight", [0, 3, 16, True, "8"])
def test_unknown_weight_fails(weight):
    with pytest.raises(ValueError, match="unknown cell weight"):
        switch.check_weight(weight)


def test_width_just_below_two_halves_fails():
    assert switch.check_width(0.84) == 0.84
    with pytest.raises(ValueError, match="below 0.84 um"):
        switch.check_width(0.83)


@pytest.mark.parametrize("width", [0.845, 1.005, 2.333])
def test_width_off_the_search_grid_fails(width):
    with pytest.raises(ValueError, match="off the 0.01 um grid"):
        switch.check_width(width)


def test_every_candidate_is_a_legal_width():
    assert all(switch.check_width(width) == width for width in switch.CANDIDATES)
    assert sum(weight * count for weight, count in switch.CELLS.items()) == unit.units()


# TIME CONSTANTS BY HAND
def test_common_source_tau_is_r_times_c_by_hand():
    on = {"gm": 1e-3, "gmbs": 0.2e-3, "gds": 0.3e-3, "css": 2e-15, "cgso": 1e-15, "capbs": 3e-15}
    off = {"css": 0.0, "cgso": 1e-15, "capbs": 3e-15}
    cascode = {"gm": 100e-6, "gmbs": 20e-6, "gds": 10e-6, "css": 1e-15, "cgso": 0.5e-15, "capbs": 1e-15,
               "cdd": 0.1e-15, "cgdo": 0.3e-15, "capbd": 0.6e-15}
    unit_drain = {"cdd": 0.0, "cgdo": 1e-15, "capbd": 2e-15}
    node = switch.common_source(on, off, cascode, unit_drain)
    # 666.7 ohm; 6 + 4 + 1 fF and 10 / 130 of the 5.5 fF under the cascode
    assert node.resistance == pytest.approx(1 / 1.5e-3, rel=1e-9)
    assert node.capacitance == pytest.approx(11.4231e-15, rel=1e-4)
    assert node.tau == pytest.approx(7.6154e-12, rel=1e-4)


def test_line_tau_is_r_times_c_by_hand():
    amux = {"gm": 8e-3, "gmbs": 1.5e-3, "gds": 0.5e-3, "css": 15e-15, "cgso": 9.5e-15, "capbs": 22.5e-15}
    idle = {"css": 0.0, "cgso": 9.5e-15, "capbs": 22.5e-15}
    node = switch.output_line(amux, idle, [40e-15, 20e-15], load=200.0)
    # (1 + 0.5 mS x 200 ohm) / 10 mS = 110 ohm, 139 fF
    assert node.resistance == pytest.approx(110.0, rel=1e-9)
    assert node.tau == pytest.approx(110.0 * 139e-15, rel=1e-9)


def test_a_device_that_conducts_nothing_fails():
    with pytest.raises(unit.SizingError, match="conducts nothing"):
        switch.source_resistance({"gm": 0.0, "gmbs": 0.0, "gds": 0.0})


# PICKING THE WIDTH
def _candidate(width, tt, ss, headroom=0.15):
    return switch.Candidate(width, {"tt": tt, "ss": ss}, headroom)


def test_the_smallest_error_wins_in_either_order():
    fast = _candidate(2.0, 30e-12, 40e-12)
    slow = _candidate(1.0, 30e-12, 60e-12)
    assert switch.pick([fast, slow]) is fast
    assert switch.pick([slow, fast]) is fast


def test_the_worst_corner_decides_in_either_order():
    uneven = _candidate(1.0, 50e-12, 20e-12)
    even = _candidate(2.0, 45e-12, 45e-12)
    assert switch.pick([uneven, even]) is even
    assert switch.pick([even, uneven]) is even


def test_a_width_just_short_of_headroom_is_passed_over_in_either_order():
    fast = _candidate(1.0, 30e-12, 30e-12, headroom=unit.HEADROOM_MIN - 1e-3)
    slow = _candidate(2.0, 40e-12, 40e-12, headroom=unit.HEADROOM_MIN + 1e-3)
    assert switch.pick([fast, slow]) is slow
    assert switch.pick([slow, fast]) is slow


def test_a_width_short_of_impedance_is_passed_over_in_either_order():
    fast = switch.Candidate(1.0, {"tt": 30e-12, "ss": 30e-12}, 0.15, impedance=False)
    slow = _candidate(2.0, 40e-12, 40e-12)
    assert switch.pick([fast, slow]) is slow
    assert switch.pick([slow, fast]) is slow


def test_no_width_with_headroom_fails():
    with pytest.raises(unit.SizingError, match="headroom"):
        switch.pick([_candidate(1.0, 30e-12, 30e-12, headroom=0.05)])


def test_no_width_that_meets_the_target_fails():
    # 63 exp(-2) = 8.5 LSB
    with pytest.raises(unit.SizingError, match="settles a 63 LSB step"):
        switch.pick([_candidate(1.0, 1e-9, 1e-9)])


def test_cell_current_just_past_the_tolerance_fails():
    current = unit.unit_current()
    switch.check_cell_current(8 * current * 1.049, 8, "ss")
    with pytest.raises(unit.SizingError, match="VBN and VBC"):
        switch.check_cell_current(8 * current * 1.051, 8, "ss")


def test_unit_sizes_without_bias_figures_fail():
    with pytest.raises(unit.SizingError, match="lack ss_vbn_v"):
        switch.deck(sized_unit({}), [1.0], "ss")


# AGAINST SIMULATION
@pytest.mark.parametrize("node, held", [("cs", "line"), ("line", "cs")])
def test_node_resistance_and_capacitance_match_an_ac_run(tmp_path, node, held):
    """R and C of the weight-1 cell from the probes against 1 / Y at 100 MHz, the other node held."""
    tag, frequency = "t", 100e6
    lines = devices.header("switch node admittance", "ss")
    lines += ["Vavdd avdd 0 {vdd}", "Vdvdd dvdd 0 {vdd}", f"Vbn vbn 0 {SIZES['ss_vbn_v']}",
              f"Vbc vbc 0 {SIZES['ss_vbc_v']}",
              *switch.cell_lines(tag, 1, SIZES["switch_w_per_unit"], sized_unit()),
              f"Cheld {held}{tag} 0 1e3", f"Iac 0 {node}{tag} dc 0 ac 1"]
    control, names = [], []
    for role, names_of_role in (("on", switch.SWITCH_PROBES), ("off", switch.OFF_PROBES),
                                ("cas", switch.CASCODE_PROBES), ("unit", switch.UNIT_PROBES),
                                ("amux", switch.AMUX_PROBES), ("idle", switch.AMUX_PROBES[3:])):
        lets, printed = switch.probe_lines(f"X{role}{tag}", role, names_of_role)
        control += lets
        names += printed
    lines += [".control", "set num_threads=1", "op", *control, *[f"print {name}" for name in names],
              f"ac lin 1 {frequency} {frequency}", f"let admittance = 1 / v({node}{tag})",
              "let gnode = real(admittance)", f"let cnode = imag(admittance) / (2 * pi * {frequency})",
              "print gnode", "print cnode", ".endc", ".end"]
    figures = spice.run("\n".join(lines) + "\n", tmp_path, expect=names + ["gnode", "cnode"])
    probe = {role: {name[len(role) + 1:]: value for name, value in figures.items() if name.startswith(role + "_")}
             for role in ("on", "off", "cas", "unit", "amux", "idle")}
    if node == "cs":
        found = switch.common_source(probe["on"], probe["off"], probe["cas"], probe["unit"])
        conductance = 1 / found.resistance
    else:
        found = switch.output_line(probe["amux"], probe["idle"], [switch.drain_capacitance(probe["on"])])
        # the on switch conducts into the held common source
        conductance = 1 / found.resistance + probe["on"]["gds"]
    assert conductance == pytest.approx(figures["gnode"], rel=0.1)
    assert found.capacitance == pytest.approx(figures["cnode"], rel=0.1)


def test_gate_bound_carries_eight_units(tmp_path):
    """A weight-8 switch at ss_gate_min_v, source at the two Vdsat, drain on the line."""
    source = SIZES["ss_unit_vdsat_v"] + SIZES["ss_cascode_vdsat_v"]
    lines = devices.header("gate bound of the weight-8 switch", "ss")
    lines += [f"Vd d 0 {SIZES['ss_switch_line_v']}", f"Vg g 0 {SIZES['ss_gate_min_v']}", f"Vs s 0 {source}",
              f"X1 d g s 0 {spice.NFET} {unit.switch_geometry(SIZES['switch_w_per_unit'], 8, SIZES['switch_l'])}",
              ".control", "set num_threads=1", "op", "let id = i(vs)", "print id", ".endc", ".end"]
    figures = spice.run("\n".join(lines) + "\n", tmp_path, expect=("id",))
    assert figures["id"] == pytest.approx(8 * SIZES["unit_current_ua"] * 1e-6, rel=0.02)


def test_lowest_cell_headroom_matches_an_operating_point_of_the_whole_stack(tmp_path):
    """The cell of least drain, its switch in halves, with load, AMUX, cascode and units at ss."""
    weight = int(SIZES["ss_lowest_drain_weight"])
    current = SIZES["unit_current_ua"] * 1e-6
    switch_geometry = unit.switch_geometry(SIZES["switch_w_per_unit"], weight, SIZES["switch_l"])
    cascode_geometry = f"{devices.geometry(SIZES['cas_w'], SIZES['cas_l'])} m={weight}"
    figures = stack_operating_point(weight, switch_geometry, cascode_geometry, tmp_path)
    headroom = figures["vcd"] - figures["vdsat_unit"] - figures["vdsat_cas"]
    assert figures["id_unit"] == pytest.approx(weight * current, rel=0.05)
    assert headroom == pytest.approx(SIZES["ss_headroom_min_v"], abs=0.025)
    assert unit.headroom_ok(headroom)


# SIZES FILE
def test_sizes_file_holds_a_settled_switch():
    width = SIZES["switch_w_per_unit"]
    assert switch.check_width(width) == width and width in switch.CANDIDATES
    assert SIZES["switch_l"] == unit.SWITCH_LENGTH
    taus = [SIZES[f"{corner}_switch_tau_ps"] for corner in switch.CORNERS]
    assert all(tau > 0 for tau in taus)
    assert SIZES["switch_error_lsb"] == pytest.approx(switch.settling_error(max(taus) * 1e-12), rel=1e-3)
    assert switch.error_ok(SIZES["switch_error_lsb"])
    assert unit.headroom_ok(SIZES["ss_headroom_min_v"])
    assert SIZES["ss_headroom_min_v"] <= SIZES["ss_headroom_v"]
