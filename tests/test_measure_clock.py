import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kavit import spice
from kavit.measure import clock
from kavit.netlist import netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PERIOD = clock.PERIOD
VDD = 1.8
RAMP = 100e-12


def ramp_wave(edges, start_high, stop):
    """Breakpoints of a full-swing wave with 100 ps ramps starting at each edge time."""
    points, level = [(0.0, VDD if start_high else 0.0)], start_high
    for at in edges:
        points += [(at, VDD if level else 0.0), (at + RAMP, 0.0 if level else VDD)]
        level = not level
    points.append((stop, VDD if level else 0.0))
    return points


def phases(periods=4, lead=20e-12, stretch=0.0, late=0.0, lag=0.0):
    """CK, PHA and PHB over whole periods.

    PHA rises `lag` after CK rises and PHB falls `lead` later, so they cross high. Where `late`
    names a period (1-based after the first), A's falling edge and B's rising edge in it come
    `stretch` later, which lengthens A's window by `stretch` and shortens the next B window.
    """
    stop = periods * PERIOD
    ck_edges, a_edges, b_edges = [], [], []
    for index in range(periods):
        base = index * PERIOD
        extra = stretch if index == late else 0.0
        ck_edges += [base, base + PERIOD / 2]
        a_edges += [base + lag, base + PERIOD / 2 + lag + lead + extra]
        b_edges += [base + lag + lead, base + PERIOD / 2 + lag + extra]
    waves = [ramp_wave(ck_edges, False, stop), ramp_wave(a_edges, False, stop), ramp_wave(b_edges, True, stop)]
    time = np.unique(np.concatenate([[at for at, _ in wave] for wave in waves]))
    return [time] + [np.interp(time, *zip(*wave)) for wave in waves]


