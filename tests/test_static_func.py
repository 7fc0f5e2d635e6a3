"""Extracted-netlist function tests of the static cells: clean cells pass, an inner node cut in
the layout fails the function test, and a supply short in a filler fails the supply test."""
from __future__ import annotations

import copy
import shutil

import pytest

from cellaudit import library
from cellaudit.char.static_func import logic_test, supply_test
from cellaudit.layout.canvas import Canvas
from cellaudit.layout.stick import generate
from cellaudit.tech import load
from cellaudit.tools import magic



def _extract(cell, spec, tmp_path, extra=None):
    cv = generate(Canvas(load(), cell.full_name), spec)
    if extra:
        extra(cv)
    tmp_path.mkdir(parents=True, exist_ok=True)
    gds = tmp_path / f"{cell.full_name}.gds"
    cv.write_gds(gds)
    ext = magic.extract(gds, cell.full_name, tmp_path, port_spice=cell.schematic, rc=True)
    return ext.rc_netlist or ext.lvs_netlist


def test_buf_passes_and_cut_inner_node_fails(tmp_path):
    cell = next(iter(library.discover("buf_1")))
    good = _extract(cell, copy.deepcopy(cell.spec), tmp_path / "good")
    assert logic_test(cell, good, "tt", tmp_path / "good" / "f").ok
    cut = copy.deepcopy(cell.spec)
    # n1 reaches the second stage's gate pad only through this li1 route: cut it
    cut["routes"] = [r for r in cut["routes"] if r["path"] != [[2, "lo"], [4, "lo"]]]
    assert len(cut["routes"]) == len(cell.spec["routes"]) - 1
    bad = _extract(cell, cut, tmp_path / "cut")
    res = logic_test(cell, bad, "tt", tmp_path / "cut" / "f")
    assert not res.ok, res.detail


def test_filler_supply_short_fails(tmp_path):
    cell = next(iter(library.discover("fill_2")))
    t = load()
    good = _extract(cell, copy.deepcopy(cell.spec), tmp_path / "good")
    assert supply_test(cell, good, tmp_path / "good" / "s").ok

    def short(cv):  # an li1 strap from the VGND rail to the VPWR rail
        half = t.rule("li.1") / 2
        cv.rect("li1", t.site_w - half, 0.0, t.site_w + half, t.row_h, "VGND")
    bad = _extract(cell, copy.deepcopy(cell.spec), tmp_path / "short", short)
    res = supply_test(cell, bad, tmp_path / "short" / "s")
    assert not res.ok and "shorted" in res.detail, res.detail
