"""Extracted-netlist function tests of the static cells: clean cells pass, an inner node cut in
the layout fails the function test, and a supply short in a filler fails the supply test."""
from __future__ import annotations

from cellaudit import library
from cellaudit.char.static_func import logic_test, supply_test
from cellaudit.tech import load
from cellaudit.tools import magic


def _extract(cell, tmp_path, extra=None):
    cv = library.draw(cell)
    if extra:
        extra(cv)
    tmp_path.mkdir(parents=True, exist_ok=True)
    gds = tmp_path / f"{cell.full_name}.gds"
    cv.write_gds(gds)
    ext = magic.extract(gds, cell.full_name, tmp_path, rc=True, port_order=library.pin_order(cell))
    return ext.rc_netlist or ext.lvs_netlist


def test_buf_passes_and_cut_inner_node_fails(tmp_path):
    cell = next(iter(library.discover("buf_1")))
    good = _extract(cell, tmp_path / "good")
    assert logic_test(cell, good, "tt", tmp_path / "good" / "f").ok
    diff = None

    def cut(cv):  # n1's gate contacts (licon on poly, outside the diffusion) removed
        nonlocal diff
        diff = [s.box for s in cv.shapes if s.layer == "diff"]
        pads = [s for s in cv.shapes if s.layer == "licon1" and s.net == "n1"
                and not any(d[0] <= s.box[0] and s.box[2] <= d[2] and d[1] <= s.box[1] and s.box[3] <= d[3]
                            for d in diff)]
        assert pads
        cv.shapes = [s for s in cv.shapes if s not in pads]
    bad = _extract(cell, tmp_path / "cut", cut)
    res = logic_test(cell, bad, "tt", tmp_path / "cut" / "f")
    assert not res.ok, res.detail


def test_filler_supply_short_fails(tmp_path):
    cell = next(iter(library.discover("fill_2")))
    t = load()
    good = _extract(cell, tmp_path / "good")
    assert supply_test(cell, good, tmp_path / "good" / "s").ok

    def short(cv):  # an li1 strap from the VGND rail to the VPWR rail
        half = t.rule("li.1") / 2
        cv.rect("li1", t.site_w - half, 0.0, t.site_w + half, t.row_h, "VGND")
    bad = _extract(cell, tmp_path / "short", short)
    res = supply_test(cell, bad, tmp_path / "short" / "s")
    assert not res.ok and "shorted" in res.detail, res.detail
