"""Batch ngspice runs on the kit's models, one folder and one thread a run."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

KIT = "sky130A"
KIT_LIBRARY = "libs.tech/combined/sky130.lib.spice"

# name: (process, supply V, temperature C), as the specification's corners
CORNERS = {
    "tt": ("tt", 1.80, 27.0),
    "ss": ("ss", 1.62, 85.0),
    "ff": ("ff", 1.98, -40.0),
}

NFET = "sky130_fd_pr__nfet_01v8"
RUN_TIMEOUT_S = 900  # a hung run is a failure, never a pass

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SpiceError(RuntimeError):
    pass


def kit_library(kit=KIT):
    if kit != KIT:
        raise ValueError(f"unknown kit {kit!r}: kavit is drawn on {KIT} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / kit / KIT_LIBRARY
    if not path.is_file():
        raise SpiceError(f"model library not found: {path}")
    return path


def corner(name):
    if name not in CORNERS:
        raise ValueError(f"unknown corner {name!r}: expected one of {', '.join(CORNERS)}")
    return CORNERS[name]


def library_line(process, mismatch=False, kit=KIT):
    section = f"{process}_mm" if mismatch else process
    return f".lib {kit_library(kit)} {section}"


def device_name(instance):
    """The BSIM device inside a kit subcircuit instance, for @-probes."""
    return f"@m.{instance.lower()}.m{NFET}"


def run(deck, folder, expect=()):
    """Run one deck in its own folder; return the 'name = value' figures it printed."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)

    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"ngspice timed out after {RUN_TIMEOUT_S} s in {folder}") from exc
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} in {folder}:\n{output[-2000:]}")
    for line in output.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "could not find a valid modelname" in low:
            raise SpiceError(f"ngspice reported an error in {folder}: {line.strip()}")

    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in expect if name.lower() not in figures]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)} in {folder}")
    return figures


def read_columns(path, count):
    """Read a wrdata file written with wr_singlescale: scale then count columns."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SpiceError(f"unreadable data file {path}: {exc}") from exc
    if data.shape[1] != count + 1:
        raise SpiceError(f"{path} has {data.shape[1] - 1} data columns, expected {count}")
    return data[:, 0], data[:, 1:]
