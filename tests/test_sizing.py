import math
import os
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from kavit import spice
from kavit.sizing import devices, pelgrom, unit
from shared import stack_operating_point

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "kavit_dac.limits.toml"
SIZES = tomllib.loads((ROOT / "kavit" / "sizes.toml").read_text())


# SPECIFICATION INPUT
def test_limits_are_read_from_the_specification():
    limits = unit.spec_limits(LIMITS)
    assert limits == {"dnl": 0.25, "inl": 0.5, "psrr": 40.0}


def test_missing_specification_fails(tmp_path):
    with pytest.raises(unit.SizingError, match="not found"):
        unit.spec_limits(tmp_path / "absent.toml")


def test_garbled_specification_fails(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = dnl\n")
    with pytest.raises(unit.SizingError, match="not valid TOML"):
        unit.spec_limits(garbled)


def test_specification_without_dnl_fails(tmp_path):
    partial = tmp_path / "partial.toml"
    partial.write_text('[[spec]]\nname = "inl"\nmax = 0.5\n[[spec]]\nname = "psrr"\nmin = 40\n')
    with pytest.raises(unit.SizingError, match="'dnl'"):
        unit.spec_limits(partial)


@pytest.mark.parametrize("current", [0.0, -1e-3])
def test_zero_or_negative_current_fails(current):
    with pytest.raises(ValueError, match="must be positive"):
        unit.unit_current(current)


def test_wrong_kit_fails():
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        spice.library_line("tt", kit="nokit")


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="unknown corner"):
        spice.corner("sf_hot")


# STATISTICS
def test_worst_transition_is_seven_to_eight():
    assert unit.worst_transition(3, 3) == (7, 8, 15)


def test_z_matches_the_closed_form():
    # one draw at 95.45 % is the familiar two sigma
    assert unit.yield_z(samples=1, draws=1, confidence=math.erf(2 / math.sqrt(2))) == pytest.approx(2.0, abs=1e-6)
    z = unit.yield_z(samples=120, draws=14, confidence=0.99)
    assert math.erfc(z / math.sqrt(2)) == pytest.approx(1 - 0.99 ** (1 / (120 * 14)), rel=1e-6)


@pytest.mark.parametrize("confidence", [0.0, 1.0])
def test_z_rejects_an_impossible_confidence(confidence):
    with pytest.raises(ValueError, match="confidence"):
        unit.yield_z(confidence=confidence)


def test_inl_sigma_factor_for_63_units():
    assert unit.inl_sigma_factor(63) == pytest.approx(math.sqrt(31 * 32 / 63))


def test_impedance_targets_by_hand():
    ro, z = unit.impedance_targets({"psrr": 40.0}, load=200.0, count=63)
    assert ro == pytest.approx(63 ** 2 * 200 / 0.4)
    assert z == pytest.approx(63 * 200 * 10 ** (46 / 20))


# LIMITS OF THE SIZING CODE
def test_headroom_just_past_the_limit_fails():
    assert unit.headroom_ok(unit.HEADROOM_MIN + 1e-4)
    assert not unit.headroom_ok(unit.HEADROOM_MIN - 1e-4)


def test_sigma_just_past_the_target_fails():
    assert unit.sigma_ok(0.0114, 0.0115)
    assert not unit.sigma_ok(0.0116, 0.0115)


def test_impedance_just_short_of_either_target_fails():
    assert unit.impedance_ok(2.01e6, 2.52e6, 2.0e6, 2.5e6)
    assert not unit.impedance_ok(1.99e6, 2.52e6, 2.0e6, 2.5e6)
    assert not unit.impedance_ok(2.01e6, 2.49e6, 2.0e6, 2.5e6)


def test_sigma_target_rejects_a_zero_limit():
    with pytest.raises(ValueError):
        unit.unit_sigma_target(0.0, 4.5, 15)


# PELGROM FIT
def test_square_law_extraction_recovers_threshold_and_beta():
    gate = np.array([0.9, 1.0, 1.1])
    threshold = np.array([0.50, 0.52])
    beta = np.array([2e-4, 3e-4])
    current = 0.5 * beta * (gate[:, None] - threshold) ** 2
    found_threshold, found_beta = pelgrom.extract(gate, current)
    assert found_threshold == pytest.approx(threshold)
    assert found_beta == pytest.approx(beta)


def test_extraction_rejects_a_dead_device():
    current = np.array([[1e-5, 0.0], [2e-5, 0.0]])
    with pytest.raises(ValueError, match="no current"):
        pelgrom.extract([0.9, 1.0], current)


def test_fit_recovers_a_planted_coefficient_in_either_order():
    sizes = [(2.0, 2.0), (4.0, 4.0), (8.0, 4.0)]
    results = [pelgrom.SizeResult(w, l, 100, 3.5e-3 / math.sqrt(w * l), 0.0, 0.5, 1e-4) for w, l in sizes]
    assert pelgrom.fit(results)[0] == pytest.approx(3.5e-3)
    assert pelgrom.fit(results[::-1])[0] == pytest.approx(3.5e-3)