def write(path, columns, header="time v(ck) v(pha) v(phb)"):
    lines = [header] + [" ".join(f"{value:.15e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


# HAND CALCULATION
def test_figures_of_a_planted_record_by_hand(tmp_path):
    """lead 20 ps: each crossing sits 60 ps into PHA's ramp, at 1.8 x 60 / 100 = 1.08 V.

    A's window in period 2 is 8 ps longer: (4.008 - 3.992) ns / 16 ns = +0.1 %. The delay from CK at
    0.9 V (50 ps into its ramp) to the rising crossing (lag 30 ps + 60 ps) is 40 ps, and so is the falling one.
    """
    time, ck, pha, phb = phases(lag=30e-12, stretch=8e-12, late=2)
    figures, worst = clock.measure(*clock.read_record(write(tmp_path / "r.txt", [time, ck, pha, phb])))
    assert figures["duty_error_pct"] == pytest.approx(0.1, abs=1e-6)
    assert figures["window_a_ns"] == pytest.approx(4.008, abs=1e-9)
    assert figures["window_b_ns"] == pytest.approx(3.992, abs=1e-9)
    assert figures["phase_cross_v"] == pytest.approx(1.08, abs=1e-9)
    assert figures["delay_rise_ns"] == pytest.approx(0.040, abs=1e-9)
    assert worst == 1


def test_longer_b_window_reads_negative(tmp_path):
    time, ck, pha, phb = phases(stretch=-8e-12, late=2)
    figures, _ = clock.measure(time, ck, pha, phb)
    assert figures["duty_error_pct"] == pytest.approx(-0.1, abs=1e-6)


def test_phases_swapped_read_the_other_sign(tmp_path):
    """Taking the windows from the wrong pair of crossings reads A's window as B's."""
    time, ck, pha, phb = phases(stretch=6e-12, late=2)
    right, _ = clock.measure(time, ck, pha, phb)
    swapped, _ = clock.measure(time, ck, phb, pha)
    assert right["duty_error_pct"] > 0 and swapped["duty_error_pct"] < 0


# LIMITS
@pytest.mark.parametrize("stretch", [7.9e-12, 8.1e-12])
def test_duty_error_just_inside_and_just_past(stretch):
    figures, _ = clock.measure(*phases(stretch=stretch, late=2))
    assert (abs(figures["duty_error_pct"]) <= 0.1) == (stretch < 8e-12)


@pytest.mark.parametrize("lead, high", [(0.0, False), (20e-12, True)])
def test_crossing_sits_at_half_swing_without_lead(lead, high):
    figures, _ = clock.measure(*phases(lead=lead))
    assert (figures["phase_cross_v"] > VDD / 2 + 1e-9) == high


# WORST PICK
@pytest.mark.parametrize("late", [1, 3])
def test_worst_period_early_or_late(late):
    time, ck, pha, phb = phases(periods=5, stretch=5e-12, late=late)
    figures, worst = clock.measure(time, ck, pha, phb)
    assert figures["duty_error_pct"] == pytest.approx(5e-12 / PERIOD * 100, abs=1e-6)
    assert worst == late - 1


def test_lowest_crossing_is_taken():
    time, ck, pha, phb = phases()
    low = phases(lead=0.0)
    figures, _ = clock.measure(time, ck, pha, phb)
    assert figures["phase_cross_v"] == pytest.approx(1.08, abs=1e-9)
    figures, _ = clock.measure(*low)
    assert figures["phase_cross_v"] == pytest.approx(0.9, abs=1e-9)


# RECORDS THAT CANNOT BE MEASURED
def test_too_short_a_record_fails():
    with pytest.raises(clock.RecordError, match="whole periods"):
        clock.measure(*phases(periods=2))


def test_phases_that_never_cross_fail():
    time, ck, pha, phb = phases()
    with pytest.raises(clock.RecordError, match="whole periods"):
        clock.measure(time, ck, pha, phb + 2 * VDD)


@pytest.mark.parametrize("text, message", [
    ("", "empty record"),
    ("time v(ck) v(pha)\n0 0 0\n1e-9 0 0\n", "columns"),
    ("time v(ck) v(pha) v(phb)\n0 0 0 x\n1e-9 0 0 0\n", "not a number"),
    ("time v(ck) v(pha) v(phb)\n0 0 0 nan\n1e-9 0 0 0\n", "not finite"),
    ("time v(ck) v(pha) v(phb)\n1e-9 0 0 0\n0 0 0 0\n", "do not rise"),
    ("time v(ck) v(pha) v(phb)\n0 0 0 0 0\n1e-9 0 0 0\n", "not a table"),
])
def test_garbled_records_fail(text, message, tmp_path):
    path = tmp_path / "r.txt"
    path.write_text(text)
    with pytest.raises(clock.RecordError, match=message):
        clock.read_record(path)


def test_command_line_fails_on_a_missing_record_and_passes_on_a_good_one(tmp_path):
    command = [sys.executable, "-m", "kavit.measure.clock"]
    done = subprocess.run(command + [str(tmp_path / "absent.txt")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "clock: FAIL, no record" in done.stdout
    write(tmp_path / "good.txt", phases(stretch=4e-12, late=2))
    done = subprocess.run(command + [str(tmp_path / "good.txt")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
    assert "duty_error_pct = 0.050000" in done.stdout


# THE DECK, ON STAND-IN CELLS
STAND_INS = """
.subckt kavit_clock_buffer CK PHA PHB DVDD VSS
Bpha PHA VSS V = v(CK, VSS)
Bphb PHB VSS V = v(DVDD, VSS) - v(CK, VSS) + {offset}
.ends kavit_clock_buffer
.subckt kavit_amux A_P A_N B_P B_N OUTP OUTN DUMPP DUMPN PHA PHB VSS
Ra_p A_P OUTP 100
Ra_n A_N OUTN 100
Rb_p B_P DUMPP 100
Rb_n B_N DUMPN 100
Cpha PHA VSS 200f
Cphb PHB VSS 200f
.ends kavit_amux
.subckt kavit_load OUTP OUTN DUMPP DUMPN AVDD VSS
Routp AVDD OUTP 200
Routn AVDD OUTN 200
Rdumpp AVDD DUMPP 200
Rdumpn AVDD DUMPN 200
.ends kavit_load
"""


@pytest.mark.parametrize("offset", [0.0, 0.36])
def test_the_bench_reads_a_planted_stand_in(offset, tmp_path):
    """PHB = DVDD - CK + offset puts both crossings at (DVDD + offset) / 2 on CK's 50 ps ramps, which
    shortens A's window by 2 x 50 ps x offset / 1.8 V / 2: -50 ps x offset / 1.8 V / 8 ns, or -0.125 %
    for 0.36 V. Without the offset the record reads CK's own duty cycle, exactly 50 %."""
    title, *body = (ROOT / "benches" / "clock.sp").read_text().splitlines()
    body = [line for line in body if line.strip().lower() != ".end"]
    deck = "\n".join([title, f".param vdd={VDD}", STAND_INS.replace("{offset}", str(offset)), *body, ".end"]) + "\n"
    spice.run(deck, tmp_path)
    figures, _ = clock.measure(*clock.read_record(tmp_path / clock.RECORD))
    assert figures["duty_error_pct"] == pytest.approx(-50e-12 * offset / VDD / PERIOD * 100, abs=2e-4)
    assert figures["phase_cross_v"] == pytest.approx((VDD + offset) / 2, abs=2e-3)


# BLOCK DECK
def test_block_deck_holds_a_at_code_63_and_b_at_code_0(tmp_path):
    """clock_block.sp ties the block's pins in the order of the schematic's subcircuit line."""
    deck = (ROOT / "benches" / "clock_block.sp").read_text()
    instance = re.search(r"^Xdac (.*?)\n(?!\+)", deck.replace("\n+ ", " "), re.M).group(1).split()
    text = netlist(ROOT / "xschem" / "kavit_dac.sch", tmp_path / "dac.spice").read_text().replace("\n+ ", " ")
    ports = re.search(r"^\.subckt kavit_dac (.*)$", text, re.M).group(1).split()
    nodes, cell = instance[:-1], instance[-1]
    assert cell == "kavit_dac" and len(nodes) == len(ports)
    pins = dict(zip(ports, nodes))
    assert [pins[name] for name in ("AVDD", "DVDD", "VSS", "IREF", "CK", "OUTP", "OUTN")] == \
        ["avdd", "dvdd", "0", "iref", "ck", "outp", "outn"]
    assert all(pins[name] == "high" for name in ports if name.startswith("DA_"))
    assert all(pins[name] == "0" for name in ports if name.startswith("DB_"))
    assert re.search(r"^Vhigh high 0 \{vdd\}$", deck, re.M)
    assert re.search(r"^wrdata clock_phases.txt v\(ck\) v\(pha\) v\(phb\)$", deck, re.M)
