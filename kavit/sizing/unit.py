"""Unit current source and cascode of the 6-bit sub-DAC."""

import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.stats import norm

from kavit import pdk, spice
from kavit.sizing import devices

FULL_SCALE = 1e-3           # A, one sub-DAC
UNARY_BITS = 3
BINARY_BITS = 3
LOAD = 200.0                # ohm a side
SAMPLES = 120               # 40 fixed-seed samples at each of three corners
CONFIDENCE = 0.99           # chance that the worst of them passes
DNL_RANDOM_SHARE = 0.8      # the rest is left to gradients and output impedance
INL_IMPEDANCE_LSB = 0.1     # INL given to finite output impedance
PSRR_MARGIN_DB = 6.0
# The drawn cell's own capacitance under the cascode took 7 to 9 % off the 10 MHz impedance at ss after
# extraction, which the sizing stack does not hold, so the stack must clear the target by more
LAYOUT_Z_MARGIN = 0.10
HEADROOM_MIN = 0.100        # V above the two Vdsat at the cascode drain
NODE_MARGIN = 0.050         # V, unit drain above its Vdsat under the low-voltage bias

UNIT_OVERDRIVES = (0.40, 0.35, 0.30, 0.25, 0.20)
UNIT_LENGTHS = (0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0)
CASCODE_OVERDRIVE = 0.15
CASCODE_LENGTHS = (0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5)
WIDTH_PASSES = 4

# AMUX and steering switch, inputs to the headroom budget
AMUX_WIDTH = 40.0
AMUX_LENGTH = 0.15
SWITCH_WIDTH_PER_UNIT = 1.0          # um, default of the headroom functions; the sizing passes its own
SWITCH_LENGTH = 0.15
HEADROOM_WEIGHT = 8
CELL_WEIGHTS = (1, 2, 4, 8)
SWITCH_HALVES = 2                    # fingers a unit: the quad draws each unit of a switch as two half-width fingers
REF_UNITS = 2                        # unit devices of the mirror's reference branch, inside the array
SIZES_FILE = Path(__file__).resolve().parents[1] / "sizes.toml"


class SizingError(RuntimeError):
    pass


def units():
    return 2 ** (UNARY_BITS + BINARY_BITS) - 1


def unit_current(full_scale=FULL_SCALE):
    if not full_scale > 0:
        raise ValueError(f"full-scale current must be positive, got {full_scale}")
    return full_scale / units()