@pytest.mark.parametrize("width, length", [(0.5, 2.0), (2.0, 0.5)])
def test_sigma_beta_of_a_device_under_one_square_micron(width, length):
    model = pelgrom.Pelgrom(4e-3, 1e-2, [], 11, "tt")
    assert model.sigma_beta(width, length) == pytest.approx(1e-2)


def test_sigma_beta_falls_with_the_root_of_the_area():
    model = pelgrom.Pelgrom(4e-3, 1e-2, [], 11, "tt")
    assert model.sigma_beta(4.0, 4.0) == pytest.approx(1e-2 / 4)
    assert model.sigma_beta(1.0, 1.0) == pytest.approx(1e-2)


@pytest.mark.parametrize("width, length", [(0.0, 2.0), (2.0, 0.0), (-1.0, 2.0)])
def test_sigma_of_an_empty_device_fails(width, length):
    model = pelgrom.Pelgrom(4e-3, 1e-2, [], 11, "tt")
    with pytest.raises(ValueError, match="must be positive"):
        model.sigma_beta(width, length)
    with pytest.raises(ValueError, match="must be positive"):
        model.sigma_vth(width, length)


def test_unit_sigma_adds_both_terms_in_quadrature_by_hand():
    """gm/Id 5 /V and 4 mV um over 2 x 2 um give 1 %; 1.5 % um over 2 um gives 0.75 %; together 1.25 %."""
    model = pelgrom.Pelgrom(4e-3, 1.5e-2, [], 11, "tt")
    point = SimpleNamespace(gm_over_id=5.0)
    assert unit.sigma_unit(point, model, 2.0, 2.0) == pytest.approx(0.0125)
    assert unit.sigma_unit(point, pelgrom.Pelgrom(4e-3, 0.0, [], 11, "tt"), 2.0, 2.0) == pytest.approx(0.01)


def test_fit_needs_three_sizes():
    result = pelgrom.SizeResult(2.0, 2.0, 100, 1e-3, 0.0, 0.5, 1e-4)
    with pytest.raises(ValueError, match="three or more"):
        pelgrom.fit([result, result])


# AGAINST SIMULATION
def test_predicted_unit_sigma_matches_a_direct_mismatch_run(tmp_path):
    """The sized unit's current spread, straight from the kit's mismatch models."""
    width, length, samples = SIZES["unit_w"], SIZES["unit_l"], 200
    lines = ["direct mismatch of the unit", spice.library_line("tt", mismatch=True),
             ".option seed=23", ".temp 27", f"Vg g 0 {SIZES['tt_vbn_v']}"]
    for index in range(samples):
        lines += [f"Vd{index} d{index} 0 {SIZES['tt_node_v']}",
                  f"X{index} d{index} g 0 0 {spice.NFET} {devices.geometry(width, length)}"]
    currents = " ".join(f"i(vd{index})" for index in range(samples))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "op",
              f"wrdata currents.txt {currents}", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", tmp_path)
    _, current = spice.read_columns(tmp_path / "currents.txt", samples)
    current = np.abs(current[0])
    measured = np.std(current, ddof=1) / np.mean(current)
    assert np.mean(current) == pytest.approx(SIZES["unit_current_ua"] * 1e-6, rel=0.05)
    assert 0.75 < measured / SIZES["tt_sigma_unit"] < 1.33


def test_headroom_matches_an_operating_point_of_the_whole_stack(tmp_path):
    """Load, AMUX, weight-8 switch, cascode and units in one circuit at ss."""
    weight = unit.HEADROOM_WEIGHT
    current = SIZES["unit_current_ua"] * 1e-6
    switch_geometry = devices.geometry(SIZES["switch_w_per_unit"] * weight, SIZES["switch_l"])
    cascode_geometry = devices.geometry(SIZES["cas_w"] * weight, SIZES["cas_l"])
    figures = stack_operating_point(weight, switch_geometry, cascode_geometry, tmp_path)
    headroom = figures["vcd"] - figures["vdsat_unit"] - figures["vdsat_cas"]
    assert figures["id_unit"] == pytest.approx(weight * current, rel=0.05)
    assert headroom == pytest.approx(SIZES["ss_headroom_v"], abs=0.025)
    assert unit.headroom_ok(headroom)


# NGSPICE RUNNER
def test_missing_data_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no data file"):
        spice.read_columns(tmp_path / "absent.txt", 2)


def test_garbled_data_file_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.9 1e-5 2e-5\n1.0 oops 3e-5\n")
    with pytest.raises(spice.SpiceError, match="unreadable"):
        spice.read_columns(garbled, 2)


