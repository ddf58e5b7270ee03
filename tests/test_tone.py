import math
import re
import subprocess
import sys
from pathlib import Path

import pytest
from scipy.optimize import brentq

from kavit import spice, tone

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "tone_timing.sp"
TS = 4e-9
EDGE = 50e-12
VDD = 1.8


# CODE PATTERN
def test_pattern_is_five_codes_near_full_scale_away_from_ties():
    assert tone.codes() == [51, 30, 14, 61, 1]
    assert tone.tie_margin() > 0.35
    assert len(set(tone.codes())) == tone.PERIOD


def phase_with_margin(margin):
    """A phase just above 31 degrees, where sample 4 passes the 2.5 tie and no other sample is near one."""
    return brentq(lambda phase: tone.tie_margin(phase=phase) - margin, 31.05, 31.4)


def test_a_code_just_inside_the_tie_limit_fails():
    with pytest.raises(tone.PatternError, match="tie"):
        tone.codes(phase=phase_with_margin(0.049))


def test_a_code_just_outside_the_tie_limit_passes():
    assert len(tone.codes(phase=phase_with_margin(0.051))) == tone.PERIOD


def test_a_code_on_a_tie_fails():
    with pytest.raises(tone.PatternError, match="tie"):
        tone.codes(phase=36.0)


def amplitude_at_the_edge(side, phase):
    """The amplitude at which the pattern's highest value reaches 63.5 (side 1) or its lowest -0.5 (side -1)."""
    peak = max(side * math.sin(2 * math.pi * 2 * n / 5 + math.radians(phase)) for n in range(5))
    return 32.0 / peak


# The pattern at PHASE reaches further below mid-scale than above it, and the one turned by
# 180 degrees the other way, so each edge of the range is met first at one of them
EDGES = [(-1, tone.PHASE), (1, tone.PHASE + 180)]


@pytest.mark.parametrize("side, phase", EDGES)
def test_a_pattern_just_past_the_code_range_fails(side, phase):
    with pytest.raises(tone.PatternError, match="leaves"):
        tone.codes(amplitude=amplitude_at_the_edge(side, phase) + 1e-6, phase=phase)


@pytest.mark.parametrize("side, phase", EDGES)
def test_a_pattern_just_inside_the_code_range_stops_only_at_the_tie(side, phase):
    with pytest.raises(tone.PatternError, match="tie"):
        tone.codes(amplitude=amplitude_at_the_edge(side, phase) - 1e-6, phase=phase)


# DATA LINES
@pytest.mark.parametrize("code", range(64))
def test_lines_carry_the_code(code):
    lines = tone.bits(code)
    assert tone.code_of(lines) == code
    assert sum(lines[:7]) == code >> 3


@pytest.mark.parametrize("code", [-1, 64, 3.0, "7"])
def test_no_lines_for_a_code_out_of_range(code):
    with pytest.raises(tone.PatternError):
        tone.bits(code)


@pytest.mark.parametrize("lines", [[1, 0, 0, 0, 0, 0, 0, 0, 0, 0], [1] * 9, [0] * 9 + [2]])
def test_garbled_lines_fail(lines):
    with pytest.raises(tone.PatternError):
        tone.code_of(lines)


def test_a_pattern_of_four_codes_fails():
    with pytest.raises(tone.PatternError):
        tone.sources([1, 2, 3, 4])


def test_deck_holds_the_generated_sources():
    text = DECK.read_text()
    for line in tone.sources(tone.codes()):
        assert text.count(line + "\n") == 1, line
    assert len(re.findall(r"(?m)^Vd[ab]_", text)) == 20


def pwl_points(line, warm):
    scope = {"ts": TS, "edge": EDGE, "vdd": VDD, "t0": warm * TS + EDGE / 2}
    words = re.search(r"pwl\((.*)\)", line)[1].split()
    numbers = [eval(word.strip("{}"), {}, scope) if word.startswith("{") else float(word) for word in words]
    return list(zip(numbers[0::2], numbers[1::2]))


def level(points, at):
    if at <= points[0][0]:
        return points[0][1]
    for (left, low), (right, high) in zip(points, points[1:]):
        if left <= at <= right:
            return low + (high - low) * (at - left) / (right - left)
    return points[-1][1]


def deck_sources(warm):
    lines = re.findall(r"(?m)^(Vd([ab])_\S+ .*)$", DECK.read_text())
    return {side: [pwl_points(line, warm) for line, one in lines if one == side] for side in "ab"}


@pytest.mark.parametrize("warm", [1, 2])
def test_each_sub_dac_holds_its_code_through_its_sample(warm):
    """A plays the even samples and B the odd ones; each holds from half a sample before to half after."""
    pattern, t0, sides = tone.codes(), warm * TS + EDGE / 2, deck_sources(warm)
    for n in range(tone.RECORD):
        points = sides["a" if n % 2 == 0 else "b"]
        for share in (-0.49, 0.0, 0.5, 1.0, 1.49):
            at = t0 + (n + share) * TS
            lines = [round(level(one, at) / VDD) for one in points]
            assert tone.code_of(lines) == pattern[n % 5], (n, share)


@pytest.mark.parametrize("warm", [1, 2])
def test_data_start_from_the_warm_up_codes(warm):
    pattern, sides = tone.codes(), deck_sources(warm)
    assert tone.code_of(round(one[0][1] / VDD) for one in sides["a"]) == pattern[-2 % 5]
    assert tone.code_of(round(one[0][1] / VDD) for one in sides["b"]) == pattern[-1 % 5]


