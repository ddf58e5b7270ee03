import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kavit import pdk, spice
from kavit.sizing import devices, unit
from kavit.sizing.unit import SizingError

PERIOD = 4e-9               # s, Ts at 250 MS/s
STEP_LSB = 63               # full-scale step
TARGET_LSB = 0.05           # first-order error left at the end of Ts/2
SETTLE_LSB = 0.5            # error of the settling row
WEIGHTS = (1, 2, 4, 8)
CELLS = {8: 7, 4: 1, 2: 1, 1: 1}    # cells of each weight on one output line
WIDTH_MIN = 2 * pdk.GATE_WIDTH      # a weight-1 switch is two halves
WIDTH_STEP = 0.01
CANDIDATES = (0.84, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0)
CORNERS = tuple(spice.CORNERS)
PASSES = 3
CURRENT_TOLERANCE = 0.05    # cell current against w units in the settling deck

# 1 dB power-loss point of the settling pulse
CHECK_FREQUENCY = 0.26      # f0 / fs
CHECK_TAU = 0.3             # tau / Ts

# PROBES
SWITCH_PROBES = ("gm", "gmbs", "gds", "css", "cgso", "capbs", "cdd", "cgdo", "capbd")
OFF_PROBES = ("css", "cgso", "capbs", "cdd", "cgdo", "capbd")
CASCODE_PROBES = ("gm", "gmbs", "gds", "css", "cgso", "capbs", "cdd", "cgdo", "capbd", "vdsat")
UNIT_PROBES = ("id", "cdd", "cgdo", "capbd")
AMUX_PROBES = ("gm", "gmbs", "gds", "css", "cgso", "capbs")


# CHECKS
def check_weight(weight):
    if weight not in WEIGHTS or isinstance(weight, bool):
        raise ValueError(f"unknown cell weight {weight!r}: expected one of {', '.join(map(str, WEIGHTS))}")
    return int(weight)


def check_width(width):
    """A switch width a unit, in um, that the quad can draw."""
    if not isinstance(width, (int, float)) or isinstance(width, bool):
        raise ValueError(f"switch width must be a number of um, got {width!r}")
    if width < WIDTH_MIN - 1e-9:
        raise ValueError(f"switch width {width} um a unit is below {WIDTH_MIN} um, "
                         f"two halves of {pdk.GATE_WIDTH} um (difftap.2)")
    if abs(width / WIDTH_STEP - round(width / WIDTH_STEP)) > 1e-6:
        raise ValueError(f"switch width {width} um a unit is off the {WIDTH_STEP} um grid of the search")
    return width


def check_timing(tau, period):
    if not tau > 0:
        raise ValueError(f"time constant must be positive, got {tau!r} s")
    if not period > 0:
        raise ValueError(f"sample period must be positive, got {period!r} s")


# SETTLING PULSE
def settling_error(tau, period=PERIOD, step=STEP_LSB):
    """Error left of a step when the sub-DAC reaches the output, Ts/2 after its data changed."""
    check_timing(tau, period)
    if not step > 0:
        raise ValueError(f"step must be positive, got {step!r} LSB")
    return step * math.exp(-(period / 2) / tau)


def settle_time(tau, step=STEP_LSB, limit=SETTLE_LSB):
    if not tau > 0:
        raise ValueError(f"time constant must be positive, got {tau!r} s")
    if not 0 < limit < step:
        raise ValueError(f"settling limit must lie between 0 and the step, got {limit!r} LSB")
    return tau * math.log(step / limit)


def error_ok(error, target=TARGET_LSB):
    return error <= target


def pulse_terms(frequency, tau, period=PERIOD):
    """sinc(f / fs) and fs M(f) P(f) of K0 with no data timing error (c+ = 2 on both sub-DACs).

    Equations (13a), (15) and (16) of "Analysis and Calibration for Wideband Times-2 Interleaved
    Current-Steering DACs", Section V-A.
    """
    check_timing(tau, period)
    rate = 1 / period
    if not 0 < frequency < rate:
        raise ValueError(f"tone frequency must lie between 0 and fs, got {frequency!r} Hz")
    m = 2 * np.sin(2 * np.pi * frequency * period) * np.exp(-1j * (2 * np.pi * frequency * period + np.pi / 2))
    s = 1 / tau + 2j * np.pi * frequency

    # 2 exp(-Ts/tau) sinh(Ts s / 2) / s, written so that a short tau cannot overflow
    phase = 1j * np.pi * frequency * period
    p = (np.exp(-period / (2 * tau) + phase) - np.exp(-3 * period / (2 * tau) - phase)) / s
    return np.sinc(frequency * period), rate * m * p


