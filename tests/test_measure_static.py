import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kavit import netlist, spice, static
from kavit.measure import static as measure
from kavit.tone import bits

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.8
STEP = 6.4e-3      # V a code in the planted records


# RECORDS
def ideal(step=STEP, offset=-0.2016):
    return [offset + step * code for code in range(measure.CODES)]


def sweep_rows(outputs, order=None):
    """Rows of a DC record: CK, both sub-DACs' lines and the output at every state, A's codes first."""
    rows = []
    for state, (high, code_a, code_b) in enumerate(static.states() if order is None else order):
        side = "A" if high else "B"
        code = code_a if high else code_b
        rows.append([float(state), VDD if high else 0.0, *(VDD * bit for bit in bits(code_a)),
                     *(VDD * bit for bit in bits(code_b)), outputs[side][code]])
    return rows


def write_dc(path, rows, header=None):
    header = header or " v-sweep " + " ".join(measure.COLUMNS)
    lines = [header] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_ac(path, amplitudes, frequency=1e7, supply=1.0):
    """amplitudes: {sweep state: differential output amplitude for an AVDD amplitude of `supply`}."""
    lines = []
    for state, out in amplitudes.items():
        lines.append(" frequency state v(avdd) v(avdd) out out")
        lines.append(" ".join(f"{value:.10e}" for value in
                              (frequency, state, supply, 0.0, out * 0.6, -out * 0.8)))
    path.write_text("\n".join(lines) + "\n")
    return path


def psrr_states():
    """{(side, code): sweep state} of the AC points."""
    every = static.states()
    return {("A" if every[state][0] else "B", every[state][1] if every[state][0] else every[state][2]): state
            for state in static.psrr_states()}


def planted(tmp_path, outputs_a=None, outputs_b=None, amplitudes=None):
    outputs = {"A": outputs_a or ideal(), "B": outputs_b or ideal()}
    amplitudes = amplitudes or {}
    write_dc(tmp_path / measure.RECORD, sweep_rows(outputs))
    write_ac(tmp_path / measure.AC_RECORD,
             {state: amplitudes.get(key, 0.005) for key, state in psrr_states().items()})
    return tmp_path / measure.RECORD


def figures(path):
    values, worst, _ = measure.measure(measure.read_record(path), measure.read_ac(path.with_name(measure.AC_RECORD)))
    return values, worst


def shifted(outputs, code, lsb):
    """outputs with one code moved by `lsb` steps of STEP."""
    outputs = list(outputs)
    outputs[code] += lsb * STEP
    return outputs


# HAND CALCULATION
def test_figures_of_a_planted_record_by_hand(tmp_path):
    """A reads 6.4 mV a code from 0 V, with code 63 raised by 0.63 mV to 403.83 mV and code 20
    raised by 1.282 mV to 129.282 mV. B is ideal.

    LSB of A = 403.83 / 63 = 6.41 mV.
    INL(20) = 129.282 / 6.41 - 20 = 20.168799 - 20 = +0.168799 LSB.
    INL(62) = 396.8 / 6.41 - 62 = -62 / 641 = -0.096724 LSB.
    DNL(20) = (129.282 - 121.6) / 6.41 - 1 = 7.682 / 6.41 - 1 = +0.198440 LSB.
    DNL(21) = (134.4 - 129.282) / 6.41 - 1 = 5.118 / 6.41 - 1 = -0.201560 LSB.
    DNL(63) = (403.83 - 396.8) / 6.41 - 1 = +62 / 641 = +0.096724 LSB.
    Any other step reads 6.4 / 6.41 - 1 = -0.001560 LSB.
    So dnl_lsb = 0.201560 (A21), inl_lsb = 0.168799 (A20), and A's full scale is 403.83 mV.
    Every PSRR point has |out| = 5 mV for 1 V on AVDD: 20 log10(1 / 0.005) = 46.0206 dB.
    """
    outputs = [STEP * code for code in range(measure.CODES)]
    outputs[63] += 0.63e-3
    outputs[20] += 1.282e-3
    values, worst = figures(planted(tmp_path, outputs_a=outputs))
    assert values["dnl_lsb"] == pytest.approx(0.201560, abs=2e-6)
    assert values["inl_lsb"] == pytest.approx(0.168799, abs=2e-6)
    assert values["fs_a_mv"] == pytest.approx(403.83, abs=1e-6)
    assert values["fs_b_mv"] == pytest.approx(403.2, abs=1e-6)
    assert values["psrr_db"] == pytest.approx(46.0206, abs=1e-4)
    assert worst["dnl"][:2] == ("A", 21) and worst["dnl"][2] == pytest.approx(-0.201560, abs=2e-6)
    assert worst["inl"][:2] == ("A", 20) and worst["inl"][2] == pytest.approx(0.168799, abs=2e-6)


