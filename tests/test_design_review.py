import re
from pathlib import Path

import docutils.core
import docutils.nodes
import docutils.utils
import pytest

ROOT = Path(__file__).resolve().parents[1]
REVIEW = ROOT / "doc" / "design_review.rst"
CASES = Path(__file__).resolve().parent / "cases"
IDS = ([f"DR{index}" for index in range(1, 10)] + [f"R2-{index}" for index in range(1, 5)]
       + [f"R3-{index}" for index in range(1, 6)])
SEVERITIES = {"high", "medium", "low"}
COLUMNS = ["ID", "Failing case", "Severity", "Fix or reason for none", "Test or run that covers it", "State"]


def rows_of(table):
    header = [[entry.astext().strip() for entry in row.findall(docutils.nodes.entry)]
              for row in table.findall(docutils.nodes.row) if isinstance(row.parent, docutils.nodes.thead)]
    body = [[entry.astext().strip() for entry in row.findall(docutils.nodes.entry)]
            for row in table.findall(docutils.nodes.row) if isinstance(row.parent, docutils.nodes.tbody)]
    return header, body


def review_errors(path):
    """Everything wrong with the review table in path; an empty list means it is whole."""
    path = Path(path)
    if not path.is_file():
        return [f"no file {path}"]
    try:
        tree = docutils.core.publish_doctree(
            path.read_text(), source_path=str(path),
            settings_overrides={"halt_level": 2, "report_level": 5, "warning_stream": False})
    except docutils.utils.SystemMessage as message:
        return [f"{path.name} does not parse: {message}"]

    tables = [rows_of(table) for table in tree.findall(docutils.nodes.table)]
    tables = [(header, body) for header, body in tables if header and header[0][:1] == ["ID"]]
    if len(tables) != 1:
        return [f"{path.name} holds {len(tables)} tables headed ID, expected one"]
    header, body = tables[0]
    if header[0] != COLUMNS:
        return [f"columns are {header[0]}, expected {COLUMNS}"]

    errors = []
    seen = {}
    for cells in body:
        seen[cells[0]] = seen.get(cells[0], 0) + 1
        severity, covered = cells[2], cells[4]
        if severity not in SEVERITIES:
            errors.append(f"{cells[0]}: severity {severity!r} is not one of {sorted(SEVERITIES)}")
        if not covered:
            errors.append(f"{cells[0]}: no test or run")
    for name in IDS:
        if seen.get(name, 0) != 1:
            errors.append(f"{name}: {seen.get(name, 0)} rows, expected exactly one")
    errors += [f"{name}: not a review ID" for name in seen if name not in IDS]
    return errors


def test_review_table_is_whole():
    assert review_errors(REVIEW) == []


def test_review_table_has_a_severity_for_every_id():
    header, body = next((header, body) for header, body in map(
        rows_of, docutils.core.publish_doctree(REVIEW.read_text()).findall(docutils.nodes.table))
        if header[0][0] == "ID")
    assert [cells[0] for cells in body] == IDS


@pytest.mark.parametrize("case, message", [
    ("design_review_garbled.rst", "does not parse"),
    ("design_review_missing_id.rst", "R2-3: 0 rows"),
    ("design_review_twice.rst", "DR4: 2 rows"),
    ("design_review_bad_severity.rst", "DR2: severity 'severe'"),
    ("design_review_empty_cover.rst", "R2-1: no test or run"),
    ("design_review_no_table.rst", "0 tables headed ID"),
    ("absent.rst", "no file"),
])
def test_broken_review_table_fails(case, message):
    errors = review_errors(CASES / case)
    assert errors
    assert any(re.search(re.escape(message), error) for error in errors), errors