def power_loss_db(frequency, tau, period=PERIOD):
    """Tone power at f0 with settling, against the sinc alone."""
    sinc, pulse = pulse_terms(frequency, tau, period)
    return float(20 * np.log10(abs(sinc + pulse) / abs(sinc)))


def pulse_db(frequency, tau, period=PERIOD):
    """The settling term against the sinc, for a tau whose loss rounds to nothing."""
    sinc, pulse = pulse_terms(frequency, tau, period)
    return float(20 * np.log10(abs(pulse) / abs(sinc)))


# NODES
@dataclass
class Node:
    resistance: float       # ohm
    capacitance: float      # F

    @property
    def tau(self):
        return self.resistance * self.capacitance


def source_capacitance(probe):
    return probe["css"] + probe["cgso"] + probe["capbs"]


def drain_capacitance(probe):
    return probe["cdd"] + probe["cgdo"] + probe["capbd"]


def source_resistance(probe, load=0.0):
    """Looking into the source, with `load` ohm on the drain."""
    conductance = probe["gm"] + probe["gmbs"] + probe["gds"]
    if not conductance > 0:
        raise SizingError(f"a device conducts nothing at its source (gm + gmbs + gds = {conductance})")
    return (1 + probe["gds"] * load) / conductance


def cascode_share(cascode, below):
    """Part of the capacitance under the cascode that its drain sees, gds / (gm + gmbs + gds)."""
    return cascode["gds"] / (cascode["gm"] + cascode["gmbs"] + cascode["gds"]) * below


def common_source(on, off, cascode, unit_drain):
    """Cascode drains, both switch sources and the on switch's gate, through the on switch.

    The node under the cascode moves by gds / (gm + gmbs + gds) of the common source, and that
    share of its capacitance is added. It is a tenth or more near the edge of saturation at ss.
    """
    below = source_capacitance(cascode) + drain_capacitance(unit_drain)
    capacitance = (source_capacitance(on) + source_capacitance(off) + drain_capacitance(cascode)
                   + cascode_share(cascode, below))
    return Node(source_resistance(on), capacitance)


def output_line(amux_on, amux_off, drains, load=unit.LOAD):
    """Switch drains and both AMUX sources on one line of a sub-DAC, through the AMUX."""
    capacitance = source_capacitance(amux_on) + source_capacitance(amux_off) + sum(drains)
    return Node(source_resistance(amux_on, load), capacitance)


# DECK
def cell_lines(tag, weight, width, sizes, amux_width=unit.AMUX_WIDTH, full_scale=unit.FULL_SCALE):
    """A cell of `weight` behind the AMUX, the whole full scale through one AMUX switch."""
    weight = check_weight(weight)
    current = unit.unit_current(full_scale)
    amux = devices.geometry(amux_width, unit.AMUX_LENGTH)
    switch = unit.switch_geometry(width, weight, unit.SWITCH_LENGTH)
    return [f"Rload{tag} avdd out{tag} {unit.LOAD}",
            f"Rdump{tag} avdd dump{tag} {unit.LOAD}",
            f"Xamux{tag} out{tag} dvdd line{tag} 0 {spice.NFET} {amux}",
            f"Xidle{tag} dump{tag} 0 line{tag} 0 {spice.NFET} {amux}",
            f"Irest{tag} line{tag} 0 {full_scale - weight * current}",
            f"Xon{tag} line{tag} dvdd cs{tag} 0 {spice.NFET} {switch}",
            # the off switch's drain sits on the other line, which follows this one at DC
            f"Eother{tag} other{tag} 0 line{tag} 0 1",
            f"Xoff{tag} other{tag} 0 cs{tag} 0 {spice.NFET} {switch}",
            f"Xcas{tag} cs{tag} vbc x{tag} 0 {spice.NFET} "
            f"{devices.geometry(sizes.cascode_w, sizes.cascode_l)} m={weight}",
            f"Xunit{tag} x{tag} vbn 0 0 {spice.NFET} {devices.geometry(sizes.unit_w, sizes.unit_l)} m={weight}"]