def test_the_line_runs_through_code_63_and_not_62(tmp_path):
    """Code 63 alone raised by 0.63 mV: through codes 0 and 63 the LSB is 6.41 mV and every other code
    reads -c / 641 LSB, so INL is 62 / 641 = 0.096724 LSB at code 62. A line through code 62 would
    read no INL below code 63."""
    outputs = [STEP * code for code in range(measure.CODES)]
    outputs[63] += 0.63e-3
    values, worst = figures(planted(tmp_path, outputs_a=outputs))
    assert values["inl_lsb"] == pytest.approx(62 / 641, abs=2e-6)
    assert worst["inl"][:2] == ("A", 62)


def test_endpoint_fit_and_not_the_best_straight_line(tmp_path):
    """A bow of 0.4 c (63 - c) / 992 LSB leaves both end points in place, so INL peaks at
    0.4 x 31 x 32 / 992 = 0.4 LSB at codes 31 and 32. A least-squares line through the same codes
    splits the bow and reads 0.2625 LSB."""
    outputs = [STEP * (code + 0.4 * code * (63 - code) / 992) for code in range(measure.CODES)]
    values, _ = figures(planted(tmp_path, outputs_b=outputs))
    assert values["inl_lsb"] == pytest.approx(0.4, abs=1e-9)

    codes = np.arange(measure.CODES)
    slope, offset = np.polyfit(codes, outputs, 1)
    best = np.max(np.abs((np.array(outputs) - offset) / slope - codes))
    assert best == pytest.approx(0.2625, abs=1e-6)


def test_a_common_gain_or_offset_moves_no_figure(tmp_path):
    """Twice the step on both sub-DACs reads the same DNL and INL, and twice the full scale."""
    plain, _ = figures(planted(tmp_path, outputs_a=shifted(ideal(), 30, 0.2)))
    doubled, _ = figures(planted(tmp_path, outputs_a=[2 * value + 0.05 for value in shifted(ideal(), 30, 0.2)],
                                 outputs_b=[2 * value for value in ideal()]))
    assert doubled["dnl_lsb"] == pytest.approx(plain["dnl_lsb"], abs=1e-9)
    assert doubled["inl_lsb"] == pytest.approx(plain["inl_lsb"], abs=1e-9)
    assert doubled["fs_a_mv"] == pytest.approx(2 * plain["fs_a_mv"], abs=1e-6)


def test_psrr_is_twenty_log_of_the_amplitude_ratio(tmp_path):
    """|out| = 10 mV for 1 V on AVDD is 40 dB (a power ratio would read 20 dB), and for 0.5 V on
    AVDD it is 20 log10(50) = 33.979 dB, so the supply's own amplitude counts."""
    amplitudes = {key: 0.01 for key in psrr_states()}
    values, _ = figures(planted(tmp_path, amplitudes=amplitudes))
    assert values["psrr_db"] == pytest.approx(40.0, abs=1e-6)
    write_ac(tmp_path / measure.AC_RECORD, {state: 0.01 for state in psrr_states().values()}, supply=0.5)
    values, _ = figures(tmp_path / measure.RECORD)
    assert values["psrr_db"] == pytest.approx(20 * math.log10(50), abs=1e-6)


# LIMITS
@pytest.mark.parametrize("lsb, past", [(0.2501, True), (0.2499, False)])
def test_dnl_just_past_and_just_inside_its_limit(lsb, past, tmp_path):
    """Code 40 of B raised by `lsb`: the steps into and out of it read +lsb and -lsb."""
    values, _ = figures(planted(tmp_path, outputs_b=shifted(ideal(), 40, lsb)))
    assert values["dnl_lsb"] == pytest.approx(lsb, abs=1e-7)
    assert (values["dnl_lsb"] > 0.25) == past