def read_toml(path, what):
    """A TOML file as a dict; what names it in the error when it is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{what} not found: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise SizingError(f"{what} {path} is not valid TOML: {exc}") from exc


def spec_limits(path):
    """DNL and INL maxima and the PSRR minimum from the specification."""
    spec = read_toml(path, "specification")
    rows = {row.get("name"): row for row in spec.get("spec", [])}
    limits = {}
    for name, bound in (("dnl", "max"), ("inl", "max"), ("psrr", "min")):
        value = rows.get(name, {}).get(bound)
        if not isinstance(value, (int, float)) or value <= 0:
            raise SizingError(f"specification {path} has no positive {bound} for row {name!r}")
        limits[name] = float(value)
    return limits


def worst_transition(unary_bits=UNARY_BITS, binary_bits=BINARY_BITS):
    """Code step where every binary cell turns off and a unary cell turns on."""
    if unary_bits < 1 or binary_bits < 1:
        raise ValueError("both segments need at least one bit")
    binary_units = 2 ** binary_bits - 1
    unary_weight = 2 ** binary_bits
    return binary_units, binary_units + 1, binary_units + unary_weight


def transitions(unary_bits=UNARY_BITS):
    """Unary steps a sub-DAC has, times two sub-DACs."""
    return 2 * (2 ** unary_bits - 1)


def yield_z(samples=SAMPLES, draws=None, confidence=CONFIDENCE):
    """Two-sided z that keeps every draw of every sample inside the limit."""
    draws = transitions() if draws is None else draws
    if samples < 1 or draws < 1:
        raise ValueError("samples and draws must be positive")
    if not 0 < confidence < 1:
        raise ValueError(f"confidence must lie between 0 and 1, got {confidence}")
    fail_each = -math.expm1(math.log(confidence) / (samples * draws))
    return float(norm.isf(fail_each / 2))


def unit_sigma_target(dnl_limit, z, transition_units, share=DNL_RANDOM_SHARE):
    if dnl_limit <= 0 or z <= 0 or transition_units < 1:
        raise ValueError("DNL limit, z and transition size must be positive")
    return share * dnl_limit / (z * math.sqrt(transition_units))


def inl_sigma_factor(count=None):
    """Largest sigma of the endpoint-fit INL, in unit sigmas."""
    count = units() if count is None else count
    k = np.arange(count + 1)
    return float(np.sqrt(np.max(k * (count - k) / count)))


def impedance_targets(limits, load=LOAD, count=None):
    """Unit output resistance for the INL share, and impedance at 10 MHz for PSRR."""
    count = units() if count is None else count
    ro_inl = count ** 2 * load / (4 * INL_IMPEDANCE_LSB)
    z_psrr = count * load * 10 ** ((limits["psrr"] + PSRR_MARGIN_DB) / 20)
    return ro_inl, z_psrr


def headroom_ok(headroom):
    return headroom >= HEADROOM_MIN


def sigma_ok(sigma, target):
    return sigma <= target


def impedance_ok(ro, z_10meg, ro_target, z_target):
    return ro >= ro_target and z_10meg >= z_target


def snap(value):
    return round(round(value / pdk.GRID) * pdk.GRID, 4)


def size_widths(candidates, current, corner, folder, drain_volts=0.5):
    """Widths that give each (overdrive, L) its overdrive at `current`."""
    widths = [max(pdk.GATE_WIDTH, length) for _, length in candidates]
    for index in range(WIDTH_PASSES):
        points = devices.bias_points(list(zip(widths, [l for _, l in candidates])), current,
                                     drain_volts, corner, Path(folder) / f"width_{index}")
        widths = [max(pdk.GATE_WIDTH, width * (point.overdrive / target) ** 2)
                  for width, point, (target, _) in zip(widths, points, candidates)]
    return [snap(width) for width in widths]


def switch_geometry(width_per_unit, weight, length):
    """A switch of `weight` units as the quad draws it: 2 x weight fingers of half a unit's width each.

    The fingers are separate devices (m) and not fingers of one device (nf): ngspice picks the kit's
    model bin from the total width but evaluates it at the finger's width, which at ff and -40 C
    gives a negative mobility for some widths and elsewhere lands outside the bin. Magic extracts
    each finger of the drawn quad as a device of its own, as m does here.
    """
    return f"{devices.geometry(width_per_unit / SWITCH_HALVES, length)} m={SWITCH_HALVES * weight}"


def drain_lines(tag, weight, halves, amux_width, amux_length, switch_width, switch_length, full_scale):
    current = unit_current(full_scale)
    if halves:
        switch = switch_geometry(switch_width, weight, switch_length)
    else:
        switch = devices.geometry(switch_width * weight, switch_length)
    return [f"Rload{tag} avdd out{tag} {LOAD}",
            f"Xamux{tag} out{tag} dvdd sub{tag} 0 {spice.NFET} {devices.geometry(amux_width, amux_length)}",
            f"Isub{tag} sub{tag} 0 {full_scale - weight * current}",
            f"Xswitch{tag} sub{tag} dvdd cd{tag} 0 {spice.NFET} {switch}",
            f"Icell{tag} cd{tag} 0 {weight * current}"]


def amux_drain_volts(corner="ss", folder="build/sizing/amux", amux_width=AMUX_WIDTH,
                     amux_length=AMUX_LENGTH, switch_width=SWITCH_WIDTH_PER_UNIT,
                     switch_length=SWITCH_LENGTH, weight=HEADROOM_WEIGHT, full_scale=FULL_SCALE):
    """Cascode drain of a weight-w cell with the whole full scale through one AMUX switch, the switch one device."""
    return cell_drain_volts(corner, folder, amux_width, amux_length, switch_width, switch_length, (weight,),
                            full_scale, halves=False)[weight]


def cell_drain_volts(corner="ss", folder="build/sizing/cells", amux_width=AMUX_WIDTH,
                     amux_length=AMUX_LENGTH, switch_width=SWITCH_WIDTH_PER_UNIT,
                     switch_length=SWITCH_LENGTH, weights=CELL_WEIGHTS, full_scale=FULL_SCALE, halves=True):
    """Cascode drain of every cell weight, each switch drawn as the quad's two halves unless halves is false."""
    if amux_width <= 0 or switch_width <= 0:
        raise ValueError("AMUX and switch widths must be positive")
    lines = devices.header("cascode drain of every cell", corner)
    lines += ["Vavdd avdd 0 {vdd}", "Vdvdd dvdd 0 {vdd}"]
    for weight in weights:
        lines += drain_lines(f"w{weight}", weight, halves, amux_width, amux_length,
                             switch_width, switch_length, full_scale)
    names = [f"vcd_w{weight}" for weight in weights]
    lines += [".control", "set num_threads=1", "op",
              *[f"let vcd_w{weight} = v(cdw{weight})" for weight in weights],
              *[f"print {name}" for name in names], ".endc", ".end"]
    figures = spice.run("\n".join(lines) + "\n", folder, expect=names)
    return {weight: figures[f"vcd_w{weight}"] for weight in weights}


