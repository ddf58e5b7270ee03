import math
import sys
from pathlib import Path

from kavit.measure import RecordError, record_lines, report
from kavit.tone import PatternError, code_of

RECORD = "static_dc.txt"
AC_RECORD = "static_ac.txt"
SIDES = ("A", "B")
LINES = ("t6", "t5", "t4", "t3", "t2", "t1", "t0", "b2", "b1", "b0")
COLUMNS = ("v(ck)", *(f"v(da_{line})" for line in LINES), *(f"v(db_{line})" for line in LINES), "out")
AC_COLUMNS = ("state", "v(avdd)", "v(avdd)", "out", "out")
CODES = 64
PSRR_CODES = (0, 32, 63)
PSRR_HZ = 10e6
LOGIC = 0.1  # share of the high level that a data line or CK may sit off its rail


def rows_of(path, columns):
    """The rows of a wrdata table below its header (or headers, for an appended one), as floats."""
    lines = record_lines(path)

    rows = []
    for number, fields in enumerate(lines, start=1):
        if not fields[0][0].isdigit() and fields[0][0] not in "+-.":
            names = tuple(name.lower() for name in fields[1:])
            if names != columns:
                raise RecordError(f"{path} line {number} has the columns {' '.join(fields)}, expected "
                                  f"{fields[0]} then {' '.join(columns)}")
            continue
        if number == 1:
            raise RecordError(f"{path} has no header line")
        if len(fields) != len(columns) + 1:
            raise RecordError(f"{path} line {number} holds {len(fields)} values, expected {len(columns) + 1}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise RecordError(f"{path} line {number} is garbled: {' '.join(fields)}") from error
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path} line {number} holds a value that is not finite: {' '.join(fields)}")
        rows.append(values)
    if not rows:
        raise RecordError(f"{path} holds no data")
    return rows


def read_record(path):
    """{state: (side, code, output in V)} of the DC sweep, the side and code read from CK and the data lines."""
    rows = rows_of(path, COLUMNS)
    high = max(max(row[1:-1]) for row in rows)
    if not high > 0.5:
        raise RecordError(f"{path}: CK and the data lines never rise above {high:g} V")

    def level(value, what, state):
        if abs(value) <= LOGIC * high:
            return 0
        if abs(value - high) <= LOGIC * high:
            return 1
        raise RecordError(f"{path} state {state:g}: {what} sits at {value:g} V, between the logic levels")

    sweep = {}
    for row in rows:
        state = row[0]
        if state != round(state) or state in sweep:
            raise RecordError(f"{path}: state {state:g} is no whole number or comes twice")
        side = SIDES[1 - level(row[1], "CK", state)]
        first = 2 if side == "A" else 2 + len(LINES)
        bits = [level(value, f"a data line of {side}", state) for value in row[first:first + len(LINES)]]
        try:
            code = code_of(bits)
        except PatternError as error:
            raise RecordError(f"{path} state {state:g}: {error}") from error
        sweep[int(state)] = (side, code, row[-1])
    return sweep


def transfer(sweep):
    """{side: the output at codes 0 to 63}, each code exactly once a side."""
    found = {side: {} for side in SIDES}
    for state, (side, code, out) in sorted(sweep.items()):
        if code in found[side]:
            raise RecordError(f"sub-DAC {side} plays code {code} twice")
        found[side][code] = out
    for side in SIDES:
        missing = [code for code in range(CODES) if code not in found[side]]
        if missing:
            raise RecordError(f"sub-DAC {side} never plays the codes {' '.join(map(str, missing[:8]))}"
                              f"{' ...' if len(missing) > 8 else ''}")
    return {side: [found[side][code] for code in range(CODES)] for side in SIDES}


def linearity(outputs):
    """Full scale, DNL (codes 1 to 63) and INL (codes 0 to 63) of one sub-DAC in its own LSB, against the line through its end points."""
    if len(outputs) != CODES:
        raise RecordError(f"a transfer holds {len(outputs)} codes, not {CODES}")
    full = outputs[-1] - outputs[0]
    if not full > 0:
        raise RecordError(f"code 63 less code 0 is {full * 1e3:g} mV; it must be positive")
    lsb = full / (CODES - 1)
    dnl = [(outputs[code] - outputs[code - 1]) / lsb - 1 for code in range(1, CODES)]
    inl = [(outputs[code] - outputs[0]) / lsb - code for code in range(CODES)]
    return full, dnl, inl