@pytest.mark.parametrize("lsb, past", [(0.5001, True), (0.4999, False)])
def test_inl_just_past_and_just_inside_its_limit(lsb, past, tmp_path):
    """Codes 20 to 43 of A raised together by `lsb`: INL reads lsb there, DNL only at the two edges."""
    outputs = ideal()
    for code in range(20, 44):
        outputs = shifted(outputs, code, lsb)
    values, _ = figures(planted(tmp_path, outputs_a=outputs))
    assert values["inl_lsb"] == pytest.approx(lsb, abs=1e-7)
    assert (values["inl_lsb"] > 0.5) == past


@pytest.mark.parametrize("amplitude, past", [(0.010002, True), (0.009998, False)])
def test_psrr_just_past_and_just_inside_its_limit(amplitude, past, tmp_path):
    values, _ = figures(planted(tmp_path, amplitudes={("B", 32): amplitude}))
    assert (values["psrr_db"] < 40) == past
    assert values["psrr_db"] == pytest.approx(-20 * math.log10(amplitude), abs=1e-6)


# WORST OF SEVERAL
@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
@pytest.mark.parametrize("sign", [1, -1])
def test_largest_dnl_is_taken_from_either_sub_dac_and_sign(first, second, sign, tmp_path):
    """0.21 LSB at code 10 of one sub-DAC and -0.17 at code 50 of the other: the larger one is read, with its code."""
    outputs = {first: shifted(ideal(), 10, sign * 0.21), second: shifted(ideal(), 50, -sign * 0.17)}
    values, worst = figures(planted(tmp_path, outputs_a=outputs["A"], outputs_b=outputs["B"]))
    assert values["dnl_lsb"] == pytest.approx(0.21, abs=1e-7)
    assert worst["dnl"][0] == first and worst["dnl"][1] in (10, 11)
    assert math.copysign(1, worst["dnl"][2]) == (sign if worst["dnl"][1] == 10 else -sign)


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
@pytest.mark.parametrize("sign", [1, -1])
def test_largest_inl_is_taken_from_either_sub_dac_and_sign(first, second, sign, tmp_path):
    """A bow of 0.4 LSB at code 30 in one sub-DAC and of -0.3 LSB at code 33 in the other."""
    bow = {first: (30, sign * 0.4), second: (33, -sign * 0.3)}
    outputs = {}
    for side, (top, height) in bow.items():
        line = ideal()
        for code in range(1, 63):
            line = shifted(line, code, height * (1 - abs(code - top) / (top if code <= top else 63 - top)))
        outputs[side] = line
    values, worst = figures(planted(tmp_path, outputs_a=outputs["A"], outputs_b=outputs["B"]))
    assert values["inl_lsb"] == pytest.approx(0.4, abs=1e-7)
    assert worst["inl"][:2] == (first, 30) and worst["inl"][2] == pytest.approx(sign * 0.4, abs=1e-7)


@pytest.mark.parametrize("low", [("A", 0), ("A", 32), ("A", 63), ("B", 0), ("B", 32), ("B", 63)])
def test_least_psrr_of_the_six_points(low, tmp_path):
    """One point at 9 mV (40.915 dB) among the others at 8 mV (41.938 dB), whichever it is."""
    values, worst = figures(planted(tmp_path, amplitudes={**{key: 0.008 for key in psrr_states()}, low: 0.009}))
    assert values["psrr_db"] == pytest.approx(-20 * math.log10(0.009), abs=1e-6)
    assert worst["psrr"][:2] == low


def test_least_psrr_in_either_order(tmp_path):
    for first, second in ((("A", 0), ("B", 63)), (("B", 63), ("A", 0))):
        values, worst = figures(planted(tmp_path, amplitudes={first: 0.009, second: 0.0085}))
        assert worst["psrr"][:2] == first


# BAD RECORDS
def test_a_swapped_output_sign_fails(tmp_path):
    """Code 63 must read above code 0: OUTN - OUTP in place of OUTP - OUTN is refused."""
    path = planted(tmp_path, outputs_a=[-value for value in ideal()])
    with pytest.raises(measure.RecordError, match="must be positive"):
        figures(path)


def test_a_flat_sweep_fails(tmp_path):
    """An AMUX stuck on A shows A's held code 56 through B's whole sweep: B has no full scale."""
    path = planted(tmp_path, outputs_b=[ideal()[56]] * measure.CODES)
    with pytest.raises(measure.RecordError, match="must be positive"):
        figures(path)


