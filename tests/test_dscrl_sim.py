"""ngspice wrapper and DSCRL benches. Tests that run the kit models are marked `slow`
(each well under 60 s); `pytest -m "not slow"` keeps only the quick ones."""
import os
import shutil
from pathlib import Path

import pytest

from cellaudit import oppoints
from cellaudit.char import dscrl_bench as b
from cellaudit.errors import CellAuditError
from cellaudit.tools import ngspice

ROOT = Path(__file__).resolve().parents[1]
BUF = ROOT / "cells/dscrl_buf/dscrl_buf.spice"
BUF_CELL = "splitclock_sc12t__dscrl_buf_1"
CUT_B = ROOT / "tests/cases/sim/dscrl_buf_cutB.spice"
OP = oppoints.dscrl_point("tt", t=4e-9)     # the chosen VDL (reports/dscrl_buf_sim.md), T = 4 ns
VDL = OP.vdl

have_ngspice = shutil.which("ngspice") is not None
have_pdk = bool(os.environ.get("PDK_ROOT")) and (Path(os.environ.get("PDK_ROOT", "/")) / "sky130A").is_dir()


def buf(netlist=BUF, func=lambda a: a):
    return b.GateSpec(netlist, BUF_CELL, ["A"], func)


# ------------------------------------------------------------------ quick (no kit models)
def test_ports_matched_by_name():
    spec = buf()
    assert spec.ports == ["A", "A_N", "X", "X_N", "PCH", "PCL", "VPWR", "VGND", "VPB", "VNB"]
    line = b.instance(spec, "u", {p: p.lower() for p in spec.ports})
    assert line == f"Xu a a_n x x_n pch pcl vpwr vgnd vpb vnb {BUF_CELL}"


def test_gate_spec_rejects_wrong_ports_and_missing_subckt():
    with pytest.raises(CellAuditError, match="ports do not match"):
        b.GateSpec(BUF, BUF_CELL, ["A", "B"], lambda a, c: a and c)    # no B / B_N pins
    with pytest.raises(CellAuditError, match="no .subckt"):
        b.GateSpec(BUF, "splitclock_sc12t__nosuch", ["A"], lambda a: a)


def test_all_pairs_sequence():
    for n in (1, 2, 3):
        seq = b.sequence_all_pairs(n)
        pairs = set(zip(seq, seq[1:]))
        assert len(pairs) == 4 ** n             # every value follows every value
        assert len(seq) == 4 ** n + 1


def test_wrapper_parses_measures(tmp_path):
    deck = "* rc\nV1 in 0 pwl(0 0 1n 1)\nR1 in out 1k\nC1 out 0 1p\n.tran 10p 10n\n" \
           ".measure tran vend find v(out) at=10n\n.end\n"
    res = ngspice.run(deck, tmp_path, "rc", cell="rc", required=["vend"])
    assert res.measures["vend"] == pytest.approx(1.0, abs=0.01)
    assert res.log_path.is_file()


def test_wrapper_errors_name_cell_tool_and_log(tmp_path):
    with pytest.raises(CellAuditError) as exc:            # unknown subckt
        ngspice.run("* bad\nX1 a b nosuch\nV1 a 0 1\n.op\n.end\n", tmp_path, "bad", cell="cellX")
    msg = str(exc.value)
    assert "cellX" in msg and "ngspice" in msg and str(tmp_path / "bad.log") in msg
    assert "\n" not in msg
    with pytest.raises(CellAuditError, match="missing"):   # a measure that cannot come out
        ngspice.run("* m\nV1 a 0 1\nR1 a 0 1k\n.tran 1n 10n\n.measure tran q find v(a) at=20n\n.end\n",
                    tmp_path, "m", cell="c", required=["q"], allow_failed_measures=True)
    with pytest.raises(CellAuditError, match="timed out"):
        ngspice.run("* long\nV1 a 0 sin(0 1 1g)\nR1 a 0 1k\n.tran 1p 100u\n.measure tran q max v(a)\n.end\n",
                    tmp_path, "long", cell="c", timeout=1.0)


# ------------------------------------------------------------------ slow (kit models)
@pytest.mark.slow
def test_function_tt_passes_and_cut_node_b_fails(tmp_path):
    good = b.function_test(buf(), tmp_path, OP, 0.1)
    assert good.passed, good.summary()
    assert len(good.checks) == 10                          # 5 cycles x (X, X_N)
    cut = b.function_test(buf(CUT_B), tmp_path, OP, 0.1, name="cut")
    assert not cut.passed, cut.summary()
    assert any(c.output == "X_N" and c.expect for c in cut.failures())


@pytest.mark.slow
def test_function_ss_passes_and_wrong_truth_function_fails(tmp_path):
    ss = oppoints.dscrl_point("ss", t=4e-9)
    good = b.function_test(buf(), tmp_path, ss, 0.1)
    assert good.passed, good.summary()
    # the same cell checked against the inverse function must fail every check
    wrong = b.function_test(buf(func=lambda a: not a), tmp_path, ss, 0.1, name="wrong")
    assert not wrong.passed and len(wrong.failures()) == len(wrong.checks)