def read_ac(path):
    """[(state, AVDD amplitude, differential output amplitude)] of every AC point."""
    points = []
    for row in rows_of(path, AC_COLUMNS):
        frequency, state, supply, out = row[0], row[1], math.hypot(row[2], row[3]), math.hypot(row[4], row[5])
        if abs(frequency - PSRR_HZ) > 1e-6 * PSRR_HZ:
            raise RecordError(f"{path}: an AC point at {frequency:g} Hz, expected {PSRR_HZ:g} Hz")
        if not supply > 0:
            raise RecordError(f"{path}: state {state:g} has no AC on AVDD")
        if not out > 0:
            raise RecordError(f"{path}: state {state:g} has no AC at the output")
        points.append((state, supply, out))
    return points


def supply_rejection(points, sweep):
    """{(side, code): PSRR in dB} of codes 0, 32 and 63 of each sub-DAC, the codes read from the sweep's record."""
    found = {}
    for state, supply, out in points:
        if state not in sweep:
            raise RecordError(f"AC point at state {state:g}, which the sweep's record does not hold")
        side, code, _ = sweep[int(state)]
        if (side, code) in found:
            raise RecordError(f"two AC points at code {code} of sub-DAC {side}")
        found[side, code] = 20 * math.log10(supply / out)
    wanted = [(side, code) for side in SIDES for code in PSRR_CODES]
    missing = [f"{side}{code}" for side, code in wanted if (side, code) not in found]
    if missing or len(found) != len(wanted):
        raise RecordError(f"AC points at {' '.join(f'{s}{c}' for s, c in sorted(found))}, expected codes "
                          f"{', '.join(map(str, PSRR_CODES))} of each sub-DAC")
    return found


def measure(sweep, points):
    """Figures and where the worst of each sits."""
    full, dnl, inl = {}, {}, {}
    for side, outputs in transfer(sweep).items():
        full[side], dnl[side], inl[side] = linearity(outputs)
    worst_dnl = max(((side, code + 1, value) for side in SIDES for code, value in enumerate(dnl[side])),
                    key=lambda item: abs(item[2]))
    worst_inl = max(((side, code, value) for side in SIDES for code, value in enumerate(inl[side])),
                    key=lambda item: abs(item[2]))
    rejection = supply_rejection(points, sweep)
    worst_psrr = min(rejection.items(), key=lambda item: item[1])
    figures = {
        "dnl_lsb": abs(worst_dnl[2]),
        "inl_lsb": abs(worst_inl[2]),
        "psrr_db": worst_psrr[1],
        "fs_a_mv": full["A"] * 1e3,
        "fs_b_mv": full["B"] * 1e3,
    }
    worst = {"dnl": worst_dnl, "inl": worst_inl, "psrr": (*worst_psrr[0], worst_psrr[1])}
    return figures, worst, {"dnl": dnl, "inl": inl, "psrr": rejection}


def compute(path):
    path = Path(path)
    figures, worst, every = measure(read_record(path), read_ac(path.with_name(AC_RECORD)))
    side, code, value = worst["dnl"]
    remarks = [f"worst DNL at code {code} of sub-DAC {side} (step from code {code - 1}), {value:+.6f} LSB"]
    side, code, value = worst["inl"]
    remarks.append(f"worst INL at code {code} of sub-DAC {side}, {value:+.6f} LSB")
    side, code, value = worst["psrr"]
    remarks.append(f"worst PSRR at code {code} of sub-DAC {side}, {value:.3f} dB")
    remarks.append("PSRR " + ", ".join(f"{side}{code} {value:.3f} dB" for (side, code), value in sorted(every["psrr"].items())))
    return figures, remarks


def main(argv=None):
    return report(argv, "static", RECORD, compute)


if __name__ == "__main__":
    sys.exit(main())