@pytest.mark.xfail(strict=True, reason="kavit:miss:static_offset an AMUX that puts both sub-DACs on the output "
                   "adds the idle one's fixed current as an offset, which leaves DNL, INL and the full scale alone")
def test_the_idle_sub_dacs_current_on_the_output_is_refused(tmp_path):
    """B held at code 0 on the output beside A adds -200 mV to every code of A, so code 0 reads -400 mV
    and code 63 reads 0 V, where a sound block reads about -200 and +200 mV."""
    path = planted(tmp_path, outputs_a=[value - 0.2016 for value in ideal()])
    with pytest.raises(measure.RecordError):
        figures(path)


def test_sides_told_apart_by_ck(tmp_path):
    """B plays with CK low: a record with CK held high throughout plays A's codes twice."""
    path = planted(tmp_path)
    rows = sweep_rows({"A": ideal(), "B": ideal()})
    for row in rows:
        row[1] = VDD
    write_dc(path, rows)
    with pytest.raises(measure.RecordError, match="twice"):
        figures(path)


def test_a_code_missing_from_the_sweep_fails(tmp_path):
    path = planted(tmp_path)
    write_dc(path, sweep_rows({"A": ideal(), "B": ideal()})[:-1])
    with pytest.raises(measure.RecordError, match="never plays the codes"):
        figures(path)


def test_a_line_between_the_logic_levels_fails(tmp_path):
    path = planted(tmp_path)
    rows = sweep_rows({"A": ideal(), "B": ideal()})
    rows[5][3] = VDD / 2
    write_dc(path, rows)
    with pytest.raises(measure.RecordError, match="between the logic levels"):
        figures(path)


def test_thermometer_lines_out_of_order_fail(tmp_path):
    """T[6] high with T[0] low is no thermometer code."""
    path = planted(tmp_path)
    rows = sweep_rows({"A": ideal(), "B": ideal()})
    state = static.order().index(8)
    rows[state][2], rows[state][8] = VDD, 0.0
    write_dc(path, rows)
    with pytest.raises(measure.RecordError, match="no thermometer"):
        figures(path)


@pytest.mark.parametrize("name, message", [
    ("static_empty.txt", "empty record"),
    ("static_garbled.txt", "garbled"),
    ("static_columns.txt", "has the columns"),
    ("static_ragged.txt", "holds 22 values"),
])
def test_bad_dc_records_fail(name, message, tmp_path):
    path = planted(tmp_path)
    path.write_text((CASES / name).read_text())
    with pytest.raises(measure.RecordError, match=message):
        figures(path)


def test_missing_records_fail(tmp_path):
    with pytest.raises(measure.RecordError, match="no record"):
        measure.read_record(tmp_path / "absent.txt")
    path = planted(tmp_path)
    (tmp_path / measure.AC_RECORD).unlink()
    with pytest.raises(measure.RecordError, match="no record"):
        measure.compute(path)


@pytest.mark.parametrize("change, message", [
    ("drop", "expected codes 0, 32, 63"),
    ("twice", "two AC points"),
    ("frequency", "expected 1e\\+07 Hz"),
    ("silent", "no AC at the output"),
    ("unknown", "does not hold"),
])
def test_bad_ac_records_fail(change, message, tmp_path):
    path = planted(tmp_path)
    points = {state: 0.005 for state in static.psrr_states()}
    frequency = 1e7
    if change == "drop":
        points.pop(static.psrr_states()[-1])
    elif change == "frequency":
        frequency = 1e6
    elif change == "silent":
        points[static.psrr_states()[2]] = 0.0
    elif change == "unknown":
        points[200] = 0.005
    record = write_ac(path.with_name(measure.AC_RECORD), points, frequency=frequency)
    if change == "twice":
        header, first = record.read_text().splitlines()[:2]
        record.write_text(record.read_text() + header + "\n" + first + "\n")
    with pytest.raises(measure.RecordError, match=message):
        measure.compute(path)


def test_garbled_ac_record_fails(tmp_path):
    path = planted(tmp_path)
    path.with_name(measure.AC_RECORD).write_text(" frequency state v(avdd) v(avdd) out out\n1e7 0 1 0 nan 0\n")
    with pytest.raises(measure.RecordError):
        measure.compute(path)
    path.with_name(measure.AC_RECORD).write_text(" frequency state v(avdd) v(avdd) out out\n1e7 0 1 0 x 0\n")
    with pytest.raises(measure.RecordError, match="garbled"):
        measure.compute(path)


