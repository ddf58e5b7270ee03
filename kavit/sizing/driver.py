"""Gate driver of one switch pair, sized for the weight-8 pair."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kavit import spice
from kavit.sizing import unit

# W and L in um. Every nfet and every pfet is one finger of its row's width; the inverter has two of each.
SIZES = {
    "drv_l": 0.15,
    "drv_n_w": 0.42,
    "drv_p_w": 2.0,
}

CELL = "kavit_switch_driver"

# CROSSING RUN
WEIGHT = 8                  # units behind the pair that the driver is sized for
WIDEST_PER_UNIT = 4.0       # um, top of the switch re-sizing range
SAMPLE_PERIOD = 8e-9        # s, 125 MS/s
EDGE = 100e-12              # s, D rise and fall
FIRST_EDGE = 2e-9           # s, after the operating point has settled
EDGES = 4                   # D rises, falls, rises and falls again
SWITCH_NODE = 0.6           # V, source and drain of each switch gate
MAX_STEP = 2e-12            # s
SETTLED = 0.1               # of DVDD, how close each output must end to its rail


class CrossingError(RuntimeError):
    pass


@dataclass
class Crossing:
    corner: str
    switch_width: float
    lowest_rising: float        # V, least max(GP, GN) after D rises
    lowest_falling: float       # V, after D falls
    delay: float                # s, D at half DVDD to the falling output at half DVDD, worst edge

    @property
    def lowest(self):
        return min(self.lowest_rising, self.lowest_falling)


def switch_sizes(path=unit.SIZES_FILE):
    sizes = unit.read_toml(path, "sizes file")
    missing = [key for key in ("switch_w_per_unit", "switch_l") if key not in sizes]
    if missing:
        raise unit.SizingError(f"{path} has no {', '.join(missing)}")
    return sizes["switch_w_per_unit"], sizes["switch_l"]


def deck(netlist, corner_name, switch_width, switch_length):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CrossingError(f"no netlist {netlist}")
    if f".subckt {CELL} " not in netlist.read_text().lower():
        raise CrossingError(f"{netlist} holds no .subckt {CELL}")
    for name, value in (("switch width", switch_width), ("switch length", switch_length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ValueError(f"{name} must be a positive number of um, got {value!r}")
    process, vdd, temp = spice.corner(corner_name)
    stop = FIRST_EDGE + EDGES * SAMPLE_PERIOD
    return "\n".join([
        "switch driver: crossing of GP and GN into two switch gates",
        spice.library_line(process),
        f".include {netlist}",
        f".temp {temp}",
        f"Vdvdd dvdd 0 {vdd}",
        f"Vd d 0 pulse(0 {vdd} {FIRST_EDGE} {EDGE} {EDGE} {SAMPLE_PERIOD - EDGE} {2 * SAMPLE_PERIOD})",
        f"Xdut d gp gn dvdd 0 {CELL}",
        f"Vswitch node 0 {SWITCH_NODE}",
        f"Xgate_p node gp node 0 {spice.NFET} w={switch_width:g} l={switch_length:g}",
        f"Xgate_n node gn node 0 {spice.NFET} w={switch_width:g} l={switch_length:g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 1p {stop:g} 0 {MAX_STEP:g}",
        "wrdata waves.txt v(d) v(gp) v(gn)",
        ".endc",
        ".end",
    ]) + "\n"


def crossing_time(time, values, level, start, falling):
    """First time at or after start where values pass level in the given direction, interpolated."""
    after = time >= start
    times, data = time[after], values[after]
    above = data > level
    passes = np.nonzero(above[:-1] & ~above[1:])[0] if falling else np.nonzero(~above[:-1] & above[1:])[0]
    if not passes.size:
        return None
    index = passes[0]
    fraction = (level - data[index]) / (data[index + 1] - data[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def measure(time, d, gp, gn, vdd):
    """Least max(GP, GN) after D rises and after D falls, and the worst delay to the falling output."""
    time, d, gp, gn = (np.asarray(values, dtype=float) for values in (time, d, gp, gn))
    if not (time.shape == d.shape == gp.shape == gn.shape) or time.ndim != 1 or time.size < 2:
        raise CrossingError("waveforms must be four columns of one length")
    if not np.all(np.diff(time) > 0):
        raise CrossingError("time must increase")
    half = vdd / 2
    high = d > half
    changes = np.nonzero(high[:-1] != high[1:])[0]
    if not changes.size:
        raise CrossingError("D never crosses half DVDD")

    lowest = {True: [], False: []}
    delays = []
    bounds = list(time[changes]) + [time[-1]]
    for number, index in enumerate(changes):
        rising = bool(high[index + 1])
        start, stop = bounds[number], bounds[number + 1]
        window = (time >= start) & (time <= stop)
        lowest[rising].append(float(np.max([gp[window], gn[window]], axis=0).min()))

        # D high must end with GN high and GP low
        last = np.nonzero(window)[0][-1]
        up, down = (gn, gp) if rising else (gp, gn)
        if up[last] < (1 - SETTLED) * vdd or down[last] > SETTLED * vdd:
            names = ("GN", "GP") if rising else ("GP", "GN")
            raise CrossingError(f"after D {'rose' if rising else 'fell'} at {start * 1e9:.3f} ns, "
                                f"{names[0]} does not end high and {names[1]} low")
        edge = crossing_time(time, d, half, start, falling=not rising)
        fall = crossing_time(time, down, half, start, falling=True)
        if edge is None or fall is None or fall > stop:
            raise CrossingError(f"no falling output after the D edge at {start * 1e9:.3f} ns")
        delays.append(fall - edge)
    if not lowest[True] or not lowest[False]:
        raise CrossingError("D must both rise and fall")
    return min(lowest[True]), min(lowest[False]), max(delays)


def run(netlist, corner_name, switch_width, switch_length, folder):
    _, vdd, _ = spice.corner(corner_name)
    spice.run(deck(netlist, corner_name, switch_width, switch_length), folder)
    time, columns = spice.read_columns(Path(folder) / "waves.txt", 3)
    rising, falling, delay = measure(time, *columns.T, vdd)
    return Crossing(corner_name, switch_width, rising, falling, delay)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kavit.sizing.driver")
    parser.add_argument("--netlist", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--work", default="build/driver")
    parser.add_argument("--per-unit", type=float, nargs="+",
                        help="switch width per unit in um (default: kavit/sizes.toml and 4.0)")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        per_unit, switch_length = switch_sizes()
        widths = [WEIGHT * value for value in (args.per_unit or (per_unit, WIDEST_PER_UNIT))]
        cases = [(corner, width) for width in widths for corner in spice.CORNERS]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda case: run(args.netlist, case[0], case[1], switch_length,
                                                     Path(args.work) / f"{case[0]}_w{case[1]:g}"), cases))
    except (spice.SpiceError, CrossingError, unit.SizingError, ValueError, OSError) as error:
        print(f"crossing run failed: {error}", file=sys.stderr)
        return 1
    print(f"netlist {args.netlist}, switch gates {', '.join(f'{width:g}' for width in widths)} x {switch_length:g} um")
    print("corner  switch W (um)  least max(GP, GN) after D rises (V)  after D falls (V)  delay (ps)")
    for result in results:
        print(f"{result.corner:6s}  {result.switch_width:13g}  {result.lowest_rising:35.3f}  "
              f"{result.lowest_falling:17.3f}  {result.delay * 1e12:10.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
