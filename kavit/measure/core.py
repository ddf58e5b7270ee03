import math
import sys

from kavit.measure import RecordError, record_lines, report

RECORD = "core_lines.txt"
COLUMNS = ("sink_a_p", "sink_a_n", "sink_b_p", "sink_b_n")  # sunk current in A, after the state
SIDES = ("A", "B")
CELLS = ("8_0", "8_1", "8_2", "8_3", "8_4", "8_5", "8_6", "4", "2", "1")
WEIGHTS = (8, 8, 8, 8, 8, 8, 8, 4, 2, 1)
UNITS = sum(WEIGHTS)
STATES = len(CELLS) + 1  # one cell on P each, then every cell on N
BINARY = tuple(index for index, weight in enumerate(WEIGHTS) if weight < 8)
UNARY = tuple(index for index, weight in enumerate(WEIGHTS) if weight == 8)


def read_record(path):
    """The (A P, A N, B P, B N) sunk currents of every state, in A, state 0 first."""
    rows = record_lines(path)

    header, rows = rows[0], rows[1:]
    if tuple(name.lower() for name in header[1:]) != COLUMNS:
        raise RecordError(f"{path} has the columns {' '.join(header)}, expected the state, then {' '.join(COLUMNS)}")
    if len(rows) != STATES:
        raise RecordError(f"{path} holds {len(rows)} states, expected {STATES}")

    record = []
    for state, fields in enumerate(rows):
        if len(fields) != len(COLUMNS) + 1:
            raise RecordError(f"{path} state {state} has {len(fields) - 1} values, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise RecordError(f"{path} state {state} is garbled: {' '.join(fields)}") from error
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path} state {state} holds a value that is not finite: {' '.join(fields)}")
        if abs(values[0] - state) > 1e-6:
            raise RecordError(f"{path} row {state} is state {fields[0]}, expected {state}")
        record.append(tuple(values[1:]))
    return record


def cell_errors(record):
    """Full scale in A and the signed error of every cell in LSB of its own sub-DAC, per side."""
    if len(record) != STATES or any(len(row) != len(COLUMNS) for row in record):
        raise RecordError(f"a record is {STATES} states of {len(COLUMNS)} currents")
    full, errors = {}, {}
    for index, side in enumerate(SIDES):
        p, n = 2 * index, 2 * index + 1
        full[side] = record[-1][n]
        if not full[side] > 0:
            raise RecordError(f"sub-DAC {side} has a full scale of {full[side]:g} A, which must be positive")
        lsb = full[side] / UNITS
        errors[side] = [(record[state][p] - weight * lsb) / lsb for state, weight in enumerate(WEIGHTS)]
    return full, errors


def measure(record):
    """Figures of a record, and where the worst weight and step errors sit."""
    full, errors = cell_errors(record)

    # Gain match
    mean = (full["A"] + full["B"]) / 2
    gain = (full["A"] - full["B"]) / mean * 100

    # Weight and step errors
    weight = max(((f"{side}{CELLS[cell]}", errors[side][cell]) for side in SIDES for cell in range(len(CELLS))),
                 key=lambda item: abs(item[1]))
    steps = []
    for side in SIDES:
        binary = sum(errors[side][cell] for cell in BINARY)
        steps += [(f"{side}{CELLS[cell]}", errors[side][cell] - binary) for cell in UNARY]
    step = max(steps, key=lambda item: abs(item[1]))

    # Steering
    # P + N of a sub-DAC should not move with the state, and its P line should be empty in the last state
    total, idle = 0.0, 0.0
    for index, side in enumerate(SIDES):
        lsb = full[side] / UNITS
        total = max(total, *(abs(row[2 * index] + row[2 * index + 1] - full[side]) / lsb for row in record))
        idle = max(idle, abs(record[-1][2 * index]) / lsb)

    figures = {
        "gain_match_pct": gain,
        "weight_error_lsb": abs(weight[1]),
        "step_error_lsb": abs(step[1]),
        "fs_a_ma": full["A"] * 1e3,
        "fs_b_ma": full["B"] * 1e3,
        "total_change_lsb": total,
        "idle_p_lsb": idle,
    }
    return figures, {"weight": weight, "step": step}


def compute(path):
    figures, worst = measure(read_record(path))
    return figures, [f"worst {name} error in {cell}, {value:+.6f} LSB" for name, (cell, value) in worst.items()]


def main(argv=None):
    return report(argv, "core", RECORD, compute)


if __name__ == "__main__":
    sys.exit(main())
