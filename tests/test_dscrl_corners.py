"""Kit corners left unshipped (operating_points.yaml ship: false) name the cell that keeps them
out (`blocked_by`), and that cell still fails there: its function test at dscrl.t_char at that
corner (one run per distinct model and temperature: the DSCRL cells are on their own rail, so
corners that differ only in the static VDD are one DSCRL operating point). A corner whose
blocker passes could be shipped: the test then fails and says so."""
from __future__ import annotations

import shutil

import pytest

from cellaudit import library, oppoints
from cellaudit.char import dscrl_bench, dscrl_lib, liberty_run
from cellaudit.errors import CellAuditError
from cellaudit.tech import ROOT

BUILD = ROOT / "build"


def _blocked():
    seen, out = set(), []
    for c in oppoints.corners(shipped_only=False).values():
        if not c.ship and (c.model, c.temp, c.blocked_by) not in seen:
            seen.add((c.model, c.temp, c.blocked_by))
            out.append((c.name, c.blocked_by))
    return out


def blocker_problem(corner: str, cell: str | None, work) -> str:
    """'' when `cell` (a DSCRL cell) fails its function test at `corner` with T = dscrl.t_char;
    else why the corner is not really blocked by it."""
    if not cell:
        return f"{corner}: not shipped and no blocked_by cell stated"
    found = library.discover(cell)
    if not found or found[0].spec.get("kind") != "dscrl":
        return f"{corner}: blocked_by {cell} is not a DSCRL cell of the library"
    assert shutil.which("ngspice"), "ngspice not on PATH"
    spec = dscrl_lib.gate_spec(found[0], liberty_run.extract_rc(found[0], BUILD))
    op = oppoints.dscrl_point(corner)
    res = dscrl_bench.function_test(spec, work, op, name=f"blocker_{cell}_{corner}")
    if res.passed:
        return f"{corner}: {cell} passes its function test there (T = {op.t * 1e9:g} ns): ship the corner"
    return ""


@pytest.mark.parametrize("corner,cell", _blocked(), ids=lambda v: str(v))
def test_an_unshipped_corner_is_still_blocked(tmp_path, corner, cell):
    assert blocker_problem(corner, cell, tmp_path) == ""


def test_a_blocker_that_passes_is_caught(tmp_path):
    """Damaged: the buffer named as the blocker evaluates at the same corner."""
    corner, _ = _blocked()[0]
    assert "passes its function test there" in blocker_problem(corner, "dscrl_buf", tmp_path)
    assert "is not a DSCRL cell" in blocker_problem(corner, "inv_1", tmp_path)
    assert "no blocked_by cell stated" in blocker_problem(corner, None, tmp_path)


def test_the_corner_lists_agree():
    kit = oppoints.corners(shipped_only=False)
    assert set(oppoints.corners()) == {k for k, c in kit.items() if c.ship}
    assert set(liberty_run.LIBERTY_CORNERS) == set(oppoints.corners())
    with pytest.raises(CellAuditError, match="not shipped"):
        liberty_run.CI_SAMPLE["inv_1"] += ("ss_n40C_1v60",)
        try:
            liberty_run.ci_sample()
        finally:
            liberty_run.CI_SAMPLE["inv_1"] = liberty_run.CI_SAMPLE["inv_1"][:-1]
