"""Routed blocks: netlist generation, tap distance, DEF reading, the power-clock check
on a routed allcells block (clean, PCH1-PCH2 short, PCL1-rail short, PCL1 open), and (slow) the
full sign-off of the block with damaged DRC and LVS copies.

The routed block is made once a session by the real flow (OpenROAD) in build/pytest_blocks/allcells
from lib/splitclock_sc12t.lef and build/gds/splitclock_sc12t.gds (`make cells`), in the
background while the other tests run (conftest.py allcells_block)."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

import pytest

import faults
from cellaudit.block import defread, lef as lefmod, merge, netlist, pclk, run
from cellaudit.errors import CellAuditError
from cellaudit.tech import ROOT, load

CASES = ROOT / "tests" / "cases" / "block"
LIB_GDS = ROOT / "build" / "gds" / "splitclock_sc12t.gds"
TOOLS = ("openroad", "magic", "netgen", "klayout")


def _need_tools():
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing or not os.environ.get("PDK_ROOT"):
        pytest.fail(f"block tests need {', '.join(missing) or 'PDK_ROOT'}")
    if not LIB_GDS.is_file():
        pytest.fail(f"{LIB_GDS} missing: run `make cells` first")


# --- netlist generation ------------------------------------------------------------------

def test_allcells_uses_every_cell_of_the_library():
    macros = lefmod.read(run.CELL_LEF)
    nl = netlist.allcells(macros)
    used = {i.cell for i in nl.insts}
    for name, m in macros.items():
        if "WELLTAP" in m.cls:
            continue            # placed by tapcell
        assert name in used, name
    for m in netlist.dscrl_cells(macros):
        phases = {i.phase for i in nl.insts if i.cell == m.name}
        assert phases == {1, 2}, m.name
    for i in nl.insts:
        if i.phase:
            assert (i.conns["PCH"], i.conns["PCL"]) == netlist.PHASES[i.phase]
    assert set(netlist.PCLK_NETS) <= set(nl.inputs)


def test_new_dscrl_cell_joins_without_edits_and_non_dscrl_does_not():
    macros = lefmod.read(run.CELL_LEF)
    macros.update(lefmod.read(CASES / "extra_dscrl.lef"))
    nl = netlist.allcells(macros)
    new = [i for i in nl.insts if i.cell.endswith("dscrl_test2_1")]
    assert sorted(i.phase for i in new) == [1, 2]
    for i in new:       # both dual-rail inputs wired, each rail pair complementary by name
        assert {"A", "A_N", "B", "B_N", "X", "X_N"} <= set(i.conns)
        assert i.conns["A_N"] == i.conns["A"] + "_n" and i.conns["B_N"] == i.conns["B"] + "_n"
        assert i.conns["A"] != i.conns["B"]
    nopcl = [i for i in nl.insts if i.cell.endswith("nopcl_1")]
    assert nopcl and all(i.phase == 0 and "PCH" not in i.conns.values() for i in nopcl)


def test_allcells_without_dscrl_cell_is_an_error():
    macros = {k: v for k, v in lefmod.read(run.CELL_LEF).items() if not v.is_dscrl}
    with pytest.raises(CellAuditError, match="no DSCRL cell"):
        netlist.allcells(macros)


def test_verilog_to_spice_orders_pins_and_rejects_unknown_cells():
    v = ("module t (a, y, VPWR, VGND); input a; output y; inout VPWR; inout VGND;\n"
         " lib__inv_1 u1 (.A(a), .Y(y), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));\nendmodule\n")
    sp = netlist.verilog_to_spice(v, {"lib__inv_1": ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]}, [])
    assert "Xu1 a y VPWR VGND VPWR VGND lib__inv_1" in sp
    with pytest.raises(CellAuditError, match="no schematic for cell lib__inv_1"):
        netlist.verilog_to_spice(v, {}, [])


def test_tap_distance_inside_tap_reach():
    tech = load()
    d = run.tap_distance()
    tap_w = lefmod.read(run.CELL_LEF)["splitclock_sc12t__tap_1"].width
    assert 0 < d <= min(tech.rule("LU.2"), tech.rule("LU.3")) - tap_w
    assert 2 * d <= tech.template["tap"]["max_spacing"]
    assert abs(d / tech.site_w - round(d / tech.site_w)) < 1e-6


def test_layer_map_comes_from_layers_yaml():
    """The block's GDS layer map is tech/sky130/layers.yaml (kit numbers): a table without met4
    is refused, and the real one has pin/label purposes on the metal's own layer number."""
    from cellaudit.tech import load
    layers = load().layers
    broken = {k: {n: v for n, v in d.items() if n != "met4"} for k, d in layers.items()}
    with pytest.raises(CellAuditError, match="no drawing layer met4"):
        merge.layer_table(broken)
    t = merge.layer_table()
    assert t["met2"]["pin"][0] == t["met2"]["drawing"][0] != t["met1"]["drawing"][0]
    assert t["met4"]["drawing"] == tuple(layers["drawing"]["met4"])
    assert {"via2", "via3", "via4", "met5"} <= set(t)


