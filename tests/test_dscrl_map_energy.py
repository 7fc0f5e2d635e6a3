"""Energy comparison of a mapped block with its hd twin (cellaudit.dscrl_map.energy): the report states the goal as met
or unmet from the figures; the hd deck refuses ports it cannot place; (slow) the same adder on
sky130_fd_sc_hd through ORFS, extracted and simulated, adds right and a wrong expectation is
caught."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

import pytest

from cellaudit import oppoints
from cellaudit.dscrl_map import cli, energy
from cellaudit.errors import CellAuditError
from cellaudit.tech import ROOT


def _row(design, e_dscrl, e_hd):
    e = {"pch1": e_dscrl * 8, "pch2": e_dscrl * 8, "pcl1": 0.0, "pcl2": 0.0, "vpwr": 0.01}
    run = {"t_ns": 30.0, "period_ns": 240.0, "dscrl_latency_ns": 480.0, "vectors": 16,
           "dscrl": {"checks": 160, "errors": 0, "energy_per_op_fj": e_dscrl, "energy_fj": e},
           "hd": {"checks": 80, "errors": 0, "energy_per_op_fj": e_hd}}
    return {"design": design, "runs": [run, dict(run, t_ns=4.0)],
            "dscrl": {"cells": 30, "levels": 4, "cell_area_um2": 700.0, "core_area_um2": 2000.0},
            "hd": {"cells": {"fa_1": 4}, "cell_area_um2": 80.0, "core_area_um2": 1500.0, "latency_ns": 1.8}}


def test_report_goal_met_and_unmet(tmp_path):
    from cellaudit import unmet
    um = tmp_path / "UNMET.md"
    unmet.write([], um)
    p = energy.report([_row("adder4", 10.0, 200.0), _row("cmp8", 5.0, 100.0)], tmp_path / "r.md", um)
    text = p.read_text()
    assert "Met for every design" in text and "| adder4 | 30 | 240 | 10.00 | 10.00 / 0.00 | 200.00 | 0.050 |" in text
    assert unmet.read(um) == []
    text = energy.report([_row("adder4", 30.0, 200.0), _row("cmp8", 5.0, 100.0)], tmp_path / "r.md", um).read_text()
    assert "**Unmet**" in text and "adder4: measured 30.00 fJ/op against hd 200.00 fJ/op, ratio 0.150" in text
    assert "cmp8: measured" not in text
    rows = unmet.read(um)     # the miss is a row of the unmet list, written through unmet.record
    assert [(r.figure, r.source) for r in rows] == [("adder4: DSCRL energy per operation at T = 30 ns",
                                                     energy.UNMET_SOURCE)]
    assert rows[0].measured.startswith("0.150x")


def test_hd_sdc_and_deck(tmp_path):
    sdc = energy.hd_sdc(tmp_path / "c.sdc", 32, 0.01).read_text()
    assert "-period 32" in sdc and "set_load 0.01" in sdc
    sub = tmp_path / "x.spice"
    sub.write_text(".subckt t a[0] y VPWR VGND\n.ends\n")
    c = oppoints.typical()
    vecs, exp = [{"a_0": 1}, {"a_0": 0}], [{"y": 0}, {"y": 1}]
    deck, plan, t_end = energy.hd_deck(sub, ["a[0]", "y", "VPWR", "VGND"], "t", {"a[0]": "a_0", "y": "y"},
                                       vecs, exp, 240e-9, c.vdd, c, 0.01)
    assert "Xdut in_a_0 out_y vpwr 0 t" in deck and len(plan) == 2 and t_end == pytest.approx(480e-9)
    # the run starts from the last vector: a_0 is 0 at t=0 and switches to 1 in period 0
    assert f"Vin_a_0 in_a_0 0 pwl(0 0 0 0 {energy.HD_EDGE_S:.6g} {c.vdd:g}" in deck
    with pytest.raises(CellAuditError, match="neither a design port nor a supply"):
        energy.hd_deck(sub, ["a[0]", "y", "VPWR", "VGND", "stray"], "t", {"a[0]": "a_0", "y": "y"},
                       vecs, exp, 240e-9, c.vdd, c, 0.01)


@pytest.mark.slow
def test_hd_adder_through_orfs(tmp_path_factory, hd_adder4_orfs):
    """ORFS on sky130hd (energy.run_hd) runs in the background (conftest.py hd_adder4_orfs)."""
    for t in ("openroad", "yosys", "magic", "ngspice", "klayout"):
        if shutil.which(t) is None:
            pytest.fail(f"{t} not on PATH")
    if not os.environ.get("FLOW_HOME") or not os.environ.get("PDK_ROOT"):
        pytest.fail("needs FLOW_HOME and PDK_ROOT")
    work = tmp_path_factory.mktemp("hd_adder4")
    r = cli.map_design([ROOT / "designs" / "dscrl_map" / "adder4.v"], "adder4", work / "map")
    hd_adder4_orfs()
    hd = ROOT / "build" / "pytest_blocks" / "hd_adder4"
    fig = energy.hd_figures("adder4", hd)
    assert fig["cell_area_um2"] > 0 and fig["latency_ns"] > 0
    assert not any("buf" in c for c in fig["cells"])          # no port buffers
    ok = energy.simulate_hd("adder4", hd, r, 4e-9, 1800)
    assert ok["checks"] == 16 * 5 and ok["errors"] == 0 and ok["energy_per_op_fj"] > 0
    # a wrong expectation (cout of vector 3 flipped) is caught on exactly that output
    from cellaudit.dscrl_map import blocks
    vecs, exp = blocks.spice_vectors(r, work / "ref")
    exp[3]["cout"] ^= 1
    bad = energy.simulate_hd("adder4", hd, r, 4e-9, 1800, Path(ok["netlist"]), vecs, exp)
    assert bad["errors"] == 1 and bad["failures"] == [(3, "cout")]