# COMMAND LINE
def run_cli(*arguments, folder=None):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "kavit.measure.static", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def test_command_line_fails_on_a_missing_record_and_prints_every_figure_on_a_good_one(tmp_path):
    done = run_cli(tmp_path / "absent.txt")
    assert done.returncode == 1 and "static: FAIL, no record" in done.stdout
    done = run_cli(folder=tmp_path)
    assert done.returncode == 1 and "static: FAIL" in done.stdout
    planted(tmp_path, outputs_b=shifted(ideal(), 40, 0.1))
    done = run_cli(folder=tmp_path)
    assert done.returncode == 0, done.stdout
    found = {match[1]: float(match[2]) for match in map(spice.FIGURE.match, done.stdout.splitlines()) if match}
    assert set(found) == {"dnl_lsb", "inl_lsb", "psrr_db", "fs_a_mv", "fs_b_mv"}
    assert found["dnl_lsb"] == pytest.approx(0.1, abs=1e-6)
    assert "worst INL at code 40 of sub-DAC B, +0.100000 LSB" in done.stdout


# SWEEP ORDER AND DECK
def test_every_code_once_a_side_and_one_line_a_step():
    codes = static.order()
    assert sorted(codes) == list(range(64))
    every = static.states()
    assert len(every) == 128
    for (ck, a, b), (next_ck, next_a, next_b) in zip(every, every[1:]):
        changed = sum(x != y for x, y in zip(bits(a) + bits(b), bits(next_a) + bits(next_b))) + (ck != next_ck)
        assert changed == 1


def test_psrr_states_hold_codes_0_32_and_63_of_each_side():
    assert sorted(psrr_states()) == sorted((side, code) for side in "AB" for code in (0, 32, 63))


def pwl_level(expression, state):
    numbers = [float(word) for word in re.search(r"pwl\(v\(state\),(.*)\)", expression)[1].split(",")]
    return float(np.interp(state, numbers[0::2], numbers[1::2]))


def test_deck_sources_carry_the_states():
    """Every B source of the deck gives, at each whole state, the level that the states ask for."""
    text = static.DECK.read_text().replace("\n+ ", " ")
    values = static.line_values()
    for node, levels in values.items():
        line = re.search(rf"^B{node} {node} 0 V = (\S+)", text, re.M)
        assert line, node
        assert [pwl_level(line[1], state) for state in range(len(levels))] == levels


def test_schematic_and_deck_are_generated():
    """xschem/tb_static.sch is what the generator writes, and benches/static.sp is xschem's netlist of it."""
    assert static.SCHEMATIC.read_text() == static.schematic()
    assert static.DECK.read_text() == static.deck(netlist.testbench(static.SCHEMATIC))
    assert static.DECK.read_text().splitlines()[1].startswith("* Generated by python -m kavit.static")


def test_deck_ties_the_block_in_its_port_order(tmp_path):
    text = static.DECK.read_text().replace("\n+ ", " ")
    instance = re.search(r"^xdac (.*)$", text, re.M)[1].split()
    block = netlist.netlist(ROOT / "xschem" / "kavit_dac.sch", tmp_path / "dac.spice").read_text().replace("\n+ ", " ")
    ports = re.search(r"^\.subckt kavit_dac (.*)$", block, re.M)[1].split()
    pins = dict(zip(ports, instance[:-1]))
    assert instance[-1] == "kavit_dac" and len(ports) == len(instance) - 1
    assert [pins[name] for name in ("AVDD", "DVDD", "VSS", "IREF", "CK", "OUTP", "OUTN")] == \
        ["avdd", "dvdd", "0", "iref", "ck", "outp", "outn"]
    for side in "AB":
        for line in measure.LINES:
            assert pins[f"D{side}_{line[0].upper()}[{line[1]}]"] == f"d{side.lower()}_{line}"
    assert re.search(r"^Vavdd avdd 0 dc \{vdd\} ac 1$", text, re.M)
    assert re.search(r"^Iref avdd iref \{2\*iunit\}$", text, re.M)


