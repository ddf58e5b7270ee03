import importlib.util
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db

from kavit import spice
from kavit.sizing import devices, unit

ROOT = Path(__file__).resolve().parents[1]
SIZES = tomllib.loads((ROOT / "kavit" / "sizes.toml").read_text())
PIN = re.compile(r"^C \{(?:ipin|opin|iopin)\.sym\}.*\blab=(\w+)", re.M)


# LAYOUT READ BACK
def read_back(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def labels(layout, cell, layer):
    """The texts of one layer of a cell, as {text: point}."""
    return {shape.text.string: shape.text.trans.disp
            for shape in cell.shapes(layout.layer(*layer)).each() if shape.is_text()}


def under(metal, point):
    """The shapes of metal that a label at point sits on."""
    return metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))


def schematic_pins(schematic):
    """Labels of the ipin, opin and iopin symbols of an xschem schematic, in the order it lists them."""
    return PIN.findall(Path(schematic).read_text())


def trace_net(layers, cuts, seeds):
    """Every conductor joined to the seeds through the cuts.

    layers maps each conductor to its merged region, cuts is a list of (cut region, lower conductor,
    upper conductor) and seeds maps a conductor to the points whose shapes start the net.
    """
    net = {key: db.Region() for key in layers}
    for conductor, points in seeds.items():
        for point in points:
            net[conductor] += under(layers[conductor], point)

    while True:
        before = sum(region.count() for region in net.values())
        for cut, lower, upper in cuts:
            for here, there in ((lower, upper), (upper, lower)):
                touched = cut & net[here]
                net[there] = (net[there] + layers[there].interacting(touched)).merged()
        if sum(region.count() for region in net.values()) == before:
            return net


# STACK AT SS
def stack_operating_point(weight, switch_geometry, cascode_geometry, folder):
    """vcd, vdsat_unit, vdsat_cas and id_unit of load, AMUX, switch, cascode and units in one circuit at ss.

    The deck is written here and not with kavit.sizing.unit.drain_lines, so that it is a second
    simulation of the stack and not the sizing's own.
    """
    current = SIZES["unit_current_ua"] * 1e-6
    lines = devices.header(f"weight-{weight} stack at ss", "ss")
    lines += ["Vavdd avdd 0 {vdd}", "Vdvdd dvdd 0 {vdd}",
              f"Vbn vbn 0 {SIZES['ss_vbn_v']}", f"Vbc vbc 0 {SIZES['ss_vbc_v']}",
              f"Rload avdd out {unit.LOAD}",
              f"Xamux out dvdd sub 0 {spice.NFET} {devices.geometry(SIZES['amux_w'], SIZES['amux_l'])}",
              f"Isub sub 0 {1e-3 - weight * current}",
              f"Xswitch sub dvdd cd 0 {spice.NFET} {switch_geometry}",
              f"Xcas cd vbc x 0 {spice.NFET} {cascode_geometry}",
              f"Xunit x vbn 0 0 {spice.NFET} {devices.geometry(SIZES['unit_w'], SIZES['unit_l'])} m={weight}",
              ".control", "set num_threads=1", "op",
              *devices.probes("Xunit", "unit"), *devices.probes("Xcas", "cas"),
              "let vcd = v(cd)", "print vcd", "print vdsat_unit", "print vdsat_cas", "print id_unit",
              ".endc", ".end"]
    return spice.run("\n".join(lines) + "\n", folder, expect=("vcd", "vdsat_unit", "vdsat_cas", "id_unit"))


# PLANTED FAULTS
def patched_module(folder, relative, patch, name):
    """The module at relative (under the project's root) copied into folder, patched, and imported as name.

    The patch must apply exactly, with no offset and no fuzz, so that a drifting file is noticed."""
    target = Path(folder) / relative
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / relative, target)
    for options in (["--dry-run"], []):
        done = subprocess.run(["patch", "-p1", "--fuzz=0", *options, "-i", str(patch)], cwd=folder,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout
    spec = importlib.util.spec_from_file_location(name, target)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def says_test_bug(patch):
    """The lines before a patch's first file header say that it is a deliberate test bug."""
    lines = Path(patch).read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(("diff --git", "---")))
    return start > 0 and "deliberate test bug" in " ".join(lines[:start])
