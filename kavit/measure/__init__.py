import math
import os
import sys
from pathlib import Path


class RecordError(ValueError):
    pass


def record_lines(path):
    """The whitespace-split fields of every non-blank line of a record; a missing, unreadable or empty one fails."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"unreadable record {path}: {error}") from error
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"empty record {path}")
    return lines


def report(argv, name, record, compute):
    """Command line of a post script: compute(path) gives (figures, remarks); exit 0 only once every figure is printed."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print(f"usage: python3 -m kavit.measure.{name} [RECORD]", file=sys.stderr)
        return 2
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / record
    else:
        print(f"{name}: FAIL, no record given and SIGNOFF_DIR is not set")
        return 2

    try:
        figures, remarks = compute(path)
    except RecordError as error:
        print(f"{name}: FAIL, {error}")
        return 1
    if not all(math.isfinite(value) for value in figures.values()):
        print(f"{name}: FAIL, a figure is not finite")
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {round(value, 6) + 0.0:.6f}")
    for line in remarks:
        print(line)
    return 0
