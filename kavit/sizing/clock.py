"""AMUX clock buffer: the two phases PHA and PHB from CK, sized on their crossing and window difference."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kavit import spice
from kavit.sizing import devices, unit
from kavit.sizing.unit import SizingError

CELL = "kavit_clock_buffer"
PORTS = ("CK", "PHA", "PHB", "DVDD", "VSS")
PFET = "sky130_fd_pr__pfet_01v8"
CORNERS = tuple(spice.CORNERS)

# Every device is drawn as fingers of one width a row: nfets of clk_n_w, pfets of clk_p_w.
# The keys ending in _m count the fingers of each device of that stage.
LENGTH = 0.15
NFET_FINGER = 1.0
PFET_FINGER = 2.0
FIXED = {"clk_l": LENGTH, "clk_n_w": NFET_FINGER, "clk_p_w": PFET_FINGER, "clk_pre_n_m": 1, "clk_pre_p_m": 1}
KEYS = ("clk_l", "clk_n_w", "clk_p_w", "clk_split_n_m", "clk_split_p_m", "clk_pass_n_m", "clk_pass_p_m",
        "clk_pre_n_m", "clk_pre_p_m", "clk_drv_n_m", "clk_drv_p_m", "clk_nand_n_m", "clk_nand_p_m")

# AMUX LOAD, each phase
AMUX_SWITCHES = 4
AMUX_FINGER = 4.0           # um, the 40 um switch as its ten fingers in kavit_amux
WIRE_CAP = 30e-15           # F, phase wiring to the AMUX

# BENCH
PERIOD = 8e-9               # s, CK at 125 MHz
EDGE = 50e-12               # s, CK rise and fall
FIRST_EDGE = 1e-9           # s
CYCLES = 3                  # the first is dropped
MAX_STEP = 1e-12            # s

# LIMITS
WINDOW_LIMIT = 0.1          # %, A's window less B's over 2 T
WINDOW_TARGET = 0.05        # %, what the choice aims at
CROSSING_MARGIN = 0.05      # V above the gate bound at ss

# CANDIDATES, (nfet, pfet) fingers
# The crossing is set by the NAND latch and its drivers, the window difference by the split inverter
# against the pass gate, so each is searched with the other at its start value.
LATCH = (((2, 2), (8, 12)), ((2, 2), (6, 16)), ((3, 3), (4, 16)), ((3, 3), (6, 20)), ((3, 4), (6, 24)))
SPLIT = ((1, 1), (2, 1), (2, 2), (3, 2), (3, 3))
PASS = ((1, 1), (2, 1), (1, 2))
START_SPLIT = (2, 2)
START_PASS = (1, 1)


class ClockError(RuntimeError):
    pass


# SIZES
def check_sizes(sizes):
    missing = [key for key in KEYS if key not in sizes]
    if missing:
        raise ValueError(f"clock buffer sizes have no {', '.join(missing)}")
    for key in KEYS:
        value = sizes[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ValueError(f"{key} must be a positive number, got {value!r}")
        if key.endswith("_m") and value != int(value):
            raise ValueError(f"{key} must be a whole number of fingers, got {value!r}")
    return {key: (int(sizes[key]) if key.endswith("_m") else float(sizes[key])) for key in KEYS}


def candidate(split, passes, driver, nand):
    return {**FIXED, "clk_split_n_m": split[0], "clk_split_p_m": split[1], "clk_pass_n_m": passes[0],
            "clk_pass_p_m": passes[1], "clk_drv_n_m": driver[0], "clk_drv_p_m": driver[1],
            "clk_nand_n_m": nand[0], "clk_nand_p_m": nand[1]}


# NETLIST
def devices_of(sizes):
    """(name, drain, gate, source, body, type, fingers) of every device of the cell, A's path before B's."""
    s = check_sizes(sizes)
    n, p = "n", "p"
    return [
        ("MSN", "C", "CK", "VSS", "VSS", n, s["clk_split_n_m"]),
        ("MSP", "C", "CK", "DVDD", "DVDD", p, s["clk_split_p_m"]),
        ("MTN", "T", "DVDD", "CK", "VSS", n, s["clk_pass_n_m"]),
        ("MTP", "T", "VSS", "CK", "DVDD", p, s["clk_pass_p_m"]),
        ("MA1N", "TB", "T", "VSS", "VSS", n, s["clk_pre_n_m"]),
        ("MA1P", "TB", "T", "DVDD", "DVDD", p, s["clk_pre_p_m"]),
        ("MB1N", "CT", "C", "VSS", "VSS", n, s["clk_pre_n_m"]),
        ("MB1P", "CT", "C", "DVDD", "DVDD", p, s["clk_pre_p_m"]),
        ("MA2N", "DA", "TB", "VSS", "VSS", n, s["clk_drv_n_m"]),
        ("MA2P", "DA", "TB", "DVDD", "DVDD", p, s["clk_drv_p_m"]),
        ("MB2N", "DB", "CT", "VSS", "VSS", n, s["clk_drv_n_m"]),
        ("MB2P", "DB", "CT", "DVDD", "DVDD", p, s["clk_drv_p_m"]),
        # PHA = NAND(DB, PHB), PHB = NAND(DA, PHA), feedback nfet next to the output
        ("MA3P", "PHA", "DB", "DVDD", "DVDD", p, s["clk_nand_p_m"]),
        ("MA4P", "PHA", "PHB", "DVDD", "DVDD", p, s["clk_nand_p_m"]),
        ("MA4N", "PHA", "PHB", "SA", "VSS", n, s["clk_nand_n_m"]),
        ("MA3N", "SA", "DB", "VSS", "VSS", n, s["clk_nand_n_m"]),
        ("MB3P", "PHB", "DA", "DVDD", "DVDD", p, s["clk_nand_p_m"]),
        ("MB4P", "PHB", "PHA", "DVDD", "DVDD", p, s["clk_nand_p_m"]),
        ("MB4N", "PHB", "PHA", "SB", "VSS", n, s["clk_nand_n_m"]),
        ("MB3N", "SB", "DA", "VSS", "VSS", n, s["clk_nand_n_m"]),
    ]


def subcircuit(sizes, name=CELL):
    s = check_sizes(sizes)
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for device, drain, gate, source, body, kind, fingers in devices_of(s):
        model, width = (spice.NFET, s["clk_n_w"]) if kind == "n" else (PFET, s["clk_p_w"])
        lines.append(f"X{device} {drain} {gate} {source} {body} {model} "
                     f"{devices.geometry(width, s['clk_l'])} m={fingers}")
    return lines + [".ends"]


def load_lines(phase, line_volts, amux_width=unit.AMUX_WIDTH, amux_length=unit.AMUX_LENGTH):
    """Four AMUX switches on one phase, each as its fingers, sources and drains at the line voltage."""
    fingers = round(amux_width / AMUX_FINGER)
    if fingers < 1 or abs(fingers * AMUX_FINGER - amux_width) > 1e-6:
        raise ValueError(f"AMUX width {amux_width} um is not a whole number of {AMUX_FINGER} um fingers")
    lines = [f"Vline_{phase} line_{phase} 0 {line_volts}", f"Cwire_{phase} {phase} 0 {WIRE_CAP}"]
    lines += [f"Xamux_{phase}{index} line_{phase} {phase} line_{phase} 0 {spice.NFET} "
              f"{devices.geometry(AMUX_FINGER, amux_length)} m={fingers}" for index in range(AMUX_SWITCHES)]
    return lines


def deck(corner, line_volts, sizes=None, netlist=None):
    """The buffer (from sizes, or a netlist holding its .subckt) into the AMUX gates, over CYCLES periods of CK."""
    process, vdd, temp = spice.corner(corner)
    if (sizes is None) == (netlist is None):
        raise ValueError("give the buffer's sizes or its netlist, not both")
    if netlist is not None:
        netlist = Path(netlist).resolve()
        if not netlist.is_file():
            raise ClockError(f"no netlist {netlist}")
        if f".subckt {CELL.lower()} " not in netlist.read_text().lower():
            raise ClockError(f"{netlist} holds no .subckt {CELL}")
        cell = [f".include {netlist}"]
    else:
        cell = subcircuit(sizes)
    stop = FIRST_EDGE + CYCLES * PERIOD
    width = PERIOD / 2 - EDGE
    lines = [f"{CELL} into the AMUX gates at {corner}", spice.library_line(process), f".temp {temp}", *cell,
             f"Vdvdd dvdd 0 {vdd}",
             f"Vck ck 0 pulse(0 {vdd} {FIRST_EDGE} {EDGE} {EDGE} {width} {PERIOD})",
             "Xdut ck pha phb dvdd 0 " + CELL,
             *load_lines("pha", line_volts), *load_lines("phb", line_volts),
             ".control", "set num_threads=1", "set wr_singlescale",
             f"tran 1p {stop:g} 0 {MAX_STEP:g}",
             "wrdata waves.txt v(ck) v(pha) v(phb) i(vdvdd)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT
def crossings(time, difference):
    """Times where difference changes sign, interpolated, with +1 where it rises through zero and -1 where it falls."""
    positive = difference > 0
    indices = np.nonzero(positive[:-1] != positive[1:])[0]
    found = []
    for index in indices:
        fraction = difference[index] / (difference[index] - difference[index + 1])
        found.append((time[index] + fraction * (time[index + 1] - time[index]), 1 if positive[index + 1] else -1,
                      index, fraction))
    return found


@dataclass
class Phases:
    crossing_rise: float        # V, PHA over PHB after CK rises, least of the cycles measured
    crossing_fall: float        # V, after CK falls
    window_a: float             # s, PHA above PHB
    window_b: float             # s
    delay_rise: float           # s, CK at half DVDD to the crossing
    delay_fall: float
    dvdd_current: float         # A, mean over the cycles measured

    @property
    def crossing(self):
        return min(self.crossing_rise, self.crossing_fall)

    @property
    def window_difference(self):
        """A's window less B's over 2 T, in %."""
        return (self.window_a - self.window_b) / (2 * PERIOD) * 100


def measure(time, ck, pha, phb, current, vdd, period=PERIOD):
    """Crossings, windows and delays of the last two whole periods of CK, each window taken at the crossings."""
    time, ck, pha, phb, current = (np.asarray(values, dtype=float) for values in (time, ck, pha, phb, current))
    if not (time.shape == ck.shape == pha.shape == phb.shape == current.shape) or time.ndim != 1 or time.size < 2:
        raise ClockError("waveforms must be five columns of one length")
    if not np.all(np.diff(time) > 0):
        raise ClockError("time must increase")
    if not np.all(np.isfinite(np.stack([ck, pha, phb, current]))):
        raise ClockError("waveforms hold a value that is not a number")

    edges = crossings(time, ck - vdd / 2)
    rises = [edge[0] for edge in edges if edge[1] > 0]
    if len(rises) < 3:
        raise ClockError(f"CK rises {len(rises)} times; three are needed for two whole periods")
    start, stop = rises[-3], rises[-1]
    falls = [edge[0] for edge in edges if edge[1] < 0 and start < edge[0] < stop]
    if len(falls) != 2:
        raise ClockError(f"CK falls {len(falls)} times in the last two periods, not twice")

    found = crossings(time, pha - phb)
    crossing_rise, crossing_fall, windows_a, windows_b, delays_rise, delays_fall = [], [], [], [], [], []
    for rise, fall, next_rise in zip(rises[-3:-1], falls, rises[-2:]):
        # the first crossing after each CK edge must be the one of that edge's direction
        up = [entry for entry in found if rise <= entry[0] < fall]
        down = [entry for entry in found if fall <= entry[0] < next_rise]
        after = [entry for entry in found if next_rise <= entry[0]]
        if len(up) != 1 or up[0][1] != 1:
            raise ClockError(f"after CK rises at {rise * 1e9:.3f} ns PHA does not cross over PHB exactly once")
        if len(down) != 1 or down[0][1] != -1:
            raise ClockError(f"after CK falls at {fall * 1e9:.3f} ns PHB does not cross over PHA exactly once")
        if not after or after[0][1] != 1:
            raise ClockError(f"after CK rises at {next_rise * 1e9:.3f} ns PHA does not cross over PHB")
        for entry, levels in ((up[0], crossing_rise), (down[0], crossing_fall)):
            _, _, index, fraction = entry
            levels.append(pha[index] + fraction * (pha[index + 1] - pha[index]))
        windows_a.append(down[0][0] - up[0][0])
        windows_b.append(after[0][0] - down[0][0])
        delays_rise.append(up[0][0] - rise)
        delays_fall.append(down[0][0] - fall)

    inside = (time >= start) & (time <= stop)
    dvdd = float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return Phases(min(crossing_rise), min(crossing_fall), float(np.mean(windows_a)), float(np.mean(windows_b)),
                  float(np.mean(delays_rise)), float(np.mean(delays_fall)), dvdd)


def simulate(corner, line_volts, folder, sizes=None, netlist=None):
    _, vdd, _ = spice.corner(corner)
    spice.run(deck(corner, line_volts, sizes, netlist), folder)
    time, columns = spice.read_columns(Path(folder) / "waves.txt", 4)
    ck, pha, phb, current = columns.T
    return measure(time, ck, pha, phb, -current, vdd)


# GATE BOUND
INPUT_KEYS = ("amux_w", "amux_l", "switch_w_per_unit", "switch_l",
              *[f"{corner}_{name}" for corner in CORNERS for name in ("unit_vdsat_v", "cascode_vdsat_v")])
BOUND_WEIGHT = 8


def check_inputs(inputs):
    missing = [key for key in INPUT_KEYS if key not in inputs]
    if missing:
        raise SizingError(f"sizes lack {', '.join(missing)}")
    for key in INPUT_KEYS:
        value = inputs[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SizingError(f"{key} must be a positive number, got {value!r}")
    return {key: float(inputs[key]) for key in INPUT_KEYS}


def read_inputs(path=unit.SIZES_FILE):
    return check_inputs(unit.read_toml(path, "sizes file"))


def inputs_from(sizes, pair, amux_width=unit.AMUX_WIDTH):
    """Inputs from the unit and switch sizing's results, rounded as the sizes file writes them."""
    figures = {name: float(f"{value:.6g}") for name, value in sizes.figures.items()}
    return check_inputs({**figures, "amux_w": amux_width, "amux_l": unit.AMUX_LENGTH,
                         "switch_w_per_unit": pair.width, "switch_l": pair.length})


