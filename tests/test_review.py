# -----------------------------------------------------------------------------
# test_review.py   Design review table in doc/design_review.rst
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import docutils.core
import pytest
from docutils import nodes
from docutils.utils import SystemMessage

ROOT     = Path(__file__).resolve().parent.parent
REVIEW   = ROOT / "doc" / "design_review.rst"
PENDING  = ROOT / "signoff" / "pending"
FINDINGS = ([f"R{index}" for index in range(1, 14)] + ["S1", "S2", "S3", "T1", "T2", "T3"]
            + [f"D{index}" for index in range(1, 7)] + [f"E{index}" for index in range(1, 10)]
            + ["F1", "F2", "F3", "F4", "F5"] + [f"G{index}" for index in range(1, 10)]
            + ["H1", "I1", "J1", "K1"])
SEVERITY = {"high", "medium", "low"}
COLUMNS  = 4
ROW_NAME = re.compile(r"\b(?:unbuilt|muldiv):[A-Za-z0-9_:*]+")


def findings(text):
    """Rows of the findings table as lists of cell texts; refuse a broken table."""
    settings = {"report_level": 5, "halt_level": 2}
    try:
        tree = docutils.core.publish_doctree(text, settings_overrides=settings)
    except SystemMessage as error:
        raise ValueError(f"review table does not parse: {error}")
    tables = [table for table in tree.findall(nodes.table)
              if "finding" in table.next_node(nodes.thead).astext()]
    if len(tables) != 1:
        raise ValueError(f"expected one findings table, found {len(tables)}")
    rows = []
    for row in tables[0].next_node(nodes.tbody).findall(nodes.row):
        cells = [entry.astext().replace("\n", " ") for entry in row.findall(nodes.entry)]
        if len(cells) != COLUMNS:
            raise ValueError(f"row {len(rows) + 1} has {len(cells)} columns, {COLUMNS} expected")
        rows.append(cells)
    return rows


def pending_rows():
    return {line.split()[0] for line in PENDING.read_text().splitlines() if line.strip()}


def test_every_finding_once_in_order():
    names = [cells[0].split(".")[0] for cells in findings(REVIEW.read_text())]
    assert names == FINDINGS


def test_severity_is_known():
    for cells in findings(REVIEW.read_text()):
        assert cells[1] in SEVERITY, cells[0]


def test_named_rows_are_pending():
    # a finding kept open by a row that left the list must say how it closed
    listed = pending_rows()
    for cells in findings(REVIEW.read_text()):
        for name in ROW_NAME.findall(cells[3]):
            assert name in listed, f"{cells[0][:3]} names {name}, which is not in signoff/pending"


def test_short_row_fails():
    text = REVIEW.read_text().replace("     - high\n", "", 1)
    with pytest.raises(ValueError):
        findings(text)


def test_missing_table_fails():
    with pytest.raises(ValueError, match="found 0"):
        findings("Design review findings\n======================\n\nNo table.\n")