@dataclass
class UnitSizes:
    unit_w: float
    unit_l: float
    unit_overdrive: float
    cascode_w: float
    cascode_l: float
    switch_width: float                     # um a unit, the width the headroom was solved with
    figures: dict = field(default_factory=dict)


def sigma_unit(point, pelgrom, width, length):
    """Relative current sigma of one unit: the threshold term and the current-factor term in quadrature."""
    return math.hypot(point.gm_over_id * pelgrom.sigma_vth(width, length), pelgrom.sigma_beta(width, length))


def smallest_passing(entries, target):
    """The entry of least area whose worst-corner sigma meets the target, or None."""
    passing = [entry for entry in entries if sigma_ok(max(entry["sigmas"].values()), target)]
    return min(passing, key=lambda entry: entry["w"] * entry["l"], default=None)


def choose_unit(pelgrom, sigma_target, current, work, corners=("tt", "ss", "ff")):
    """Per overdrive, the smallest unit that meets the sigma target at every corner."""
    candidates = [(overdrive, length) for overdrive in UNIT_OVERDRIVES for length in UNIT_LENGTHS]
    widths = size_widths(candidates, current, "tt", Path(work) / "unit_tt")
    sized = [(width, length) for width, (_, length) in zip(widths, candidates)]
    points = {name: devices.bias_points(sized, current, 0.5, name, Path(work) / f"unit_{name}")
              for name in corners}

    entries = {}
    for index, (overdrive, length) in enumerate(candidates):
        width = sized[index][0]
        sigmas = {name: sigma_unit(points[name][index], pelgrom, width, length) for name in corners}
        entries.setdefault(overdrive, []).append({
            "w": width, "l": length, "sigma": max(sigmas.values()), "sigmas": sigmas,
            "vdsat_ss": points.get("ss", points[corners[0]])[index].vdsat,
            "points": {name: points[name][index] for name in corners}})
    choices = {overdrive: choice for overdrive, group in entries.items()
               if (choice := smallest_passing(group, sigma_target)) is not None}
    if not choices:
        raise SizingError(f"no unit in the search meets sigma {sigma_target:.4f}")
    return choices


@dataclass
class Choice:
    """Unit per overdrive and cascode widths, which no switch width changes."""
    current: float
    sigma_target: float
    z: float
    transition_units: int
    ro_target: float
    z_target: float
    units: dict
    cascode_widths: list


def choose(limits_path, work, pelgrom, full_scale=FULL_SCALE, log=print):
    limits = spec_limits(limits_path)
    current = unit_current(full_scale)
    low, high, transition_units = worst_transition()
    z = yield_z()
    sigma_target = unit_sigma_target(limits["dnl"], z, transition_units)
    ro_inl, z_psrr = impedance_targets(limits)
    log(f"unit {current * 1e6:.3f} uA, worst step {low} to {high} ({transition_units} units), "
        f"z {z:.3f}, sigma target {sigma_target * 100:.3f} %")

    # UNIT
    units = choose_unit(pelgrom, sigma_target, current, Path(work))

    # CASCODE
    cascode_candidates = [(CASCODE_OVERDRIVE, length) for length in CASCODE_LENGTHS]
    cascode_widths = size_widths(cascode_candidates, current, "tt", Path(work) / "cascode_tt")
    return Choice(current, sigma_target, z, transition_units, ro_inl, z_psrr, units, cascode_widths)


