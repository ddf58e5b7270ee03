"""Low-voltage cascode bias of the unit array."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from kavit import pdk, spice
from kavit.sizing import devices, unit
from kavit.sizing.unit import SizingError

SIZES_FILE = unit.SIZES_FILE
CORNERS = tuple(spice.CORNERS)
PFET = "sky130_fd_pr__pfet_01v8"

# The copy branch is one unit device alone, without its cascode, so that the bias has no state
# without current: with the cascode gate on VBC, VBC = 0 would stop every branch at once.
COPY_UNITS = 1
BRANCH_RATIO = 1            # VBC branch current over the copy's

# PFET MIRROR
PFET_LENGTH = 0.5
PFET_FINGER_WIDTH = 5.0
PFET_WIDTHS = (5.0, 10.0, 20.0, 40.0)
PFET_MARGIN = 0.100         # V of Vds above Vdsat at the mirror's output at ss

# BOTTOM DEVICE OF THE REPLICA
# Its gate is on VBC and it sits in triode under the diode-connected cascode replica. It takes the
# unit's length, so that its current factor follows the unit's over the corners. VBC falls as it
# widens, so a coarse search and then a fine one around the best coarse width find the best width.
BOTTOM_WIDTH_MIN = pdk.GATE_WIDTH
BOTTOM_WIDTH_MAX = 2.42
COARSE_STEP = 0.2
FINE_STEP = 0.01
VBC_TOLERANCE = 0.020       # V, worst corner against the unit sizing's VBC

# PLAIN DIODE, FOR COMPARISON ONLY
DIODE_WIDTH = pdk.GATE_WIDTH
DIODE_LENGTHS = tuple(round(0.5 + 0.05 * index, 2) for index in range(51))

# SUPPLY CURRENT
DVDD_PLACEHOLDER_MA = 0.3   # at 1.8 V, until the drivers and the clock buffer are characterised
SUPPLY_TARGET_MA = 3.0      # at tt, a quarter below the specification's 4 mA

INPUT_KEYS = ("unit_w", "unit_l", "cas_w", "cas_l", "ref_units", "unit_current_ua",
              *(f"{corner}_{name}" for corner in CORNERS for name in ("vbc_v", "node_v")))


# INPUTS
def check_inputs(inputs):
    """The unit sizing's figures that the mirror needs, checked."""
    missing = [key for key in INPUT_KEYS if key not in inputs]
    if missing:
        raise SizingError(f"sizes have no {', '.join(missing)}")
    for key in INPUT_KEYS:
        value = inputs[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{key} must be a number, got {value!r}")
        if key != "ref_units" and value <= 0:
            raise SizingError(f"{key} must be positive, got {value!r}")
    references = inputs["ref_units"]
    if references != int(references) or references < 1:
        raise SizingError(f"ref_units must be a whole number of at least 1, got {references!r}")
    return {**{key: float(inputs[key]) for key in INPUT_KEYS}, "ref_units": int(references)}


def read_inputs(path=SIZES_FILE):
    return check_inputs(unit.read_toml(path, "sizes file"))


def inputs_from(sizes):
    """Inputs from the unit sizing's result, for python -m kavit.sizing.

    Figures are rounded as the sizes file writes them, so that this and a run on the file agree.
    """
    figures = {name: float(f"{value:.6g}") for name, value in sizes.figures.items()}
    return check_inputs({**figures, "unit_w": sizes.unit_w, "unit_l": sizes.unit_l, "cas_w": sizes.cascode_w,
                         "cas_l": sizes.cascode_l, "ref_units": unit.REF_UNITS})


def reference_current(unit_current, ref_units):
    """IREF in A: the reference units each carry one unit current."""
    if isinstance(ref_units, bool) or ref_units != int(ref_units) or ref_units < 1:
        raise ValueError(f"reference units must be a whole number of at least 1, got {ref_units!r}")
    if not unit_current > 0:
        raise ValueError(f"unit current must be positive, got {unit_current!r}")
    return ref_units * unit_current


# SUPPLY CURRENT
def supply_current(vdd, iref, branches, full_scale=unit.FULL_SCALE, dvdd_placeholder_ma=DVDD_PLACEHOLDER_MA):
    """AVDD, DVDD and total in mA: both sub-DACs' full scale (outputs and dump), IREF, the mirror's branches.

    DVDD is the placeholder at 1.8 V scaled with the supply, as a C V f current is.
    """
    for name, value in (("supply", vdd), ("full scale", full_scale)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value!r}")
    for name, value in (("IREF", iref), ("mirror branches", branches), ("DVDD placeholder", dvdd_placeholder_ma)):
        if not value >= 0:
            raise ValueError(f"{name} must not be negative, got {value!r}")
    avdd = (2 * full_scale + iref + branches) * 1e3
    dvdd = dvdd_placeholder_ma * vdd / spice.CORNERS["tt"][1]
    return {"avdd": avdd, "dvdd": dvdd, "total": avdd + dvdd}


# DECK
def steps(low, high, step):
    count = round((high - low) / step)
    return tuple(round(low + step * index, 3) for index in range(count + 1))


def coarse_widths():
    return steps(BOTTOM_WIDTH_MIN, BOTTOM_WIDTH_MAX, COARSE_STEP)


def fine_widths(middle):
    low = max(BOTTOM_WIDTH_MIN, round(middle - COARSE_STEP, 3))
    high = min(BOTTOM_WIDTH_MAX, round(middle + COARSE_STEP, 3))
    return steps(low, high, FINE_STEP)


def pfet_geometry(width, length=PFET_LENGTH):
    """A pfet as its drawn fingers, each a device of its own (m), as Magic extracts them."""
    fingers = round(width / PFET_FINGER_WIDTH)
    return f"{devices.geometry(PFET_FINGER_WIDTH, length)} m={fingers}"


def mirror_lines(tag, inputs, pfet_width, bottom_width):
    current = inputs["unit_current_ua"] * 1e-6
    unit_size = devices.geometry(inputs["unit_w"], inputs["unit_l"])
    cascode_size = devices.geometry(inputs["cas_w"], inputs["cas_l"])
    branch = BRANCH_RATIO * COPY_UNITS
    return [
        # Reference stacks of the array, REF tied to VBN
        f"Iref{tag} avdd vbn{tag} {reference_current(current, inputs['ref_units'])}",
        f"Xcas{tag} vbn{tag} vbc{tag} x{tag} 0 {spice.NFET} {cascode_size} m={inputs['ref_units']}",
        f"Xunit{tag} x{tag} vbn{tag} 0 0 {spice.NFET} {unit_size} m={inputs['ref_units']}",
        # Copy into the pfet diode
        f"Xcopy{tag} p{tag} vbn{tag} 0 0 {spice.NFET} {unit_size} m={COPY_UNITS}",
        f"Xdiode{tag} p{tag} p{tag} avdd avdd {PFET} {pfet_geometry(pfet_width * COPY_UNITS)}",
        # Pfet source into the replica
        f"Xsource{tag} vbc{tag} p{tag} avdd avdd {PFET} {pfet_geometry(pfet_width * branch)}",
        f"Xtop{tag} vbc{tag} vbc{tag} y{tag} 0 {spice.NFET} {cascode_size} m={branch}",
        f"Xbottom{tag} y{tag} vbc{tag} 0 0 {spice.NFET} {devices.geometry(bottom_width * branch, inputs['unit_l'])}",
    ]


MIRROR_PROBES = {
    "vbc": "v(vbc{tag})", "vbn": "v(vbn{tag})", "node": "v(x{tag})", "replica": "v(y{tag})",
    "copy": "@m.xcopy{tag}.m" + spice.NFET + "[id]", "branch": "@m.xtop{tag}.m" + spice.NFET + "[id]",
    "pfet_vds": "@m.xsource{tag}.m" + PFET + "[vds]", "pfet_vdsat": "@m.xsource{tag}.m" + PFET + "[vdsat]",
}


def deck(inputs, corner, candidates, diodes=False):
    """One deck of whole mirrors, one for each (pfet width, bottom width); with diodes, the pfet pairs and plain diodes."""
    process, vdd, temp = spice.corner(corner)
    lines = [f"cascode mirror candidates at {corner}", spice.library_line(process), f".temp {temp}",
             f"Vavdd avdd 0 {vdd}"]
    control = [".control", "set num_threads=1", "op"]
    names = []
    for index, (pfet, bottom) in enumerate(candidates):
        tag = f"_{index}"
        lines += mirror_lines(tag, inputs, pfet, bottom)
        for name, probe in MIRROR_PROBES.items():
            control.append(f"let {name}{tag} = {probe.format(tag=tag)}")
            names.append(f"{name}{tag}")
    current = inputs["unit_current_ua"] * 1e-6 * BRANCH_RATIO * COPY_UNITS
    for index, width in enumerate(PFET_WIDTHS if diodes else ()):
        lines += [f"Ipfet_{index} pd_{index} 0 {current}",
                  f"Xpd_{index} pd_{index} pd_{index} avdd avdd {PFET} {pfet_geometry(width)}",
                  f"Xps_{index} ps_{index} pd_{index} avdd avdd {PFET} {pfet_geometry(width)}",
                  f"Vps_{index} ps_{index} 0 {inputs[f'{corner}_vbc_v'] + VBC_TOLERANCE}"]
        device = f"@m.xps_{index}.m{PFET}"
        control.append(f"let pfet_margin_{index} = abs({device}[vds]) - abs({device}[vdsat])")
        names.append(f"pfet_margin_{index}")
    for index, length in enumerate(DIODE_LENGTHS if diodes else ()):
        lines += [f"Idiode_{index} avdd vd_{index} {current}",
                  f"Xplain_{index} vd_{index} vd_{index} 0 0 {spice.NFET} {devices.geometry(DIODE_WIDTH, length)}"]
        control.append(f"let diode_{index} = v(vd_{index})")
        names.append(f"diode_{index}")
    control += [f"print {name}" for name in names]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n", names


def simulate(inputs, folder, candidates, diodes=False, jobs=2):
    def one(corner):
        text, names = deck(inputs, corner, candidates, diodes)
        return spice.run(text, Path(folder) / corner, expect=names)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(zip(CORNERS, pool.map(one, CORNERS)))


# CHOICE
@dataclass
class Mirror:
    sizes: dict
    figures: dict = field(default_factory=dict)


def vbc_error(figures, inputs, index):
    """Worst corner's VBC error in V, signed, against the unit sizing's VBC."""
    errors = [figures[corner][f"vbc_{index}"] - inputs[f"{corner}_vbc_v"] for corner in CORNERS]
    return max(errors, key=abs)


def pfet_margin(figures, index, corner="ss"):
    return abs(figures[corner][f"pfet_vds_{index}"]) - abs(figures[corner][f"pfet_vdsat_{index}"])


def best_of(figures, inputs, indices):
    return min(indices, key=lambda index: abs(vbc_error(figures, inputs, index)))


def pick_pfet(figures):
    """Narrowest pfet that keeps its margin at ss with its drain at the highest VBC that the search accepts."""
    for index, pfet in enumerate(PFET_WIDTHS):
        if figures["ss"][f"pfet_margin_{index}"] >= PFET_MARGIN:
            return pfet
    raise SizingError(f"no pfet of {', '.join(map(str, PFET_WIDTHS))} um keeps {PFET_MARGIN * 1e3:.0f} mV "
                      f"above its Vdsat at ss")


def pick_bottom(figures, inputs, candidates):
    best = best_of(figures, inputs, range(len(candidates)))
    bottom = candidates[best][1]
    if bottom in (BOTTOM_WIDTH_MIN, BOTTOM_WIDTH_MAX):
        raise SizingError(f"the best bottom width {bottom} um lies on the edge of the search "
                          f"({BOTTOM_WIDTH_MIN} to {BOTTOM_WIDTH_MAX} um)")
    error = vbc_error(figures, inputs, best)
    if abs(error) > VBC_TOLERANCE:
        raise SizingError(f"VBC misses the unit sizing's by {error * 1e3:.0f} mV at the worst corner, "
                          f"more than {VBC_TOLERANCE * 1e3:.0f} mV")
    return best


def plain_diode(figures, inputs):
    """The plain diode's length that meets VBC at tt, and its VBC at every corner."""
    best = min(range(len(DIODE_LENGTHS)), key=lambda index: abs(figures["tt"][f"diode_{index}"] - inputs["tt_vbc_v"]))
    return DIODE_LENGTHS[best], {corner: figures[corner][f"diode_{best}"] for corner in CORNERS}


def size(inputs, work="build/sizing", jobs=2, log=print):
    inputs = check_inputs(inputs)
    current = inputs["unit_current_ua"] * 1e-6
    iref = reference_current(current, inputs["ref_units"])

    # PFETS, PLAIN DIODE, COARSE SEARCH
    figures = simulate(inputs, Path(work) / "mirror_pfet", [], diodes=True, jobs=jobs)
    pfet = pick_pfet(figures)
    diode_length, diode = plain_diode(figures, inputs)
    coarse = [(pfet, bottom) for bottom in coarse_widths()]
    figures = simulate(inputs, Path(work) / "mirror_coarse", coarse, jobs=jobs)
    middle = coarse[best_of(figures, inputs, range(len(coarse)))][1]

    # FINE: the chosen pfet
    fine = [(pfet, bottom) for bottom in fine_widths(middle)]
    figures = simulate(inputs, Path(work) / "mirror_fine", fine, jobs=jobs)
    best = pick_bottom(figures, inputs, fine)
    bottom = fine[best][1]
    if pfet_margin(figures, best) < PFET_MARGIN:
        raise SizingError(f"the {pfet} um pfet keeps only {pfet_margin(figures, best) * 1e3:.0f} mV above its "
                          f"Vdsat at ss with the {bottom} um bottom device")

    sizes = {"mirror_pfet_w": pfet, "mirror_pfet_l": PFET_LENGTH, "mirror_pfet_nf": round(pfet / PFET_FINGER_WIDTH),
             "mirror_bottom_w": bottom, "mirror_bottom_l": inputs["unit_l"]}
    result = {"iref_ua": iref * 1e6, "mirror_copy_units": COPY_UNITS, "mirror_branch_ratio": BRANCH_RATIO}
    for corner in CORNERS:
        values = figures[corner]
        branches = values[f"copy_{best}"] + values[f"branch_{best}"]
        supply = supply_current(spice.CORNERS[corner][1], iref, branches)
        result.update({
            f"{corner}_mirror_vbc_v": values[f"vbc_{best}"],
            f"{corner}_mirror_vbn_v": values[f"vbn_{best}"],
            f"{corner}_mirror_node_v": values[f"node_{best}"],
            f"{corner}_mirror_replica_node_v": values[f"replica_{best}"],
            f"{corner}_mirror_copy_ua": values[f"copy_{best}"] * 1e6,
            f"{corner}_mirror_branch_ua": values[f"branch_{best}"] * 1e6,
            f"{corner}_mirror_pfet_margin_v": pfet_margin(figures, best, corner),
            f"{corner}_plain_diode_vbc_v": diode[corner],
            f"{corner}_avdd_ma": supply["avdd"],
            f"{corner}_dvdd_ma": supply["dvdd"],
            f"{corner}_supply_ma": supply["total"],
        })
        log(f"{corner}: VBC {values[f'vbc_{best}']:.3f} V against {inputs[f'{corner}_vbc_v']:.3f} V, "
            f"node {values[f'node_{best}']:.3f} V against {inputs[f'{corner}_node_v']:.3f} V, "
            f"plain diode {diode[corner]:.3f} V, supply {supply['total']:.3f} mA")
    result.update({"plain_diode_w": DIODE_WIDTH, "plain_diode_l": diode_length, "dvdd_placeholder_ma": DVDD_PLACEHOLDER_MA})
    if result["tt_supply_ma"] > SUPPLY_TARGET_MA:
        raise SizingError(f"supply current at tt is {result['tt_supply_ma']:.3f} mA, over {SUPPLY_TARGET_MA} mA")
    return Mirror(sizes, result)


# NETLIST CHECK
def netlist_deck(mirror_netlist, unit_netlist, inputs, corner):
    """The mirror's netlist with the reference units as kavit_unit_source instances, REF on VBN, IREF ideal."""
    for path in (mirror_netlist, unit_netlist):
        if not Path(path).is_file():
            raise SizingError(f"netlist not found: {path}")
    process, vdd, temp = spice.corner(corner)
    iref = reference_current(inputs["unit_current_ua"] * 1e-6, inputs["ref_units"])
    lines = [f"cascode mirror {Path(mirror_netlist).name} at {corner}", spice.library_line(process),
             f".include {Path(unit_netlist).resolve()}", f".include {Path(mirror_netlist).resolve()}",
             f".temp {temp}", f"Vavdd avdd 0 {vdd}", f"Iref avdd vbn {iref}",
             *[f"Xref{index} vbn vbn vbc 0 kavit_unit_source" for index in range(inputs["ref_units"])],
             "Xmirror vbn vbc avdd 0 kavit_cascode_mirror",
             ".control", "set num_threads=1", "op",
             "let vbc = v(vbc)", "let vbn = v(vbn)", "let node = v(xref0.x)", "let avdd_ua = -i(vavdd) * 1e6",
             "print vbc vbn node avdd_ua", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_netlist(mirror_netlist, unit_netlist, inputs, work, jobs=2):
    """VBC, VBN, the reference units' node and the AVDD current (IREF included) at every corner."""
    inputs = check_inputs(inputs)

    def one(corner):
        deck_text = netlist_deck(mirror_netlist, unit_netlist, inputs, corner)
        return spice.run(deck_text, Path(work) / corner, expect=("vbc", "vbn", "node", "avdd_ua"))

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(zip(CORNERS, pool.map(one, CORNERS)))


# SIZES FILE LINES
def size_lines(mirror):
    return [f"{name} = {value}\n" for name, value in mirror.sizes.items()]


def figure_lines(mirror):
    return [f"{name} = {value:.6g}\n" for name, value in mirror.figures.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kavit.sizing.mirror")
    parser.add_argument("--sizes", default=str(SIZES_FILE))
    parser.add_argument("--work", default="build/sizing")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--check", metavar="NETLIST", help="run this netlist of the mirror instead of the sizing")
    parser.add_argument("--unit", default="build/netlist/kavit_unit_source.spice")
    args = parser.parse_args(argv)
    try:
        inputs = read_inputs(args.sizes)
        if args.check:
            figures = check_netlist(args.check, args.unit, inputs, Path(args.work) / "mirror_check", args.jobs)
            for corner, values in figures.items():
                print(f"{corner}: VBC {values['vbc']:.4f} V (sizing {inputs[f'{corner}_vbc_v']:.4f} V), "
                      f"VBN {values['vbn']:.4f} V, node {values['node']:.4f} V "
                      f"(sizing {inputs[f'{corner}_node_v']:.4f} V), AVDD {values['avdd_ua']:.2f} uA")
            return 0
        mirror = size(inputs, args.work, args.jobs)
    except (spice.SpiceError, SizingError, ValueError) as exc:
        print(f"mirror sizing failed: {exc}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(size_lines(mirror) + figure_lines(mirror)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
