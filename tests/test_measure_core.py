import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from kavit import spice
from kavit.measure import core

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "core.sp"
SIZES = tomllib.loads((ROOT / "kavit" / "sizes.toml").read_text())
UNIT = 1e-3 / 63
IREF_OHM = 28350.0  # the stand-in's IREF pin at 0.9 V on two units


# RECORDS
def cell_currents(unit, deviations=None):
    """Cell currents in A for a unit current and {cell: error in units}."""
    deviations = deviations or {}
    return [(weight + deviations.get(cell, 0.0)) * unit for cell, weight in zip(core.CELLS, core.WEIGHTS)]


def states(cells_a, cells_b):
    """(A P, A N, B P, B N) of every state, every cell steered fully."""
    rows = []
    for state in range(core.STATES):
        row = []
        for cells in (cells_a, cells_b):
            on = cells[state] if state < len(cells) else 0.0
            row += [on, sum(cells) - on]
        rows.append(row)
    return rows


def write_record(path, rows):
    lines = [" v-sweep " + " ".join(core.COLUMNS)]
    lines += [" ".join(f"{value:.10e}" for value in [float(state), *row]) for state, row in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(*arguments, folder=None):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "kavit.measure.core", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def printed(output):
    return {match.group(1): float(match.group(2))
            for match in map(spice.FIGURE.match, output.splitlines()) if match}


def read(rows, tmp_path):
    return core.measure(core.read_record(write_record(tmp_path / core.RECORD, rows)))


# HAND CALCULATION
def test_figures_match_a_hand_calculation(tmp_path):
    """A: 16 uA units, 8_0 at +0.1 and 1 at -0.1 units, so FS_A = 1.008 mA and LSB_A = 16 uA.
    Its errors are +0.1 and -0.1 LSB, its steps 0.1 - (-0.1) = 0.2 on 8_0 and 0.1 on the other 8s.
    State 5 of A loses 0.8 uA from N (0.05 LSB of P + N change).
    B: 15.9 uA units, 4 at +0.3 and 2 at -0.3 units, so FS_B = 1.0017 mA and its steps are 0.
    B's P line leaks 0.4 uA in state 10, 0.4 / 15.9 = 0.025157 LSB.
    gain_match_pct = (1.008 - 1.0017) / 1.00485 * 100 = 0.626959.
    weight_error_lsb = 0.3 (B4), step_error_lsb = 0.2 (A8_0).
    """
    rows = states(cell_currents(16e-6, {"8_0": 0.1, "1": -0.1}), cell_currents(15.9e-6, {"4": 0.3, "2": -0.3}))
    rows[5][1] -= 0.8e-6
    rows[10][2] += 0.4e-6
    figures, worst = read(rows, tmp_path)
    assert figures["gain_match_pct"] == pytest.approx(0.626959, abs=1e-6)
    assert figures["weight_error_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert figures["step_error_lsb"] == pytest.approx(0.2, abs=1e-9)
    assert figures["fs_a_ma"] == pytest.approx(1.008, abs=1e-12)
    assert figures["fs_b_ma"] == pytest.approx(1.0017, abs=1e-12)
    assert figures["total_change_lsb"] == pytest.approx(0.05, abs=1e-9)
    assert figures["idle_p_lsb"] == pytest.approx(0.025157, abs=1e-6)
    assert worst["weight"][0] == "B4" and worst["weight"][1] == pytest.approx(0.3)
    assert worst["step"][0] == "A8_0" and worst["step"][1] == pytest.approx(0.2)

    done = run_cli(tmp_path / core.RECORD)
    assert done.returncode == 0, done.stdout + done.stderr
    shown = printed(done.stdout)
    assert shown.keys() == figures.keys()
    assert shown["gain_match_pct"] == 0.626959
    assert shown["step_error_lsb"] == 0.2


def test_the_record_is_read_from_the_run_folder(tmp_path):
    write_record(tmp_path / core.RECORD, states(cell_currents(UNIT), cell_currents(UNIT)))
    done = run_cli(folder=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert printed(done.stdout)["fs_a_ma"] == pytest.approx(1.0, abs=1e-6)


# ROW LIMITS
def gain_ratio(percent):
    """FS_A / FS_B that reads percent of gain match."""
    return (1 + percent / 200) / (1 - percent / 200)


@pytest.mark.parametrize("percent", [0.0999, 0.1001, -0.0999, -0.1001])
def test_gain_match_just_inside_and_just_past(percent, tmp_path):
    rows = states(cell_currents(UNIT * gain_ratio(percent)), cell_currents(UNIT))
    figures, _ = read(rows, tmp_path)
    assert figures["gain_match_pct"] == pytest.approx(percent, abs=1e-7)
    assert (abs(figures["gain_match_pct"]) <= 0.1) == (abs(percent) < 0.1)


@pytest.mark.parametrize("error", [0.0999, 0.1001])
def test_weight_error_just_inside_and_just_past(error, tmp_path):
    # a balanced pair keeps the full scale at 63 units, so each cell reads its planted error
    rows = states(cell_currents(UNIT, {"8_4": error, "1": -error}), cell_currents(UNIT))
    figures, _ = read(rows, tmp_path)
    assert figures["weight_error_lsb"] == pytest.approx(error, abs=1e-7)
    assert (figures["weight_error_lsb"] <= 0.1) == (error < 0.1)


@pytest.mark.parametrize("step", [0.0499, 0.0501])
def test_step_error_just_inside_and_just_past(step, tmp_path):
    # half the step on 8_2 and half against it on 1; every other weight-8 cell reads half the step
    rows = states(cell_currents(UNIT), cell_currents(UNIT, {"8_2": step / 2, "1": -step / 2}))
    figures, worst = read(rows, tmp_path)
    assert figures["step_error_lsb"] == pytest.approx(step, abs=1e-7)
    assert (figures["step_error_lsb"] <= 0.05) == (step < 0.05)
    assert worst["step"][0] == "B8_2"


# WORST PICK
@pytest.mark.parametrize("worse, early", [("A", True), ("A", False), ("B", True), ("B", False)])
def test_worst_weight_error_in_either_sub_dac_and_either_end(worse, early, tmp_path):
    big = {"8_0": 0.08, "8_5": -0.04, "8_6": -0.04} if early else {"1": -0.08, "8_0": 0.04, "8_1": 0.04}
    small = {"8_3": 0.05, "2": -0.05}
    planted = {worse: big, "B" if worse == "A" else "A": small}
    figures, worst = read(states(cell_currents(UNIT, planted["A"]), cell_currents(UNIT, planted["B"])), tmp_path)
    assert figures["weight_error_lsb"] == pytest.approx(0.08, abs=1e-7)
    assert worst["weight"][0] == worse + ("8_0" if early else "1")


@pytest.mark.parametrize("worse, early", [("A", True), ("A", False), ("B", True), ("B", False)])
def test_worst_step_in_either_sub_dac_and_either_end(worse, early, tmp_path):
    # no binary error, so each weight-8 cell's step is its own error
    big = {"8_0": 0.045, "8_5": -0.02, "8_6": -0.025} if early else {"8_6": -0.045, "8_0": 0.02, "8_1": 0.025}
    small = {"8_3": 0.03, "8_4": -0.03}
    planted = {worse: big, "B" if worse == "A" else "A": small}
    figures, worst = read(states(cell_currents(UNIT, planted["A"]), cell_currents(UNIT, planted["B"])), tmp_path)
    assert figures["step_error_lsb"] == pytest.approx(0.045, abs=1e-7)
    assert worst["step"][0] == worse + ("8_0" if early else "8_6")


# PLANTED R3-5 CASE
def test_low_binary_cells_pass_weight_error_and_fail_the_step(tmp_path):
    """-0.09, -0.045 and -0.02 units on the weight-4, 2 and 1 cells and +0.02 on every weight-8 cell.

    The cells sum to 63 - 0.015 units, so with the LSB taken from that full scale each error reads
    (w + d) * 63 / 62.985 - w: -0.089069 for the weight-4 cell, +0.021910 for a weight-8 cell, and the
    step 0.175 + (8.02 - 6.845) * 0.015 / 62.985 = 0.175280.
    """
    planted = {"4": -0.09, "2": -0.045, "1": -0.02, **{cell: 0.02 for cell in core.CELLS[:7]}}
    rows = states(cell_currents(UNIT, planted), cell_currents(UNIT, planted))
    figures, _ = read(rows, tmp_path)
    assert figures["weight_error_lsb"] == pytest.approx(0.089069, abs=1e-6)
    assert figures["weight_error_lsb"] <= 0.1
    assert figures["step_error_lsb"] == pytest.approx(0.175280, abs=1e-6)
    assert round(figures["step_error_lsb"], 3) == 0.175
    assert figures["step_error_lsb"] > 0.05


# BAD RECORDS
@pytest.mark.parametrize("case, message", [
    ("core_garbled.txt", "garbled"),
    ("core_short.txt", "holds 10 states, expected 11"),
    ("core_columns.txt", "has the columns"),
    ("core_ragged.txt", "state 4 has 3 values"),
    ("core_order.txt", "row 3 is state"),
    ("core_empty.txt", "empty record"),
])
def test_a_bad_record_fails(case, message):
    with pytest.raises(core.RecordError, match=message):
        core.read_record(CASES / case)
    done = run_cli(CASES / case)
    assert done.returncode != 0
    assert message in done.stdout
    assert not printed(done.stdout)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(core.RecordError, match="no record"):
        core.read_record(tmp_path / "absent.txt")
    done = run_cli(tmp_path / "absent.txt")
    assert done.returncode != 0 and "no record" in done.stdout
    assert not printed(done.stdout)


def test_no_record_and_no_run_folder_fails():
    done = run_cli()
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stdout


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_a_value_that_is_not_finite_fails(value, tmp_path):
    path = write_record(tmp_path / core.RECORD, states(cell_currents(UNIT), cell_currents(UNIT)))
    lines = path.read_text().splitlines()
    fields = lines[3].split()
    fields[2] = value
    lines[3] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(core.RecordError, match="not finite"):
        core.read_record(path)
    done = run_cli(path)
    assert done.returncode != 0 and not printed(done.stdout)


@pytest.mark.parametrize("side", ["A", "B"])
@pytest.mark.parametrize("scale", [0.0, -1.0])
def test_a_full_scale_that_is_not_positive_fails(side, scale, tmp_path):
    cells = cell_currents(UNIT * scale)
    rows = states(cells, cell_currents(UNIT)) if side == "A" else states(cell_currents(UNIT), cells)
    path = write_record(tmp_path / core.RECORD, rows)
    with pytest.raises(core.RecordError, match=f"sub-DAC {side} has a full scale"):
        core.measure(core.read_record(path))
    done = run_cli(path)
    assert done.returncode != 0 and "must be positive" in done.stdout
    assert not printed(done.stdout)


# END TO END ON A STAND-IN CORE
def stand_in(deviations_a, deviations_b, gain_b):
    """kavit_dac_core of ideal cells: a unit is half the current that IREF pushes through a resistor."""
    gates = [f"{side}{cell}_{gate}" for side in core.SIDES for cell in core.CELLS for gate in ("GP", "GN")]
    lines = [f".subckt kavit_dac_core {' '.join(gates)} A_P A_N B_P B_N IREF AVDD VSS", f"Riref IREF VSS {IREF_OHM}",
             # an inner VBC, which the bench's nodeset names
             "Rvbc_top AVDD VBC 1meg", "Rvbc_bottom VBC VSS 1meg"]
    for side, deviations, gain in (("A", deviations_a, 1.0), ("B", deviations_b, gain_b)):
        for cell, weight in zip(core.CELLS, core.WEIGHTS):
            scale = (weight + deviations.get(cell, 0.0)) * gain / (2 * IREF_OHM)
            steer = f"tanh((v({side}{cell}_GP, VSS) - v({side}{cell}_GN, VSS)) / 0.05)"
            lines.append(f"B{side}{cell}p {side}_P VSS I = {scale!r} * v(IREF, VSS) * (1 + {steer}) / 2")
            lines.append(f"B{side}{cell}n {side}_N VSS I = {scale!r} * v(IREF, VSS) * (1 - {steer}) / 2")
    return lines + [".ends kavit_dac_core"]


def compose(vdd, subcircuit):
    """The bench as signoff runs it: supply and core after the title line, then the deck, then .end."""
    title, *body = DECK.read_text().splitlines()
    body = [line for line in body if line.strip().lower() != ".end"]
    return "\n".join([title, f".param vdd={vdd}", *subcircuit, *body, ".end"]) + "\n"


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_bench_reads_a_planted_stand_in(corner, tmp_path):
    """A: 8_3 at +0.06 and 1 at -0.06 units. B: 0.2 % more current, 2 at +0.04 and 4 at -0.04 units.

    Each pair is balanced, so FS_A = 1.000 mA and FS_B = 1.002 mA, every cell reads its planted error
    and the worst step is A8_3's 0.06 - (-0.06) = 0.12 LSB. gain_match_pct = -0.002 / 1.001 * 100.
    """
    _, vdd, _ = spice.corner(corner)
    deck = compose(vdd, stand_in({"8_3": 0.06, "1": -0.06}, {"2": 0.04, "4": -0.04}, 1.002))
    figures = spice.run(deck, tmp_path, expect=("iref_v", "iref_margin_v", "a_p_v", "a_n_v", "b_p_v", "b_n_v"))

    # Bench figures
    iref_v = IREF_OHM * SIZES["iref_ua"] * 1e-6
    assert figures["iref_v"] == pytest.approx(iref_v, rel=1e-4)
    assert figures["iref_margin_v"] == pytest.approx(vdd - iref_v, rel=1e-4)
    for line in ("a_p_v", "a_n_v", "b_p_v", "b_n_v"):
        assert figures[line] == pytest.approx(SIZES[f"{corner}_switch_line_v"], abs=1e-9)

    # Post script in the run folder
    done = run_cli(folder=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    shown = printed(done.stdout)
    assert shown["fs_a_ma"] == pytest.approx(1.0, abs=2e-6)
    assert shown["fs_b_ma"] == pytest.approx(1.002, abs=2e-6)
    assert shown["gain_match_pct"] == pytest.approx(-0.2 / 1.001, abs=2e-6)
    assert shown["weight_error_lsb"] == pytest.approx(0.06, abs=2e-6)
    assert shown["step_error_lsb"] == pytest.approx(0.12, abs=2e-6)
    assert shown["total_change_lsb"] == pytest.approx(0.0, abs=2e-6)
    assert shown["idle_p_lsb"] == pytest.approx(0.0, abs=2e-6)
    assert "worst weight error in A8_3, +0.060000 LSB" in done.stdout
    assert "worst step error in A8_3, +0.120000 LSB" in done.stdout


def test_deck_line_voltages_are_the_sizing_values():
    """The deck's three line voltages, to the digits of the sizes file, and the supplies that pick them."""
    written = dict(re.findall(r"^(\w+_switch_line_v) = (\S+)$", (ROOT / "kavit" / "sizes.toml").read_text(), re.M))
    found = re.search(r"^\.param vline=\{vdd < (\S+) \? (\S+) : vdd > (\S+) \? (\S+) : (\S+)\}$",
                      DECK.read_text(), re.M)
    assert found, "no .param vline of the form {vdd < LOW ? SS : vdd > HIGH ? FF : TT} in the deck"
    low, ss, high, ff, tt = found.groups()
    assert (ss, tt, ff) == (written["ss_switch_line_v"], written["tt_switch_line_v"], written["ff_switch_line_v"])
    supplies = {name: spice.corner(name)[1] for name in ("tt", "ss", "ff")}
    assert supplies["ss"] < float(low) < supplies["tt"] < float(high) < supplies["ff"]