def bound_lines(tag, width, source_volts, line_tag, full_scale=unit.FULL_SCALE):
    """A weight-8 switch whose gate is servoed to carry eight units, source held, drain on the line."""
    current = unit.unit_current(full_scale)
    switch = unit.switch_geometry(width, 8, unit.SWITCH_LENGTH)
    return [f"Ebound{tag} drain{tag} 0 line{line_tag} 0 1",
            f"Xbound{tag} drain{tag} gate{tag} source{tag} 0 {spice.NFET} {switch}",
            f"Vbound{tag} source{tag} 0 {source_volts}",
            f"Ibound{tag} 0 gate{tag} {8 * current}",
            f"Fbound{tag} gate{tag} 0 Vbound{tag} 1"]


def probe_lines(instance, prefix, names):
    device = spice.device_name(instance)
    return [f"let {prefix}_{name} = {device}[{name}]" for name in names], [f"{prefix}_{name}" for name in names]


def corner_figures(sizes, corner):
    figures = sizes.figures
    keys = [f"{corner}_vbn_v", f"{corner}_vbc_v", f"{corner}_unit_vdsat_v", f"{corner}_cascode_vdsat_v"]
    missing = [key for key in keys if key not in figures]
    if missing:
        raise SizingError(f"unit sizes lack {', '.join(missing)}")
    return figures[keys[0]], figures[keys[1]], figures[keys[2]] + figures[keys[3]]


def deck(sizes, widths, corner, amux_width=unit.AMUX_WIDTH, full_scale=unit.FULL_SCALE):
    vbn, vbc, lowest_drain = corner_figures(sizes, corner)
    lines = devices.header(f"switch pair settling at {corner}", corner)
    lines += ["Vavdd avdd 0 {vdd}", "Vdvdd dvdd 0 {vdd}", f"Vbn vbn 0 {vbn}", f"Vbc vbc 0 {vbc}"]
    control, names = [], []
    for index, width in enumerate(widths):
        for weight in WEIGHTS:
            tag = f"c{index}w{weight}"
            lines += cell_lines(tag, weight, width, sizes, amux_width, full_scale)
            for role, names_of_role in (("on", SWITCH_PROBES), ("off", OFF_PROBES), ("cas", CASCODE_PROBES),
                                        ("unit", UNIT_PROBES)):
                lets, printed = probe_lines(f"X{role}{tag}", f"{tag}_{role}", names_of_role)
                control += lets
                names += printed
            control += [f"let {tag}_vcs = v(cs{tag})", f"let {tag}_vline = v(line{tag})"]
            names += [f"{tag}_vcs", f"{tag}_vline"]
        tag = f"c{index}w8"
        for role, instance, names_of_role in (("amux", f"Xamux{tag}", AMUX_PROBES),
                                              ("idle", f"Xidle{tag}", AMUX_PROBES[3:])):
            lets, printed = probe_lines(instance, f"c{index}_{role}", names_of_role)
            control += lets
            names += printed
        lines += bound_lines(f"c{index}", width, lowest_drain, tag, full_scale)
        control.append(f"let c{index}_gate = v(gatec{index})")
        names.append(f"c{index}_gate")
    prints = [f"print {' '.join(names[start:start + 8])}" for start in range(0, len(names), 8)]
    lines += [".control", "set num_threads=1", "op", *control, *prints, ".endc", ".end"]
    return "\n".join(lines) + "\n", names


# SEARCH
@dataclass
class Candidate:
    width: float
    taus: dict                  # s, worst weight at each corner
    headroom: float             # V at ss, lowest cell
    details: dict = field(default_factory=dict)
    impedance: bool = True      # the unit and cascode still meet Ro and the 10 MHz impedance at ss

    @property
    def corner(self):
        return max(self.taus, key=self.taus.get)

    @property
    def tau(self):
        return max(self.taus.values())

    @property
    def error(self):
        return settling_error(self.tau)


