"""The DSCRL width goal of docs/spec.md section 9 (cellaudit.area.dscrl_widths) and the width bound it reports
(layout.place.width_bound, min_breaks): the bound never exceeds what the generator built, a cell
wider than its goal writes the UNMET row, a narrower one clears it, a DSCRL cell without a start
is an error, and the forced breaks follow the Euler count of the diffusion nets."""
from __future__ import annotations

from pathlib import Path

import pytest

from cellaudit import area, library, unmet
from cellaudit.errors import CellAuditError
from cellaudit.layout import place
from cellaudit.layout.netlist import Device
from cellaudit.layout.prims import Rules
from cellaudit.tech import ROOT, load

LEF = ROOT / "lib" / "splitclock_sc12t.lef"


def _widths():
    return {n.split("__", 1)[1]: w for n, (w, _) in area.lef_sizes(LEF).items()}


def _nfet(name, d, g, s, w=650):
    return Device(name, d, g, s, "VNB", "sky130_fd_pr__nfet_01v8", w, 150)


def test_bound_never_above_the_built_width():
    """The bound is a lower bound: every DSCRL cell of the committed LEF is at least that wide,
    and the bound holds the shared-contact pitch of every NMOS column."""
    r = Rules(load())
    w = _widths()
    specs = {c.spec.get("cell", c.name): c for c in library.discover() if c.spec["kind"] == "dscrl"}
    assert len(specs) == len(area.FIRST_WIDTHS) == 14
    for name, c in specs.items():
        units = place.pair(c.devices())
        nm, breaks = place.width_bound(r, units, library.pin_order(c))
        n_cols = len(units)
        assert nm >= 2 * r.edge_clear + n_cols * (r["poly.1a"] + r["poly.2"]), name
        assert round(w[name] * 1000) >= nm, (name, w[name], nm)


def test_min_breaks_is_the_euler_count():
    # a chain A-B-C (two devices) needs no break; a star of three devices on one net has three
    # odd nodes and the centre: 4 odd -> 2 trails -> 1 break; two islands -> 1 break
    chain = [_nfet("X1", "a", "g1", "b"), _nfet("X2", "b", "g2", "c")]
    star = [_nfet("X1", "m", "g1", "a"), _nfet("X2", "m", "g2", "b"), _nfet("X3", "m", "g3", "c")]
    apart = [_nfet("X1", "a", "g1", "b"), _nfet("X2", "c", "g2", "d")]
    assert place.min_breaks(chain) == 0
    assert place.min_breaks(star) == 1
    assert place.min_breaks(apart) == 1
    assert place.min_breaks([]) == 0
    # the library's buffer closes an Euler circuit (0 breaks); the xor2's two shared nodes p, q
    # and nb, na are odd (1 break)
    by = {c.name: c for c in library.discover()}
    n = lambda c: [d for d in by[c].devices() if d.row == "n"]   # noqa: E731
    assert place.min_breaks(n("dscrl_buf")) == 0
    assert place.min_breaks(n("dscrl_xor2")) == 1


def test_goal_row_written_and_cleared(tmp_path):
    site = load().site_w
    w = _widths()
    # damaged: buf one site wider than its start misses and is named
    wide = dict(w, dscrl_buf_1=(area.FIRST_WIDTHS["dscrl_buf_1"] + 1) * site)
    table, misses = area.dscrl_widths(wide, site)
    assert len(misses) == 1 and "buf_1 11 (goal 8" in misses[0].measured
    assert any(line.startswith("| dscrl_buf_1 | 10 | 8 | 11 |") for line in table)
    # every cell at its goal: no row
    met = {n: (area.goal_sites(area.FIRST_WIDTHS[n]) if n in area.FIRST_WIDTHS else 0) * site
           if n.startswith("dscrl_") else v for n, v in w.items()}
    _, misses = area.dscrl_widths(met, site)
    assert misses == []
    # the row goes to UNMET through unmet.record and a met goal removes it
    path = tmp_path / "UNMET.md"
    unmet.write([], path)
    _, misses = area.dscrl_widths(wide, site)
    unmet.record(area.UNMET_SOURCE, misses, path)
    assert [r.source for r in unmet.read(path)] == [area.UNMET_SOURCE]
    unmet.record(area.UNMET_SOURCE, [], path)
    assert unmet.read(path) == []


def test_dscrl_cell_without_start_is_an_error():
    site = load().site_w
    w = dict(_widths(), dscrl_new_1=4.6)
    with pytest.raises(CellAuditError, match="dscrl_new_1"):
        area.dscrl_widths(w, site)
