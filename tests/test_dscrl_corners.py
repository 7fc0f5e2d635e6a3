"""DSCRL cells at every shipped corner: the corners whose DSCRL Liberty is characterised at a
longer quarter period (operating_points.yaml dscrl.t_char_at) need it, and it is enough. The
named limiting cell fails its function test at dscrl.t_char at that corner and passes at the
corner's T (one run per distinct model and temperature: the DSCRL cells are on their own rail,
so corners that differ only in the static VDD are one DSCRL operating point)."""
from __future__ import annotations

import shutil

import pytest

from cellaudit import library, oppoints
from cellaudit.char import dscrl_bench, dscrl_lib, liberty_run
from cellaudit.errors import CellAuditError
from cellaudit.tech import ROOT

BUILD = ROOT / "build"


def _points():
    seen, out = set(), []
    for corner, (t, cell) in oppoints.t_char_exceptions().items():
        c = oppoints.corner(corner)
        if (c.model, c.temp, cell) not in seen:
            seen.add((c.model, c.temp, cell))
            out.append((corner, t, cell))
    return out


def test_the_exceptions_name_shipped_corners_and_library_cells():
    cells = {c.name for c in library.discover("dscrl_*")}
    for corner, (t, cell) in oppoints.t_char_exceptions().items():
        assert corner in oppoints.corners(), corner
        assert cell in cells, cell
        assert t > float(oppoints.dscrl("t_char"))
        assert oppoints.dscrl_point(corner).t == t


def exception_problem(corner: str, t: float, cell: str, work) -> str:
    """'' when `cell` fails its function test at `corner` with T = dscrl.t_char and passes with
    T = t; else what is wrong with the exception."""
    assert shutil.which("ngspice"), "ngspice not on PATH"
    spec_cell = library.discover(cell)[0]
    spec = dscrl_lib.gate_spec(spec_cell, liberty_run.extract_rc(spec_cell, BUILD))
    t0 = float(oppoints.dscrl("t_char"))
    if dscrl_bench.function_test(spec, work, oppoints.dscrl_point(corner, t=t0), name=f"short_{cell}").passed:
        return f"{cell} passes at {corner} with T = {t0:g} s: the exception is not needed"
    if not dscrl_bench.function_test(spec, work, oppoints.dscrl_point(corner, t=t), name=f"long_{cell}").passed:
        return f"{cell} fails at {corner} with T = {t:g} s too"
    return ""


@pytest.mark.parametrize("corner,t,cell", _points(), ids=lambda v: str(v))
def test_the_limiting_cell_needs_the_longer_period(tmp_path, corner, t, cell):
    assert exception_problem(corner, t, cell, tmp_path) == ""


def test_an_exception_no_cell_needs_is_caught(tmp_path):
    """Damaged: the buffer named as the limiting cell evaluates at t_char at the same corner."""
    corner, t, _ = _points()[0]
    assert "the exception is not needed" in exception_problem(corner, t, "dscrl_buf", tmp_path)


def test_a_malformed_exception_is_a_one_line_error(monkeypatch):
    data = dict(oppoints._data())
    data["dscrl"] = {**data["dscrl"], "t_char_at": {"ss_n40C_1v60": {"t": 3e-8}}}
    monkeypatch.setattr(oppoints, "_data", lambda: data)
    with pytest.raises(CellAuditError, match=r"t_char_at\.ss_n40C_1v60: needs t \(s\) and limit"):
        oppoints.t_char_exceptions()
