"""Extracted-netlist function tests of the static cells: clean cells pass, an inner node cut in
the layout fails the function test, and a supply short in a filler fails the supply test."""
from __future__ import annotations

import copy

import pytest

from cellaudit import library
from cellaudit.char.static_func import logic_test, supply_test
from cellaudit.tech import load
from cellaudit.signoff import extraction


def _extract(cell, tmp_path, extra=None):
    cv = library.draw(cell)
    if extra:
        extra(cv)
    tmp_path.mkdir(parents=True, exist_ok=True)
    gds = tmp_path / f"{cell.full_name}.gds"
    cv.write_gds(gds)
    ext = extraction.extract(gds, cell.full_name, tmp_path, "rc", library.pin_order(cell))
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


# --- the stimulus engine and the schematic-level tests of the new cells (cells/*/cell.yaml) ----
from pathlib import Path  # noqa: E402

from cellaudit.char import static_func as sf  # noqa: E402
from cellaudit.tech import ROOT  # noqa: E402

CASES = Path(__file__).parent / "cases" / "func"


def _cell(name):
    return library.read_cell(ROOT / "cells" / name)


@pytest.mark.parametrize("n", range(5))
def test_hypercube_walk_crosses_every_change_both_ways(n):
    walk = sf.hypercube_walk(n)
    pairs = list(zip(walk, walk[1:]))
    assert walk[0] == walk[-1] == (0,) * n
    assert all(sum(a != b for a, b in zip(u, v)) == 1 for u, v in pairs)
    assert len(pairs) == len(set(pairs)) == n * 2 ** n


def test_sequential_steps_cover_capture_hold_and_async():
    cell = _cell("dfrtp_1")
    steps = sf.steps_of(cell)
    changes = [{p for p in b if a[p] != b[p]} for a, b in zip(steps, steps[1:])]
    assert all(c and ("CLK" not in c or c == {"CLK"}) for c in changes)   # clock alone or data alone
    rises = [steps[k + 1] for k, c in enumerate(changes) if c == {"CLK"} and steps[k + 1]["CLK"] == 1]
    captured = {(s["D"], s["RESET_B"]) for s in rises}
    assert captured == {(0, 0), (0, 1), (1, 0), (1, 1)}                  # capture 0/1, edge under reset
    high_data = [k for k, c in enumerate(changes) if "CLK" not in c and steps[k + 1]["CLK"] == 1]
    low_data = [k for k, c in enumerate(changes) if "CLK" not in c and steps[k + 1]["CLK"] == 0]
    assert high_data and low_data                                        # data moves in both phases


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("func")


def test_nand2_schematic_passes_and_crossed_gates_fail(work):
    cell = _cell("nand2_1")
    assert sf.logic_test(cell, cell.schematic, "tt", work / "nand2").ok
    # A and B crossed between the networks of one branch (NMOS stack on B only, PMOS pair on A
    # only): a floating output for A=1 B=0, a fight for A=0 B=1. A plain A<->B swap of a NAND2
    # is the same function (the cell is symmetric): that one is for LVS, not the function test.
    res = sf.logic_test(cell, CASES / "nand2_1_ab_crossed.spice", "tt", work / "nand2_bad")
    assert not res.ok and "wrong" in res.detail, res.detail


def test_flip_flop_passes_tt_ss_and_swapped_clocks_fail(work):
    cell = _cell("dfxtp_1")
    for corner in ("tt", "ss"):
        res = sf.logic_test(cell, cell.schematic, corner, work / f"dff_{corner}")
        assert res.ok, res.detail
    res = sf.logic_test(cell, CASES / "dfxtp_1_clocks_swapped.spice", "tt", work / "dff_bad")
    assert not res.ok, res.detail     # master open while CLK = 1: it captures on the falling edge


@pytest.mark.parametrize("name", ["dfrtp_1", "dfstp_1", "edfxtp_1", "dlxtp_1", "dlclkp_1", "fa_1"])
def test_cell_schematic_passes_at_tt(work, name):
    cell = _cell(name)
    res = sf.logic_test(cell, cell.schematic, "tt", work / name)
    assert res.ok, res.detail


def test_diode_passes_and_reversed_diode_fails(work):
    cell = _cell("diode_2")
    assert sf.run_cell(cell, cell.schematic, work / "diode")[0].ok
    res = sf.supply_test(cell, CASES / "diode_2_reversed.spice", work / "diode_bad")
    assert not res.ok, res.detail       # conducts at 1.8 V on DIODE: the pin would load its net


def test_netlist_missing_a_port_fails(work, tmp_path):
    cell = _cell("nand2_1")
    text = cell.schematic.read_text().replace(" A B Y ", " A Y ")
    bad = tmp_path / "nand2_no_b.spice"
    bad.write_text(text)
    res = sf.logic_test(cell, bad, "tt", work / "noport")
    assert not res.ok and "ports" in res.detail
