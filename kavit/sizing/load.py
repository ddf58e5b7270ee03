"""The 200 ohm res_high_po loads of the output and the dump nodes."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from kavit import pdk, spice
from kavit.sizing import unit
from kavit.sizing.unit import SizingError

CORNERS = tuple(spice.CORNERS)
RESISTOR = "sky130_fd_pr__res_high_po"
TARGET = unit.LOAD              # ohm a load
CURRENT = unit.FULL_SCALE       # A, the most that one load carries

# The kit's precision poly resistors come in these widths only (um)
WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# CURRENT LIMIT
# The kit on this machine states no current rating for res_high_po or its slot contacts. We hold body
# and heads to 100 uA per um of width and never pass 500 uA/um, the figures the SkyWater PDK's device
# documentation is known for; they were not read here and stay an assumption until the kit confirms them.
DENSITY_LIMIT = 100.0           # uA/um, held
DENSITY_MAXIMUM = 500.0         # uA/um, never passed

# SLOT CONTACTS across the width, as Magic draws them
SLOT_WIDTH = 0.19               # licon.1b
SLOT_SPACE = 0.52               # licon.2c asks 0.51
SLOT_BORDER = 0.08              # poly past the outer slots

# LENGTH SEARCH, um
LENGTH_MIN = 1.0
LENGTH_MAX = 20.0
COARSE_STEP = 0.1
FINE_STEP = pdk.GRID
TOLERANCE = 0.001               # of the target, worst of the grid's two neighbours


# CHOICE OF BODIES
def slots(width):
    """Slot contacts side by side at each head of a body of this width."""
    return math.floor(round((width - 2 * SLOT_BORDER + SLOT_SPACE) / (SLOT_WIDTH + SLOT_SPACE), 9))


def bodies_for(width, current=CURRENT, limit=DENSITY_LIMIT):
    """Bodies in parallel that keep each within limit (uA/um) at current (A)."""
    if width not in WIDTHS:
        raise SizingError(f"width {width} um is not one of the kit's {', '.join(map(str, WIDTHS))} um")
    if not current > 0 or not limit > 0:
        raise SizingError(f"current and limit must be positive, got {current!r} and {limit!r}")
    return math.ceil(round(current * 1e6 / (limit * width), 9))


def density(width, bodies, current=CURRENT):
    """uA per um of width in each body."""
    return current * 1e6 / (bodies * width)


def choose_width(current=CURRENT, limit=DENSITY_LIMIT):
    """The widest of the kit's widths, which needs the fewest bodies and gives the largest area to match."""
    width = max(WIDTHS)
    return width, bodies_for(width, current, limit)


# DECK
def steps(low, high, step):
    count = round((high - low) / step)
    return tuple(round(low + step * index, 3) for index in range(count + 1))


def coarse_lengths():
    return steps(LENGTH_MIN, LENGTH_MAX, COARSE_STEP)


def fine_lengths(middle):
    low = max(LENGTH_MIN, round(middle - COARSE_STEP, 3))
    high = min(LENGTH_MAX, round(middle + COARSE_STEP, 3))
    return steps(low, high, FINE_STEP)


def deck(corner, width, bodies, lengths, current=CURRENT):
    """One load for each length, bodies in parallel from AVDD, each drawing current from its own node."""
    process, vdd, temp = spice.corner(corner)
    lines = [f"res_high_po loads at {corner}", spice.library_line(process), f".temp {temp}",
             f"Vavdd avdd 0 {vdd}"]
    control = [".control", "set num_threads=1", "op"]
    names = []
    for index, length in enumerate(lengths):
        for body in range(bodies):
            lines.append(f"Xr{index}_{body} avdd n{index} 0 {RESISTOR} w={width} l={length}")
        lines.append(f"Iload{index} n{index} 0 {current}")
        control.append(f"let r{index} = ({vdd} - v(n{index})) / {current}")
        names.append(f"r{index}")
    control += [f"print {name}" for name in names]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n", names


def simulate(folder, width, bodies, lengths, corners=CORNERS, jobs=2):
    """Load resistance in ohm for every length at every corner, as {corner: [ohm, ...]}."""
    def one(corner):
        text, names = deck(corner, width, bodies, lengths)
        figures = spice.run(text, Path(folder) / corner, expect=names)
        return [figures[name] for name in names]

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(zip(corners, pool.map(one, corners)))


def closest(lengths, values, target=TARGET):
    index = min(range(len(lengths)), key=lambda item: abs(values[item] - target))
    return lengths[index], values[index]


# RESULT
@dataclass
class Load:
    sizes: dict
    figures: dict = field(default_factory=dict)


def size(work="build/sizing", jobs=2, log=print):
    width, bodies = choose_width()
    per_body = density(width, bodies)
    if per_body > DENSITY_LIMIT:
        raise SizingError(f"{bodies} bodies of {width} um carry {per_body:.1f} uA/um, over {DENSITY_LIMIT} uA/um")
    log(f"{bodies} bodies of {width} um in parallel a load: {per_body:.1f} uA/um at {CURRENT * 1e3:g} mA "
        f"(one body would carry {density(width, 1):.1f} uA/um, over the {DENSITY_LIMIT:g} uA/um held)")

    # COARSE, then FINE on the grid, at tt
    coarse = coarse_lengths()
    values = simulate(Path(work) / "load_coarse", width, bodies, coarse, ("tt",), jobs)["tt"]
    middle, _ = closest(coarse, values)
    if middle in (LENGTH_MIN, LENGTH_MAX):
        raise SizingError(f"the best length {middle} um lies on the edge of the search ({LENGTH_MIN} to {LENGTH_MAX} um)")
    fine = fine_lengths(middle)
    values = simulate(Path(work) / "load_fine", width, bodies, fine, ("tt",), jobs)["tt"]
    length, tt = closest(fine, values)
    error = tt / TARGET - 1
    if abs(error) > TOLERANCE:
        raise SizingError(f"the closest grid length {length} um gives {tt:.3f} ohm, "
                          f"{error * 100:+.3f} % from {TARGET:g} ohm")

    # CHOSEN SIZE AT EVERY CORNER, and one body alone for its head and body split
    chosen = simulate(Path(work) / "load_chosen", width, bodies, (length,), CORNERS, jobs)
    single = simulate(Path(work) / "load_single", width, 1, (length,), ("tt",), jobs)["tt"][0]
    sizes = {"load_w": width, "load_l": length, "load_bodies": bodies}
    figures = {"load_target_ohm": TARGET, "load_current_ma": CURRENT * 1e3,
               "load_body_ohm": single, "load_density_ua_um": per_body,
               "load_density_limit_ua_um": DENSITY_LIMIT, "load_slots": slots(width),
               "load_slot_ua": CURRENT * 1e6 / (bodies * slots(width))}
    for corner in CORNERS:
        figures[f"{corner}_load_ohm"] = chosen[corner][0]
        log(f"{corner}: {bodies} x {width}/{length} um gives {chosen[corner][0]:.3f} ohm")
    figures["load_error_pct"] = (chosen["tt"][0] / TARGET - 1) * 100
    return Load(sizes, figures)


# SIZES FILE LINES
def size_lines(load):
    return [f"{name} = {value}\n" for name, value in load.sizes.items()]


def figure_lines(load):
    return [f"{name} = {value:.6g}\n" for name, value in load.figures.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kavit.sizing.load")
    parser.add_argument("--work", default="build/sizing")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        load = size(args.work, args.jobs)
    except (spice.SpiceError, SizingError, ValueError) as exc:
        print(f"load sizing failed: {exc}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(size_lines(load) + figure_lines(load)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