def test_utilisation_goal_writes_and_clears_its_unmet_row():
    """adder4's utilisation goal (run.UTIL_GOAL): a miss, or a block at the goal that does not
    sign off, is a row; a clean block at the goal is none; a block without a goal never is."""
    ok = {"block": "adder4", "utilisation": 0.61, "ok": True, "router_violations": 0, "drc_magic": 0,
          "drc_klayout": 0, "lvs": "match", "pclk_check": {"ok": True}}
    assert run.util_misses([ok]) == []
    low = dict(ok, utilisation=0.59)
    rows = run.util_misses([low])
    assert len(rows) == 1 and rows[0].measured.startswith("0.590") and "adder4" in rows[0].figure
    dirty = dict(ok, ok=False, router_violations=3)
    assert "3 router violations" in run.util_misses([dirty])[0].measured
    assert run.util_misses([dict(low, block="allcells")]) == []


# --- the routed allcells block: power-clock check (CI) -------------------------------------

@pytest.fixture(scope="module")
def block_build(allcells_block):
    """The full allcells block (every cell of the library, DSCRL cells on both phases), routed and
    signed off once by run.run_block, as `make block` does: the power-clock tests and the
    sign-off test below share it."""
    _need_tools()
    return ROOT / "build" / "pytest_blocks" / "allcells", allcells_block()


@pytest.fixture(scope="module")
def routed(block_build):
    build, _ = block_build
    out = build / "block" / "allcells"
    from cellaudit.tools.common import pdk_file
    return {"out": out, "def": out / "allcells.def", "gds": out / "allcells.gds",
            "tlef": pdk_file(run.TECH_LEF, "allcells", "openroad")}


def _damaged(routed, name, text):
    d = routed["out"] / name
    d.mkdir(exist_ok=True)
    dpath = d / "allcells.def"
    dpath.write_text(text)
    gds = d / "allcells.gds"
    merge.merge(dpath, [routed["tlef"], run.CELL_LEF], LIB_GDS, gds, "allcells", d)
    return pclk.check(gds, dpath, run.CELL_LEF)


def test_pclk_clean_block_passes(routed):
    r = pclk.check(routed["gds"], routed["def"], run.CELL_LEF)
    d = defread.read(routed["def"])
    n_dscrl = sum(1 for c in d.components.values() if "dscrl" in c.macro)
    assert r.ok, r
    assert r.pins_checked == 2 * n_dscrl >= 4


def test_pclk_short_pch1_pch2_is_caught(routed):
    d = defread.read(routed["def"])
    text = faults.short(routed["def"].read_text(), d, lefmod.read(run.CELL_LEF), "PCH1", "PCH2")
    r = _damaged(routed, "short", text)
    assert not r.ok
    assert any("PCH1" in s and "PCH2" in s for s in r.shorts), r.shorts


def test_pclk_short_to_rail_is_caught(routed):
    d = defread.read(routed["def"])
    text = faults.short_to_rail(routed["def"].read_text(), d, lefmod.read(run.CELL_LEF), "PCL1")
    r = _damaged(routed, "rail", text)
    assert not r.ok
    assert any("PCL1" in s and ("VGND" in s or "VPWR" in s) for s in r.shorts), r.shorts


def test_pclk_open_is_caught(routed):
    r = _damaged(routed, "open", faults.open_net(routed["def"].read_text(), "PCL1"))
    assert not r.ok and not r.shorts
    assert any("PCL1" in o for o in r.opens), r.opens


def test_wire_length_counts_routes(routed):
    full = defread.wire_length(routed["def"])
    cut = routed["out"] / "cut.def"
    cut.write_text(faults.open_net(routed["def"].read_text(), "PCL1"))
    assert full > defread.wire_length(cut) > 0


# --- full sign-off of the routed block (slow: Magic DRC, KLayout deck, LVS) ---------------

@pytest.mark.slow
def test_allcells_signoff_and_damaged_copies(tmp_path, block_build):
    import klayout.db as db
    from cellaudit.tools import klayout as kl_tool, magic, netgen

    build, s = block_build
    macros = lefmod.read(run.CELL_LEF)
    used = {f"{run.LIB}__{c}" for c in s["cells"]}
    assert {m for m, v in macros.items() if v.is_dscrl} <= used      # every DSCRL cell routed
    assert s["router_violations"] == 0, s
    assert s["ok"], s
    assert s["drc_magic"] == 0 and s["drc_klayout"] == 0 and s["lvs"] == "match"
    out = build / "block" / "allcells"

    # DRC damaged copy: two met1 strips 0.07 um apart (m1.2 is 0.14) in the top cell
    lay = db.Layout()
    lay.read(str(out / "allcells.gds"))
    top = lay.top_cell()
    t = merge.layer_table()["met1"]["drawing"]
    m1 = lay.layer(*t)
    top.shapes(m1).insert(db.DBox(1.0, 1.0, 1.5, 3.0))
    top.shapes(m1).insert(db.DBox(1.57, 1.0, 2.07, 3.0))
    bad = tmp_path / "bad_drc.gds"
    lay.write(str(bad))
    assert magic.drc(bad, "allcells", tmp_path / "mdrc").count > 0
    assert kl_tool.run_deck(bad, "allcells", tmp_path / "kdrc", threads=2).count > 0

    # LVS damaged copy: the schematic swaps the rails of one dual-rail input
    sch = (out / "allcells.sch.spice").read_text()
    line = next(l for l in sch.splitlines() if l.startswith("Xp1_") and " d0 d0_n " in l)
    bad_sch = tmp_path / "bad.sch.spice"
    bad_sch.write_text(sch.replace(line, line.replace(" d0 d0_n ", " d0_n d0 ")))
    r = netgen.lvs(out / "lvs" / "allcells.lvs.spice", "allcells", bad_sch, "allcells", tmp_path / "lvs")
    assert r.result == "mismatch"