def check_cell_current(current, weight, corner, full_scale=unit.FULL_SCALE):
    expected = weight * unit.unit_current(full_scale)
    if abs(current / expected - 1) > CURRENT_TOLERANCE:
        raise SizingError(f"weight-{weight} cell carries {current * 1e6:.2f} uA at {corner}, "
                          f"not {expected * 1e6:.2f} uA: VBN and VBC do not fit this stack")
    return current


def group(figures, prefix):
    start = len(prefix) + 1
    return {name[start:]: value for name, value in figures.items() if name.startswith(prefix + "_")}


def evaluate(figures, index, corner, sizes, full_scale=unit.FULL_SCALE):
    """Both time constants of every weight, the line shared, from one corner's operating points."""
    for weight in WEIGHTS:
        check_cell_current(figures[f"c{index}w{weight}_unit_id"], weight, corner, full_scale)
    on = {weight: group(figures, f"c{index}w{weight}_on") for weight in WEIGHTS}
    off = {weight: group(figures, f"c{index}w{weight}_off") for weight in WEIGHTS}
    cascode = {weight: group(figures, f"c{index}w{weight}_cas") for weight in WEIGHTS}
    units = {weight: group(figures, f"c{index}w{weight}_unit") for weight in WEIGHTS}

    # every cell's drain as the larger of its on and off switch
    drains = [count * max(drain_capacitance(on[weight]), drain_capacitance(off[weight]))
              for weight, count in CELLS.items()]
    line = output_line(group(figures, f"c{index}_amux"), group(figures, f"c{index}_idle"), drains)
    sources = {weight: common_source(on[weight], off[weight], cascode[weight], units[weight])
               for weight in WEIGHTS}
    taus = {weight: sources[weight].tau + line.tau for weight in WEIGHTS}
    worst = max(taus, key=taus.get)
    headrooms = {weight: figures[f"c{index}w{weight}_vcs"] - sizes.figures[f"{corner}_unit_vdsat_v"]
                 - cascode[weight]["vdsat"] for weight in WEIGHTS}
    lowest = min(headrooms, key=headrooms.get)
    return {"tau": taus[worst], "weight": worst, "line": line, "source": sources[worst],
            "line_volts": figures[f"c{index}w8_vline"], "headroom": headrooms[lowest],
            "drain": figures[f"c{index}w{lowest}_vcs"],
            "headroom_weight": lowest, "gate": figures[f"c{index}_gate"]}


def pick(candidates, target=TARGET_LSB):
    """The width of least worst-corner error among those that keep the headroom and the impedance at ss."""
    passing = [candidate for candidate in candidates
               if unit.headroom_ok(candidate.headroom) and candidate.impedance]
    if not passing:
        raise SizingError(f"no switch width keeps {unit.HEADROOM_MIN * 1e3:.0f} mV of headroom "
                          f"and the impedance targets at ss")
    best = min(passing, key=lambda candidate: (candidate.error, candidate.width))
    if not error_ok(best.error, target):
        raise SizingError(f"no switch width settles a {STEP_LSB} LSB step to {target} LSB in Ts/2: "
                          f"best is {best.width} um a unit with {best.error:.3g} LSB "
                          f"(tau {best.tau * 1e12:.1f} ps at {best.corner})")
    return best


def search(sizes, work, widths=CANDIDATES, amux_width=unit.AMUX_WIDTH, jobs=2, full_scale=unit.FULL_SCALE):
    widths = [check_width(width) for width in widths]

    def one(corner):
        text, names = deck(sizes, widths, corner, amux_width, full_scale)
        return corner, spice.run(text, Path(work) / f"switch_{corner}", expect=names)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        figures = dict(pool.map(one, CORNERS))
    details = [{corner: evaluate(figures[corner], index, corner, sizes, full_scale) for corner in CORNERS}
               for index in range(len(widths))]

    # A narrower switch lowers the drain, and the stack must still meet both impedance targets there
    def stack(index):
        return devices.stack((sizes.unit_w, sizes.unit_l), (sizes.cascode_w, sizes.cascode_l),
                             unit.unit_current(full_scale), sizes.figures["ss_node_v"],
                             details[index]["ss"]["drain"], "ss", Path(work) / f"switch_stack_{index}")[2]

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        stacks = list(pool.map(stack, range(len(widths))))
    candidates = []
    for index, width in enumerate(widths):
        impedance = unit.impedance_ok(stacks[index]["ro_dc"], stacks[index]["z_10meg"],
                                      sizes.figures["ro_target_ohm"],
                                      sizes.figures["z10m_target_ohm"] * (1 + unit.LAYOUT_Z_MARGIN))
        candidates.append(Candidate(width, {corner: details[index][corner]["tau"] for corner in CORNERS},
                                    details[index]["ss"]["headroom"], details[index], impedance))
    return candidates