def size(limits_path, work, pelgrom, amux_width=AMUX_WIDTH, switch_width=SWITCH_WIDTH_PER_UNIT,
         full_scale=FULL_SCALE, log=print, choice=None, jobs=2):
    """Largest unit overdrive, then shortest cascode, that fit the headroom at ss."""
    if choice is None:
        choice = choose(limits_path, work, pelgrom, full_scale, log)
    current = choice.current
    sigma_target, z, transition_units = choice.sigma_target, choice.z, choice.transition_units
    ro_inl, z_psrr = choice.ro_target, choice.z_target

    # HEADROOM BUDGET AT SS
    # The budget is held at the lowest drain of any cell, its switch drawn in halves. That is the
    # weight-1 cell, whose narrow halves need more gate drive than one wide device. The weight-8
    # drain with the switch as one device is kept as a figure for the whole-stack test.
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        weight_8 = pool.submit(amux_drain_volts, "ss", Path(work) / "amux_ss", amux_width=amux_width,
                               switch_width=switch_width, full_scale=full_scale)
        cells = {name: pool.submit(cell_drain_volts, name, Path(work) / f"cells_{name}", amux_width=amux_width,
                                   switch_width=switch_width, full_scale=full_scale)
                 for name in ("tt", "ss", "ff")}
        drain_ss = weight_8.result()
        drains = {name: future.result() for name, future in cells.items()}
    lowest_weight = min(drains["ss"], key=drains["ss"].get)
    lowest = drains["ss"][lowest_weight]
    log(f"cascode drain at ss {drain_ss:.3f} V with AMUX W {amux_width} um, switch {switch_width} um "
        f"a unit; lowest cell drain {lowest:.3f} V at weight {lowest_weight}")

    for overdrive in UNIT_OVERDRIVES:
        if overdrive not in choice.units:
            continue
        unit = choice.units[overdrive]
        node = unit["vdsat_ss"] + NODE_MARGIN

        # Every length is tried, because a short cascode sized at tt can need more Vdsat at ss
        # than the next longer one.
        def one(cascode):
            width, length = cascode
            return devices.stack((unit["w"], unit["l"]), (width, length), current, node, lowest, "ss",
                                 Path(work) / f"stack_{overdrive:.2f}_{length:.2f}")

        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            stacks = list(pool.map(one, zip(choice.cascode_widths, CASCODE_LENGTHS)))
        for (width, length), (unit_point, cascode_point, stack) in zip(
                zip(choice.cascode_widths, CASCODE_LENGTHS), stacks):
            headroom = lowest - unit_point.vdsat - cascode_point.vdsat
            log(f"  overdrive {overdrive:.2f}: unit {unit['w']}/{unit['l']}, cascode {width}/{length}, "
                f"headroom {headroom * 1e3:.0f} mV, Ro {stack['ro_dc'] / 1e6:.2f} M, "
                f"Z10M {stack['z_10meg'] / 1e6:.2f} M")
            if headroom_ok(headroom) and impedance_ok(stack["ro_dc"], stack["z_10meg"], ro_inl,
                                                     z_psrr * (1 + LAYOUT_Z_MARGIN)):
                figures = {
                    "unit_current_ua": current * 1e6, "z": z, "transition_units": transition_units,
                    "sigma_unit_target": sigma_target, "sigma_unit": unit["sigma"],
                    "sigma_unit_beta": pelgrom.sigma_beta(unit["w"], unit["l"]),
                    "sigma_dnl_lsb": unit["sigma"] * math.sqrt(transition_units),
                    "sigma_inl_lsb": unit["sigma"] * inl_sigma_factor(),
                    "ro_target_ohm": ro_inl, "z10m_target_ohm": z_psrr,
                    "ss_cascode_drain_v": drain_ss, "ss_node_v": node,
                    "ss_unit_vdsat_v": unit_point.vdsat, "ss_cascode_vdsat_v": cascode_point.vdsat,
                    "ss_headroom_v": drain_ss - unit_point.vdsat - cascode_point.vdsat,
                    "ss_lowest_drain_v": lowest, "ss_lowest_drain_weight": lowest_weight,
                    "ss_headroom_min_v": headroom,
                    "ss_ro_ohm": stack["ro_dc"], "ss_z10m_ohm": stack["z_10meg"],
                    "ss_vbn_v": stack["vbn"], "ss_vbc_v": stack["vbc"],
                }
                for name, point in unit["points"].items():
                    figures[f"{name}_unit_overdrive_v"] = point.overdrive
                    figures[f"{name}_unit_gm_over_id"] = point.gm_over_id
                    figures[f"{name}_sigma_unit"] = unit["sigmas"][name]
                for name in ("tt", "ff"):
                    drain = amux_drain_volts(name, Path(work) / f"amux_{name}", amux_width=amux_width,
                                             switch_width=switch_width, full_scale=full_scale)
                    point = unit["points"][name]
                    unit_point, cascode_point, other = devices.stack(
                        (unit["w"], unit["l"]), (width, length), current, point.vdsat + NODE_MARGIN,
                        drain, name, Path(work) / f"stack_{name}")
                    figures[f"{name}_cascode_drain_v"] = drain
                    figures[f"{name}_headroom_v"] = drain - unit_point.vdsat - cascode_point.vdsat
                    figures[f"{name}_headroom_min_v"] = (min(drains[name].values())
                                                        - unit_point.vdsat - cascode_point.vdsat)
                    figures[f"{name}_node_v"] = point.vdsat + NODE_MARGIN
                    figures[f"{name}_unit_vdsat_v"] = unit_point.vdsat
                    figures[f"{name}_cascode_vdsat_v"] = cascode_point.vdsat
                    figures[f"{name}_vbn_v"] = other["vbn"]
                    figures[f"{name}_vbc_v"] = other["vbc"]
                    figures[f"{name}_ro_ohm"] = other["ro_dc"]
                    figures[f"{name}_z10m_ohm"] = other["z_10meg"]
                return UnitSizes(unit["w"], unit["l"], overdrive, width, length, switch_width, figures)
    raise SizingError("no unit and cascode meet sigma, headroom and impedance together at ss")