def test_short_data_file_fails(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("0.9 1e-5\n1.0 2e-5\n")
    with pytest.raises(spice.SpiceError, match="1 data columns, expected 2"):
        spice.read_columns(short, 2)


def test_a_deck_with_an_error_fails(tmp_path):
    deck = "broken deck\nX1 a b nosuchmodel\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path)


def test_a_failed_run_reports_the_end_of_its_output(tmp_path, monkeypatch):
    """The last 2000 characters of a run that exits 1 are in the message, and nothing before them."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text("#!/bin/sh\nprintf '%3000s' '' | tr ' ' A\nprintf '%2000s' '' | tr ' ' B\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    with pytest.raises(spice.SpiceError, match="exited 1") as failure:
        spice.run("tail deck\n.end\n", tmp_path / "run")
    message = str(failure.value)
    assert message.endswith("B" * 2000)
    assert "A" not in message.split(":\n", 1)[1]


def test_a_figure_the_deck_never_printed_fails(tmp_path):
    deck = "quiet deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="printed no gain"):
        spice.run(deck, tmp_path, expect=("gain",))


# PICKING THE UNIT
def _entry(width, length, tt, ff):
    return {"w": width, "l": length, "sigmas": {"tt": tt, "ff": ff}}


def test_the_worst_corner_decides_in_either_order():
    small = _entry(2.0, 2.0, 0.010, 0.013)
    large = _entry(4.0, 4.0, 0.006, 0.008)
    assert unit.smallest_passing([small, large], 0.012) is large
    swapped = _entry(2.0, 2.0, 0.013, 0.010)
    assert unit.smallest_passing([large, swapped], 0.012) is large


def test_the_smallest_passing_unit_wins_in_either_order():
    small = _entry(2.0, 2.0, 0.010, 0.011)
    large = _entry(4.0, 4.0, 0.006, 0.008)
    assert unit.smallest_passing([small, large], 0.012) is small
    assert unit.smallest_passing([large, small], 0.012) is small


def test_no_passing_unit_gives_none():
    assert unit.smallest_passing([_entry(2.0, 2.0, 0.02, 0.03)], 0.012) is None


# FIGURES AGAINST HAND CALCULATIONS
def test_pelgrom_sigma_matches_the_kit_constant_by_hand(tmp_path):
    """The kit scales 3.356 mV um by small-width, short-length and small-area factors."""
    width, length = 4.0, 4.0
    result = pelgrom.measure_size(width, length, tmp_path, samples=200, seed=31)
    factor = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    expected = 3.356e-3 * factor / math.sqrt(width * length)
    assert result.sigma_vth == pytest.approx(expected, rel=0.15)


def test_stack_resistance_matches_the_cascode_formula(tmp_path):
    """Ro = ro1 (1 + (gm2 + gmb2) ro2) + ro2 from the simulated small-signal values."""
    current = SIZES["unit_current_ua"] * 1e-6
    unit_point, cascode_point, stack = devices.stack(
        (SIZES["unit_w"], SIZES["unit_l"]), (SIZES["cas_w"], SIZES["cas_l"]), current,
        SIZES["tt_node_v"], SIZES["tt_cascode_drain_v"], "tt", tmp_path)
    ro1, ro2 = 1 / unit_point.gds, 1 / cascode_point.gds
    expected = ro1 * (1 + (cascode_point.gm + cascode_point.gmbs) * ro2) + ro2
    assert stack["ro_dc"] == pytest.approx(expected, rel=0.2)
    assert stack["ro_dc"] == pytest.approx(SIZES["tt_ro_ohm"], rel=0.02)


def test_worst_transition_against_a_monte_carlo_of_the_segmented_array():
    """DNL spread of every code step of a 3 + 3 sub-DAC, from random unit currents."""
    rng = np.random.default_rng(5)
    sigma, trials = 0.01, 20000
    weights = [8] * 7 + [4, 2, 1]
    units = 1 + sigma * rng.standard_normal((trials, 63))
    cells = np.split(units, np.cumsum(weights)[:-1], axis=1)
    cell_current = np.stack([cell.sum(axis=1) for cell in cells], axis=1)
    codes = np.arange(64)
    on = np.array([[code // 8 > index for index in range(7)] + [bool(code & 4), bool(code & 2), bool(code & 1)]
                   for code in codes], dtype=float)
    output = cell_current @ on.T
    lsb = (output[:, -1] - output[:, 0]) / 63
    dnl = np.diff(output, axis=1) / lsb[:, None] - 1
    spread = dnl.std(axis=0)
    low, high, count = unit.worst_transition()
    assert int(np.argmax(spread)) + 1 in range(high, 64, 8)
    assert spread[high - 1] == pytest.approx(math.sqrt(count) * sigma, rel=0.05)
    assert spread[high - 1] > 1.3 * spread[4 - 1]  # 3 to 4 swaps only 7 units