def figures_of(best):
    figures = {"switch_target_lsb": TARGET_LSB, "switch_margin_ns": PERIOD / 2 * 1e9}
    for corner in CORNERS:
        detail = best.details[corner]
        figures[f"{corner}_switch_tau_ps"] = detail["tau"] * 1e12
        figures[f"{corner}_switch_worst_weight"] = detail["weight"]
        figures[f"{corner}_switch_source_tau_ps"] = detail["source"].tau * 1e12
        figures[f"{corner}_switch_source_ohm"] = detail["source"].resistance
        figures[f"{corner}_switch_source_ff"] = detail["source"].capacitance * 1e15
        figures[f"{corner}_switch_line_tau_ps"] = detail["line"].tau * 1e12
        figures[f"{corner}_switch_line_ohm"] = detail["line"].resistance
        figures[f"{corner}_switch_line_ff"] = detail["line"].capacitance * 1e15
        figures[f"{corner}_switch_line_v"] = detail["line_volts"]
    figures["switch_error_lsb"] = best.error
    figures["switch_settle_ns"] = settle_time(best.tau) * 1e9
    for corner in CORNERS:
        figures[f"{corner}_gate_min_v"] = best.details[corner]["gate"]
    figures["power_loss_check_db"] = power_loss_db(CHECK_FREQUENCY / PERIOD, CHECK_TAU * PERIOD)
    figures["switch_power_loss_db"] = power_loss_db(CHECK_FREQUENCY / PERIOD, best.tau)
    figures["switch_pulse_db"] = pulse_db(CHECK_FREQUENCY / PERIOD, best.tau)
    return figures


@dataclass
class SwitchSizes:
    width: float                # um a unit
    length: float
    passes: int
    figures: dict


def size(limits_path, work, pelgrom, amux_width=unit.AMUX_WIDTH, jobs=2, log=print):
    """Unit, cascode and switch together, until the switch width the headroom used is the one chosen."""
    choice = unit.choose(limits_path, work, pelgrom, log=log)

    # The first pass takes the widest switch, which leaves the most headroom, so the unit is the
    # smallest that any switch allows. The search then picks the switch within what that unit leaves.
    width = max(CANDIDATES)
    for index in range(PASSES):
        folder = Path(work) / f"pass_{index}"
        sizes = unit.size(limits_path, folder, pelgrom, amux_width=amux_width, switch_width=width,
                          log=log, choice=choice, jobs=jobs)
        candidates = search(sizes, folder, amux_width=amux_width, jobs=jobs)
        for candidate in candidates:
            log(f"  switch {candidate.width:.2f} um: tau {candidate.tau * 1e12:.1f} ps at {candidate.corner}, "
                f"error {candidate.error:.3g} LSB, headroom {candidate.headroom * 1e3:.0f} mV "
                f"at weight {candidate.details['ss']['headroom_weight']}"
                f"{'' if candidate.impedance else ', impedance short'}")
        best = pick(candidates)
        log(f"pass {index}: unit {sizes.unit_w}/{sizes.unit_l}, cascode {sizes.cascode_w}/{sizes.cascode_l} "
            f"with the switch at {width} um; search picks {best.width} um")
        if best.width == width:
            figures = {**figures_of(best), "switch_passes": index + 1}
            return sizes, SwitchSizes(best.width, unit.SWITCH_LENGTH, index + 1, figures)
        width = best.width
    raise SizingError(f"switch width still moved after {PASSES} passes (last {width} um a unit)")