# THE DECK ON A STAND-IN
STAND_IN = """
.subckt kavit_dac AVDD DVDD VSS IREF CK at6 at5 at4 at3 at2 at1 at0 ab2 ab1 ab0
+ bt6 bt5 bt4 bt3 bt2 bt1 bt0 bb2 bb1 bb0 OUTP OUTN
Riref IREF VSS 28350
Rp AVDD OUTP 200
Rn AVDD OUTN 200
Bn OUTN VSS I = {iunit}*(v(CK)/v(DVDD)*{code_a}*(1 + 0.03*v(AVDD)) + (1 - v(CK)/v(DVDD))*{code_b}*(1 + 0.05*v(AVDD)))
Bp OUTP VSS I = {iunit}*(v(CK)/v(DVDD)*(63.4 - {code_a})*(1 + 0.03*v(AVDD)) + (1 - v(CK)/v(DVDD))*(63 - {code_b})*(1 + 0.04*v(AVDD)))
.ends kavit_dac
"""


def stand_in():
    weights = {"t6": 8, "t5": 8, "t4": 8, "t3": 8.4, "t2": 8, "t1": 8, "t0": 8, "b2": 4, "b1": 2, "b0": 1}
    code = {side: "(" + " + ".join(f"{weight}*v({side}{line})/v(DVDD)" for line, weight in weights.items()) + ")"
            for side in "ab"}
    text = STAND_IN.replace("{code_a}", code["a"]).replace("{code_b}", code["b"].replace("8.4", "8"))
    return text.replace("{iunit}", "(1e-3/63)")


def test_the_bench_reads_a_planted_stand_in(tmp_path):
    """The deck runs on a stand-in whose lines steer ideal currents into 200 ohm loads: A's cell
    T[3] weighs 8.4 units (63.4 in all) and B is exact, and each side's currents grow with AVDD by
    its own factor a, 0.03 a volt on both of A's lines, 0.05 on B's N line and 0.04 on its P line.

    OUTP - OUTN = 200 (i_N - i_P), so A reads 200 (1/63 mA)(1 + 0.03 x 1.8)(2 w(c) - 63.4), with w(c)
    = c, plus 0.4 from code 32 on. Through A's end points its LSB is 2 x 63.4 / 63 units: DNL(32) =
    1.4 x 63 / 63.4 - 1 = 0.391167 LSB, INL(31) = 31 x 63 / 63.4 - 31 = -0.195584 and INL(32) =
    +0.195584 LSB. B is straight. Full scale: A 0.2 x 2 x 63.4 / 63 x 1.054 = 424.277 mV, B
    0.2 x (2 + 0.09 x 1.8) = 432.4 mV.

    The AC output for 1 V on AVDD is 200 (1/63 mA)(aN c - aP (63 - c)) on B: 0.008 at code 0
    (41.938 dB), 0.01 at code 63 (40.000 dB), and 200 (1/63 mA)(0.05 x 32 - 0.04 x 31) = 0.001143 at
    code 32. A's points read 0.03 x 200 (1/63 mA) x 63.4 = 0.006038 (44.382 dB) at codes 0 and 63.
    So psrr_db = 40.000 dB at code 63 of B.
    """
    text = static.DECK.read_text()
    title, *body = re.split(r"(?m)^\.subckt ", text)[0].splitlines()
    deck = "\n".join([title, f".param vdd={VDD}", stand_in(), *body, ".end"]) + "\n"
    spice.run(deck, tmp_path)

    values, worst = figures(tmp_path / measure.RECORD)
    assert values["dnl_lsb"] == pytest.approx(0.391167, abs=2e-5)
    assert values["inl_lsb"] == pytest.approx(0.195584, abs=2e-5)
    assert worst["dnl"][:2] == ("A", 32)
    assert values["fs_a_mv"] == pytest.approx(424.277, abs=0.01)
    assert values["fs_b_mv"] == pytest.approx(432.4, abs=0.01)
    assert values["psrr_db"] == pytest.approx(40.0, abs=0.01)
    assert worst["psrr"][:2] == ("B", 63)
    _, _, every = measure.measure(measure.read_record(tmp_path / measure.RECORD),
                                  measure.read_ac(tmp_path / measure.AC_RECORD))
    assert every["psrr"]["B", 0] == pytest.approx(-20 * math.log10(0.008), abs=0.01)
    assert every["psrr"]["A", 0] == pytest.approx(-20 * math.log10(0.2 * 0.03 * 63.4 / 63), abs=0.01)
