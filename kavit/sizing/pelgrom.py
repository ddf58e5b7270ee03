"""Pelgrom coefficients of nfet_01v8 from the kit's mismatch models."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kavit import spice

# W, L in um, near the unit source's own size
SIZES = ((2.0, 2.0), (4.0, 2.0), (4.0, 4.0), (8.0, 4.0))
SAMPLES = 200          # devices a size, each its own mismatch draw
SEED = 11
GATE_VOLTS = (0.9, 1.0, 1.1)
DRAIN_VOLTS = 1.2


@dataclass
class SizeResult:
    width: float
    length: float
    samples: int
    sigma_vth: float        # V, one device
    sigma_beta: float       # relative, one device
    mean_vth: float
    mean_beta: float


@dataclass
class Pelgrom:
    a_vth: float            # V um, one device: sigma = a_vth / sqrt(W L)
    a_beta: float           # um, relative, one device
    sizes: list
    seed: int
    corner: str

    @property
    def a_vth_pair(self):
        return self.a_vth * np.sqrt(2.0)

    def sigma_vth(self, width, length):
        if width <= 0 or length <= 0:
            raise ValueError(f"device size must be positive, got W={width} L={length}")
        return self.a_vth / np.sqrt(width * length)

    def sigma_beta(self, width, length):
        if width <= 0 or length <= 0:
            raise ValueError(f"device size must be positive, got W={width} L={length}")
        return self.a_beta / np.sqrt(width * length)


def deck(width, length, samples, seed, corner="tt"):
    process, _, temp = spice.corner(corner)
    lines = [f"pelgrom nfet_01v8 W={width} L={length}",
             spice.library_line(process, mismatch=True),
             # mismatch is drawn as the deck is parsed, before any control line runs
             f".option seed={seed}",
             f".temp {temp}",
             f"Vg g 0 {GATE_VOLTS[0]}"]
    for index in range(samples):
        lines.append(f"Vd{index} d{index} 0 {DRAIN_VOLTS}")
        lines.append(f"X{index} d{index} g 0 0 {spice.NFET} w={width} l={length}")
    step = GATE_VOLTS[1] - GATE_VOLTS[0]
    currents = " ".join(f"i(vd{index})" for index in range(samples))
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              f"dc Vg {GATE_VOLTS[0]} {GATE_VOLTS[-1] + step / 2} {step}",
              f"wrdata currents.txt {currents}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def extract(gate, current):
    """Threshold and current factor of each device from a square-law fit of sqrt(Id)."""
    gate = np.asarray(gate, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if current.ndim != 2 or current.shape[0] != gate.size or gate.size < 2:
        raise ValueError("need a gate sweep of two or more points for every device")
    if np.any(current <= 0):
        raise ValueError("a device carries no current in the fit range")
    slope, intercept = np.polyfit(gate, np.sqrt(current), 1)
    if np.any(slope <= 0):
        raise ValueError("a device's current does not rise with its gate voltage")
    threshold = -intercept / slope
    beta = 2.0 * slope ** 2
    return threshold, beta


def measure_size(width, length, folder, samples=SAMPLES, seed=SEED, corner="tt"):
    if samples < 3:
        raise ValueError(f"need at least 3 samples a size, got {samples}")
    spice.run(deck(width, length, samples, seed, corner), folder)
    gate, current = spice.read_columns(Path(folder) / "currents.txt", samples)
    threshold, beta = extract(gate, current)
    return SizeResult(width, length, samples,
                      sigma_vth=float(np.std(threshold, ddof=1)),
                      sigma_beta=float(np.std(beta, ddof=1) / np.mean(beta)),
                      mean_vth=float(np.mean(threshold)),
                      mean_beta=float(np.mean(beta)))


def fit(results):
    """Least-squares A in sigma = A / sqrt(W L), through the origin."""
    if len(results) < 3:
        raise ValueError(f"a Pelgrom fit needs three or more sizes, got {len(results)}")
    inverse_root = np.array([1.0 / np.sqrt(r.width * r.length) for r in results])
    sigma_vth = np.array([r.sigma_vth for r in results])
    sigma_beta = np.array([r.sigma_beta for r in results])
    norm = inverse_root @ inverse_root
    return float(inverse_root @ sigma_vth / norm), float(inverse_root @ sigma_beta / norm)


def measure(work, sizes=SIZES, samples=SAMPLES, seed=SEED, corner="tt", jobs=2):
    work = Path(work)

    # a seed a size, or every size would share one set of normal draws
    def one(item):
        index, (width, length) = item
        return measure_size(width, length, work / f"pelgrom_{index}", samples, seed + index, corner)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(one, enumerate(sizes)))
    a_vth, a_beta = fit(results)
    return Pelgrom(a_vth, a_beta, results, seed, corner)
