import sys
from pathlib import Path

import numpy as np

from kavit.measure import RecordError, report

RECORD = "clock_phases.txt"
COLUMNS = ("v(ck)", "v(pha)", "v(phb)")
PERIOD = 8e-9          # s, CK at 125 MHz
SKIP = 1               # CK periods left out at the start, while the buffer leaves its operating point


def read_record(path):
    """Time, CK, PHA and PHB of a transient record written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record {path}")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows:
        raise RecordError(f"empty record {path}")
    header, rows = rows[0], rows[1:]
    if tuple(name.lower() for name in header[1:]) != COLUMNS:
        raise RecordError(f"{path} has the columns {' '.join(header)}, expected the time, then {' '.join(COLUMNS)}")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(COLUMNS) + 1:
            raise RecordError(f"{path} line {number} holds {len(row)} values, not a table of the time and {len(COLUMNS)} voltages")
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise RecordError(f"{path} holds a value that is not a number: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) + 1 or len(data) < 2:
        raise RecordError(f"{path} is not a table of the time and {len(COLUMNS)} voltages")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path} has times that do not rise")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def crossings(time, first, second):
    """(time, voltage, rising) where first crosses second, rising when first goes above, from linear segments."""
    difference = first - second
    found = []
    for index in np.nonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) < 0)[0]:
        share = difference[index] / (difference[index] - difference[index + 1])
        at = time[index] + share * (time[index + 1] - time[index])
        volts = first[index] + share * (first[index + 1] - first[index])
        found.append((at, volts, difference[index + 1] > 0))
    return found


def level_crossings(time, wave, level):
    return [(at, rising) for at, _, rising in crossings(time, wave, np.full_like(wave, level))]


def windows(found):
    """(A's window, B's window) of every whole CK period, from A's rising crossing to the next one."""
    periods = []
    for index in range(len(found) - 2):
        (start, _, rising), (middle, _, falling), (end, _, again) = found[index:index + 3]
        if rising and not falling and again:
            periods.append((middle - start, end - middle))
    return periods


def measure(time, ck, pha, phb, period=PERIOD, skip=SKIP):
    """Figures of the phases, and the worst period, from the crossings after the first `skip` periods."""
    start = time[0] + skip * period
    keep = time >= start
    if keep.sum() < 2:
        raise RecordError(f"the record ends before {start * 1e9:.3f} ns, the end of the warm-up")
    time, ck, pha, phb = time[keep], ck[keep], pha[keep], phb[keep]
    found = crossings(time, pha, phb)
    for (_, _, one), (_, _, other) in zip(found, found[1:]):
        if one == other:
            raise RecordError("the phases cross twice the same way in a row")
    periods = windows(found)
    if len(periods) < 2:
        raise RecordError(f"the record holds {len(periods)} whole periods after the warm-up, at least 2 are needed")

    errors = [(window_a - window_b) / (2 * period) * 100 for window_a, window_b in periods]
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))

    # Delays from CK at half its swing to the crossing that follows it
    swing = (ck.max() + ck.min()) / 2
    edges = level_crossings(time, ck, swing)
    delays = {True: [], False: []}
    for at, rising in edges:
        after = [cross for cross, _, up in found if cross >= at and up == rising]
        if after:
            delays[rising].append(after[0] - at)
    if not delays[True] or not delays[False]:
        raise RecordError("no crossing of the phases follows a CK edge of both kinds")

    figures = {
        "duty_error_pct": errors[worst],
        "phase_cross_v": min(volts for _, volts, _ in found),
        "window_a_ns": periods[worst][0] * 1e9,
        "window_b_ns": periods[worst][1] * 1e9,
        "delay_rise_ns": max(delays[True]) * 1e9,
        "delay_fall_ns": max(delays[False]) * 1e9,
    }
    return figures, worst


def compute(path):
    figures, worst = measure(*read_record(path))
    return figures, [f"worst duty error in whole period {worst + 1} after the warm-up"]


def main(argv=None):
    return report(argv, "clock", RECORD, compute)


if __name__ == "__main__":
    sys.exit(main())