@pytest.mark.slow
def test_vtn_body_effect_and_vdl_choice(tmp_path):
    vtn = b.measure_vtn(tmp_path, [0.0, 0.9, 1.2])
    assert 0.4 < vtn[0.0] < 0.9
    assert vtn[0.0] < vtn[0.9] < vtn[1.2]                  # body effect raises Vtn
    assert OP.vdh > 0.9 + vtn[0.9] and not OP.vdh > 1.2 + vtn[1.2]
    pts, _ = b.vdl_sweep(buf(), tmp_path, [0.9, 1.2], [0.01, 0.95], oppoints.dscrl_point(t=30e-9), jobs=2)
    reach = {(p.vdl, p.cl_pf): p.reach for p in pts}
    assert reach[(0.9, 0.95)] >= b.TRACK_FRAC              # tracks at 0.9 V, T = 30 ns
    assert reach[(1.2, 0.95)] < b.TRACK_FRAC               # not at 1.2 V (VDH - Vtn too small)
    assert b.choose_vdl(pts, vtn, OP.vdh) == 0.9
    # damaged sweep data: a failing point at 0.9 V must remove 0.9 from the choice
    bad = [b.SweepPoint(p.vdl, p.cl_pf, p.x_high * (0.5 if p.vdl == 0.9 else 1), p.xn_high) for p in pts]
    assert b.choose_vdl(bad, vtn, OP.vdh) is None


@pytest.mark.slow
def test_energy_is_adiabatic_and_abrupt_clock_is_caught(tmp_path):
    cl = 0.1
    slow = b.characterise(buf(), tmp_path, oppoints.dscrl_point(t=30e-9), [cl])[0]
    assert slow.e_pch > 0 and slow.e_pcl > 0
    conventional = 1e-12 * cl * VDL ** 2                   # CV^2 of charging CL through a switch
    assert slow.e_pcl < 0.25 * conventional
    # a near-abrupt clock (T = 50 ps) is not adiabatic: the same bound must catch it
    fast = b.characterise(buf(), tmp_path, oppoints.dscrl_point(t=0.05e-9), [cl], name="abrupt",
                          measures=("energy", "swing"))[0]
    assert fast.e_pcl > 0.25 * conventional


def test_margin_candidates_pass_every_condition_highest_first():
    from cellaudit.char import dscrl_sim as ds
    margin = {("tt", 1.8): {"pass": [0.7, 0.75, 0.8, 0.85, 0.9, 0.95]},
              ("tt", 1.71): {"pass": [0.7, 0.75, 0.8, 0.85]},
              ("ss", 1.8): {"pass": [0.75, 0.8, 0.85, 0.9]}}
    assert ds.margin_candidates(0.95, margin) == [0.85, 0.8, 0.75]
    assert ds.margin_candidates(0.8, margin) == [0.8, 0.75]     # never above the nominal choice
    # damaged: one condition passing nothing leaves no candidate
    assert ds.margin_candidates(0.95, {**margin, ("ff", 1.95): {"pass": []}}) == []


@pytest.mark.slow
def test_vtn_definitions_and_a_bad_method(tmp_path):
    cur = b.measure_vtn(tmp_path, [0.0, 0.95])
    ext = b.measure_vtn(tmp_path, [0.0, 0.95], method="extrapolated")
    # the extrapolated threshold lies above the 100 nA one, both rise with the body effect
    assert all(ext[v] > cur[v] for v in cur) and cur[0.95] > cur[0.0] and ext[0.95] > ext[0.0]
    assert 0.4 < cur[0.0] < ext[0.0] < 0.9
    with pytest.raises(CellAuditError, match="method 'gm' unknown"):
        b.measure_vtn(tmp_path, [0.0], method="gm")


def test_vdl_margin_row_follows_the_sweep():
    """make dscrl-sim writes the VDL-with-margin row from its own results: none when a VDL with
    margin exists; otherwise the conditions no VDL passes and the cell failures of the candidates."""
    from cellaudit.char import dscrl_sim
    margin = {("tt_025C_1v80", 1.8): {"pass": [0.85, 0.9]}, ("ss_n40C_1v60", 1.71): {"pass": []}}
    assert dscrl_sim.margin_misses(margin, 0.9, {}, 0.95) == []
    rows = dscrl_sim.margin_misses(margin, None, {}, 0.95)
    assert len(rows) == 1 and "none at ss_n40C_1v60 at VDH 1.71 V" in rows[0].measured
    margin[("ss_n40C_1v60", 1.71)]["pass"] = [0.85]
    rows = dscrl_sim.margin_misses(margin, None, {0.85: ["splitclock_sc12t__dscrl_mux2_1 at ss: FAIL"]}, 0.95)
    assert "only at 0.85 V" in rows[0].measured and "1 cell-condition failures" in rows[0].measured