def bound_deck(inputs, corner):
    """Line voltage with the AMUX gate at DVDD, and the lowest AMUX gate that still carries the full scale.

    In the second stack one AMUX switch carries the whole 1 mA from the load while a weight-8 switch,
    gate at DVDD, holds its source at the two Vdsat of unit and cascode; the AMUX gate is servoed until
    that switch carries its eight units, as the switch sizing servoed its own gate.
    """
    inputs = check_inputs(inputs)
    current = unit.unit_current()
    amux = devices.geometry(inputs["amux_w"], inputs["amux_l"])
    switch = unit.switch_geometry(inputs["switch_w_per_unit"], BOUND_WEIGHT, inputs["switch_l"])
    lowest = inputs[f"{corner}_unit_vdsat_v"] + inputs[f"{corner}_cascode_vdsat_v"]
    lines = devices.header(f"AMUX line and gate bound at {corner}", corner)
    lines += ["Vavdd avdd 0 {vdd}", "Vdvdd dvdd 0 {vdd}",
              # LINE AT DVDD
              f"Rload avdd out {unit.LOAD}",
              f"Xamux out dvdd line 0 {spice.NFET} {amux}",
              f"Iline line 0 {unit.FULL_SCALE}",
              # GATE BOUND
              f"Rbound avdd outb {unit.LOAD}",
              f"Xbound outb gate lineb 0 {spice.NFET} {amux}",
              f"Irest lineb 0 {unit.FULL_SCALE - BOUND_WEIGHT * current}",
              f"Xswitch lineb dvdd source 0 {spice.NFET} {switch}",
              f"Vsource source 0 {lowest}",
              f"Igate 0 gate {BOUND_WEIGHT * current}",
              "Fgate gate 0 Vsource 1",
              ".control", "set num_threads=1", "op",
              "let line_v = v(line)", "let gate_v = v(gate)", "let low_line_v = v(lineb)",
              "print line_v gate_v low_line_v", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gate_bounds(inputs, work, jobs=2):
    def one(corner):
        figures = spice.run(bound_deck(inputs, corner), Path(work) / f"clock_bound_{corner}",
                            expect=("line_v", "gate_v", "low_line_v"))
        return corner, figures

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(pool.map(one, CORNERS))


# CHOICE
@dataclass
class Candidate:
    sizes: dict
    phases: dict                # corner: Phases

    @property
    def worst_window(self):
        """The window difference of largest magnitude over the corners, signed, in %."""
        return max((phases.window_difference for phases in self.phases.values()), key=abs)


def crossing_ok(crossing, bound, margin=CROSSING_MARGIN):
    return crossing >= bound + margin


def window_ok(difference, limit=WINDOW_TARGET):
    return abs(difference) <= limit


def pick_latch(candidates, bound, margin=CROSSING_MARGIN):
    """Of the latches that cross at least margin over the bound at ss, the one of least DVDD current there."""
    passing = [entry for entry in candidates if crossing_ok(entry.phases["ss"].crossing, bound, margin)]
    if not passing:
        best = max(entry.phases["ss"].crossing for entry in candidates)
        raise SizingError(f"no latch crosses {margin * 1e3:.0f} mV over the {bound:.3f} V gate bound at ss "
                          f"(highest crossing {best:.3f} V)")
    return min(passing, key=lambda entry: (entry.phases["ss"].dvdd_current, -entry.phases["ss"].crossing))


def pick_window(candidates, bound, target=WINDOW_TARGET, margin=CROSSING_MARGIN):
    """The split and pass gate of least worst-corner window difference that keeps the crossing at ss."""
    passing = [entry for entry in candidates if crossing_ok(entry.phases["ss"].crossing, bound, margin)]
    if not passing:
        raise SizingError(f"no split and pass gate keeps the crossing {margin * 1e3:.0f} mV over {bound:.3f} V at ss")
    best = min(passing, key=lambda entry: abs(entry.worst_window))
    if not window_ok(best.worst_window, target):
        raise SizingError(f"least window difference is {best.worst_window:+.4f} %, over the {target} % target")
    return best


@dataclass
class ClockSizes:
    sizes: dict
    figures: dict = field(default_factory=dict)


def run_candidates(sizes_list, corners, bounds, work, stage, jobs):
    cases = [(index, corner) for index in range(len(sizes_list)) for corner in corners]

    def one(case):
        index, corner = case
        folder = Path(work) / f"clock_{stage}_{index}_{corner}"
        return case, simulate(corner, bounds[corner]["line_v"], folder, sizes=sizes_list[index])

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = dict(pool.map(one, cases))
    return [Candidate(sizes, {corner: results[(index, corner)] for corner in corners})
            for index, sizes in enumerate(sizes_list)]


def size(work="build/sizing", jobs=2, log=print, inputs=None):
    inputs = read_inputs() if inputs is None else check_inputs(inputs)
    bounds = gate_bounds(inputs, work, jobs)
    bound = bounds["ss"]["gate_v"]
    log(f"clock: AMUX gate bound {bound:.3f} V at ss, line at {bounds['ss']['low_line_v']:.3f} V")

    # LATCH AT SS
    latches = [candidate(START_SPLIT, START_PASS, driver, nand) for driver, nand in LATCH]
    tried = run_candidates(latches, ("ss",), bounds, work, "latch", jobs)
    for entry in tried:
        log(f"  latch {entry.sizes['clk_drv_n_m']}/{entry.sizes['clk_drv_p_m']} drivers, "
            f"{entry.sizes['clk_nand_n_m']}/{entry.sizes['clk_nand_p_m']} NAND fingers: "
            f"crossing {entry.phases['ss'].crossing:.3f} V, DVDD {entry.phases['ss'].dvdd_current * 1e6:.0f} uA at ss")
    latch = pick_latch(tried, bound).sizes

    # SPLIT AGAINST PASS GATE, EVERY CORNER
    splits = [{**latch, **candidate(split, passes, (latch["clk_drv_n_m"], latch["clk_drv_p_m"]),
                                    (latch["clk_nand_n_m"], latch["clk_nand_p_m"]))}
              for split in SPLIT for passes in PASS]
    tried = run_candidates(splits, CORNERS, bounds, work, "window", jobs)
    for entry in tried:
        log(f"  split {entry.sizes['clk_split_n_m']}/{entry.sizes['clk_split_p_m']}, pass "
            f"{entry.sizes['clk_pass_n_m']}/{entry.sizes['clk_pass_p_m']}: window difference "
            + ", ".join(f"{phases.window_difference:+.4f} % at {corner}" for corner, phases in entry.phases.items()))
    best = pick_window(tried, bound)

    figures = {"clk_window_target_pct": WINDOW_TARGET, "clk_window_limit_pct": WINDOW_LIMIT,
               "clk_crossing_margin_v": CROSSING_MARGIN, "clk_wire_ff": WIRE_CAP * 1e15,
               "clk_edge_ps": EDGE * 1e12}
    for corner in CORNERS:
        phases = best.phases[corner]
        figures.update({
            f"clk_{corner}_line_v": bounds[corner]["line_v"],
            f"clk_{corner}_gate_bound_v": bounds[corner]["gate_v"],
            f"clk_{corner}_crossing_v": phases.crossing,
            f"clk_{corner}_crossing_rise_v": phases.crossing_rise,
            f"clk_{corner}_crossing_fall_v": phases.crossing_fall,
            f"clk_{corner}_window_pct": phases.window_difference,
            f"clk_{corner}_window_ps": (phases.window_a - phases.window_b) * 1e12,
            f"clk_{corner}_delay_rise_ps": phases.delay_rise * 1e12,
            f"clk_{corner}_delay_fall_ps": phases.delay_fall * 1e12,
            f"clk_{corner}_dvdd_ua": phases.dvdd_current * 1e6,
        })
        log(f"{corner}: crossing {phases.crossing:.3f} V (bound {bounds[corner]['gate_v']:.3f} V), window "
            f"difference {phases.window_difference:+.4f} %, delays {phases.delay_rise * 1e12:.1f} and "
            f"{phases.delay_fall * 1e12:.1f} ps, DVDD {phases.dvdd_current * 1e6:.0f} uA")
    return ClockSizes(best.sizes, figures)


# SIZES FILE LINES
def size_lines(result):
    return [f"{name} = {result.sizes[name]}\n" for name in KEYS]


def figure_lines(result):
    return [f"{name} = {value:.6g}\n" for name, value in result.figures.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kavit.sizing.clock")
    parser.add_argument("--sizes", default=str(unit.SIZES_FILE))
    parser.add_argument("--work", default="build/sizing")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--check", metavar="NETLIST", help="run this netlist of the buffer with the sizes file's figures")
    args = parser.parse_args(argv)
    try:
        inputs = read_inputs(args.sizes)
        if args.check:
            bounds = gate_bounds(inputs, Path(args.work) / "clock_check", args.jobs)
            with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
                results = dict(zip(CORNERS, pool.map(
                    lambda corner: simulate(corner, bounds[corner]["line_v"],
                                            Path(args.work) / "clock_check" / corner, netlist=args.check),
                    CORNERS)))
            for corner, phases in results.items():
                print(f"{corner}: crossing {phases.crossing:.3f} V, window difference "
                      f"{phases.window_difference:+.4f} %, delays {phases.delay_rise * 1e12:.1f} and "
                      f"{phases.delay_fall * 1e12:.1f} ps, DVDD {phases.dvdd_current * 1e6:.0f} uA")
            return 0
        result = size(args.work, args.jobs, inputs=inputs)
    except (spice.SpiceError, SizingError, ClockError, ValueError) as exc:
        print(f"clock sizing failed: {exc}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(size_lines(result) + figure_lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
