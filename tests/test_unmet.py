"""UNMET.md: every row names a figure, a goal, a measured value and where; the one writer
replaces a source's rows; the release check refuses while rows remain."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from cellaudit import unmet
from cellaudit.errors import CellAuditError

ROOT = Path(__file__).resolve().parents[1]


def test_committed_list_is_well_formed():
    rows = unmet.read()   # raises on a row without figure, goal, measured value or place
    for r in rows:
        assert r.figure and r.goal and r.measured and r.where and r.source


def test_row_without_goal_is_refused(tmp_path):
    bad = tmp_path / "UNMET.md"
    text = (ROOT / "UNMET.md").read_text()
    bad.write_text(text.rstrip("\n").split("\n(no rows")[0] + "\n| figure | goal | measured | where | source |\n"
                   "|---|---|---|---|---|\n| CI time |  | 42 min | here | ci |\n")
    with pytest.raises(CellAuditError, match="goal"):
        unmet.read(bad)


def test_record_replaces_the_rows_of_its_source(tmp_path):
    p = tmp_path / "UNMET.md"
    unmet.write([], p)
    unmet.record("make a", [unmet.Row("x", "<= 1", "2", "r.md")], p)
    unmet.record("make b", [unmet.Row("y", "<= 1", "3", "s.md")], p)
    unmet.record("make a", [], p)              # a re-run of `make a` meets its goal
    assert [(r.figure, r.source) for r in unmet.read(p)] == [("y", "make b")]
    with pytest.raises(CellAuditError):
        unmet.record("make c", [unmet.Row("z", "", "1", "t.md")], p)


def test_check_refuses_while_rows_remain(tmp_path, monkeypatch):
    p = tmp_path / "UNMET.md"
    unmet.write([unmet.Row("x", "<= 1", "2", "r.md", "make a")], p)
    monkeypatch.setattr(unmet, "PATH", p)
    assert unmet.main(["check"]) == 1
    unmet.record("make a", [], p)
    assert unmet.main(["check"]) == 0