@pytest.mark.parametrize("warm", [1, 2])
def test_data_change_only_in_the_middle_of_the_other_sub_dacs_sample(warm):
    t0 = warm * TS + EDGE / 2
    for parity, side in enumerate("ab"):
        for one in deck_sources(warm)[side]:
            for (left, low), (right, high) in zip(one, one[1:]):
                if low != high:
                    assert right - left == pytest.approx(EDGE)
                    sample = (left + right) / 2 - t0 + TS / 2
                    assert sample / TS == pytest.approx(round(sample / TS), abs=1e-6)
                    assert round(sample / TS) % 2 == parity


# RUN ON A BEHAVIOURAL STAND-IN
def stand_in_run(tmp_path, warm):
    text, count = re.subn(r"(?m)^\.param warm=\d+$", f".param warm={warm}", DECK.read_text())
    assert count == 1
    title, body = text.split("\n", 1)
    deck = "\n".join([title, ".param vdd=1.8", (CASES / "tone_stand_in.spice").read_text(), body])
    return spice.run(deck, tmp_path / f"warm{warm}", expect=tone.FIGURES)


@pytest.mark.parametrize("warm", [1, 2])
def test_deck_plays_the_pattern_on_a_stand_in(tmp_path, warm):
    found = stand_in_run(tmp_path, warm)
    for n in range(tone.RECORD):
        code = tone.codes()[n % 5]
        assert found[f"out{n}_mv"] == pytest.approx(200 * (code - 31.5) / 31.5, abs=0.01)
    assert found["avdd_ma"] == pytest.approx(2 + 2 / 63, abs=1e-3)
    assert found["dvdd_ma"] == pytest.approx(0.2, abs=1e-3)
    assert tone.full_scale_mv(found, tone.codes()) == pytest.approx(400, abs=0.01)


# RUN FIGURES
def log_text(values, skip=(), garble=()):
    lines = []
    for name in tone.FIGURES:
        if name in skip:
            continue
        lines.append(f"{name:<20}=  failed" if name in garble else f"{name:<20}=  {values.get(name, 1.0):.9e}")
    return "\n".join(lines) + "\n"


def base_values():
    values = {f"out{n}_mv": 200 * (tone.codes()[n % 5] - 31.5) / 31.5 for n in range(tone.RECORD)}
    return values | {"avdd_ma": 2.0631, "dvdd_ma": 0.2314}


def test_figures_read_back():
    assert tone.figures(log_text(base_values())) == pytest.approx(base_values())


@pytest.mark.parametrize("name", ["avdd_ma", "out9_mv"])
def test_a_missing_figure_fails(name):
    with pytest.raises(tone.PatternError, match=name):
        tone.figures(log_text(base_values(), skip=[name]))


def test_a_failed_measure_fails():
    with pytest.raises(tone.PatternError, match="out3_mv"):
        tone.figures(log_text(base_values(), garble=["out3_mv"]))


def test_a_figure_printed_twice_fails():
    text = log_text(base_values())
    with pytest.raises(tone.PatternError, match="twice"):
        tone.figures(text + "out4_mv = 1.0\n")


@pytest.mark.parametrize("first, second", [(2, 7), (7, 2)])
@pytest.mark.parametrize("sign", [1, -1])
def test_changes_pick_the_largest_move_in_either_order(first, second, sign):
    base = base_values()
    other = dict(base)
    other[f"out{first}_mv"] += sign * 0.003
    other[f"out{second}_mv"] -= sign * 0.005
    moved = tone.changes(base, other)
    assert moved["sample"] == second
    assert moved["out_uv"] == pytest.approx(-sign * 5.0)
    assert moved["out_lsb"] == pytest.approx(-sign * 5e-3 / tone.LSB_MV)


def test_changes_of_the_supplies():
    base = base_values()
    other = base | {"avdd_ma": base["avdd_ma"] + 0.0012, "dvdd_ma": base["dvdd_ma"] - 0.0004}
    moved = tone.changes(base, other)
    assert moved["avdd_ua"] == pytest.approx(1.2)
    assert moved["dvdd_ua"] == pytest.approx(-0.4)
    assert moved["out_uv"] == 0


def compare(*arguments):
    return subprocess.run([sys.executable, "-m", "kavit.tone", "compare", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_compare_of_two_logs(tmp_path):
    values = base_values()
    (tmp_path / "base.log").write_text(log_text(values))
    (tmp_path / "other.log").write_text(log_text(values | {"out5_mv": values["out5_mv"] + 0.0063492}))
    done = compare(tmp_path / "base.log", tmp_path / "other.log")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "out_uv = 6.3492" in done.stdout
    assert "out_lsb = 0.0010" in done.stdout
    assert "worst_sample = 5" in done.stdout


def test_compare_with_a_missing_log_fails(tmp_path):
    (tmp_path / "base.log").write_text(log_text(base_values()))
    done = compare(tmp_path / "base.log", tmp_path / "absent.log")
    assert done.returncode == 1
    assert "FAIL" in done.stdout


def test_compare_with_a_garbled_log_fails(tmp_path):
    (tmp_path / "base.log").write_text(log_text(base_values()))
    (tmp_path / "other.log").write_text("ngspice stopped\n")
    assert compare(tmp_path / "base.log", tmp_path / "other.log").returncode == 1
