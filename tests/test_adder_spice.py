"""ngspice on the extracted, routed DSCRL adder4 (cellaudit.block.adder_spice, issues 7 and 16;
the adder is `assign {cout, s} = a + b + cin;` mapped by `cellaudit dscrl-map`).

Fast tests: the result window is the one the Icarus self-check samples (two periods after the
operands for 4 levels), resistor lumping keeps ports and drops only resistors, bad inputs are
refused.

Slow tests (the adder mapped, routed and signed off from source as `make block` does, once a
session in the background: conftest.py adder4_block; then Magic + ngspice on it): every output rail is right for the 16 random vectors
on the extracted block, and a deck with the two rails of input a_0 swapped fails on exactly the
outputs whose value that swap changes."""
from __future__ import annotations

import copy
import os
import shutil
from pathlib import Path

import pytest

from cellaudit.block import adder_spice as asp
from cellaudit.char import clocks
from cellaudit.errors import CellAuditError
from cellaudit.tech import ROOT

LIB_GDS = ROOT / "build" / "gds" / "splitclock_sc12t.gds"
INFO4 = {"top": "adder4", "latency_phases": 4, "input_phase": "1",
         "inputs": {"a_0": ["a_0", "a_0_N"]}, "outputs": {"s_0": ["s_0", "s_0_N"]}}


def _need_sim():
    if not all(shutil.which(t) for t in ("magic", "ngspice", "openroad", "yosys", "iverilog")) or \
            not (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A").is_dir():
        pytest.fail("needs magic, ngspice, openroad, yosys, iverilog and $PDK_ROOT/sky130A")


# --- fast --------------------------------------------------------------------------------

def test_result_window_is_two_periods_after_the_operands():
    t = 4e-9
    period = clocks.FOUR_PHASE.period(t)
    for k in range(3):
        # operand set k: the PCL2-shaped pulse rising in t8 of period k, plateau t1 of k+1
        operand_plateau = (k * 8 + 8) * t
        w = asp.result_window(k, t, INFO4)
        assert w[1] == pytest.approx(operand_plateau + 2 * period)
        assert w[2] - w[1] == pytest.approx(t)          # the PCL plateau is one part
    # input phase 2, 3 levels: level 1 (phase 2) evaluates the PCL1 pulse of the same period,
    # level 3 one period later; outputs on phase 2
    w = asp.result_window(0, t, dict(INFO4, input_phase="2", latency_phases=3))
    assert asp.output_phase(dict(INFO4, input_phase="2", latency_phases=3)) == 2
    assert w[1] == pytest.approx((8 + 8) * t)


def test_bad_inputs_are_refused(tmp_path):
    with pytest.raises(CellAuditError, match="GDS file missing"):
        asp.simulate_extracted(tmp_path / "none.gds", tmp_path / "none.v", tmp_path, INFO4, [], [])
    sub = tmp_path / "x.spice"
    sub.write_text(".subckt adder4 a_0 s_0 VGND\n.ends\n")
    with pytest.raises(CellAuditError, match="a_0_N is not an input"):
        asp.deck(sub, ["a_0", "s_0", "VGND"], ["a_0"], ["s_0", "s_0_N"], INFO4, [{"a_0": 1}], [{"s_0": 0}],
                 "tt", 4e-9, 0.95, 0.01)
    with pytest.raises(CellAuditError, match="1 vectors but 0 expected"):
        asp.deck(sub, ["a_0", "s_0", "VGND"], ["a_0", "a_0_N"], ["s_0", "s_0_N"], INFO4, [{"a_0": 1}], [],
                 "tt", 4e-9, 0.95, 0.01)


# --- slow: the routed adder --------------------------------------------------------------

@pytest.fixture(scope="module")
def routed(adder4_block):
    """adder4 mapped, routed and signed off from source, as `make block` does (never a stale
    block)."""
    _need_sim()
    if not LIB_GDS.is_file():
        pytest.fail(f"routing the adder needs {LIB_GDS.relative_to(ROOT)} (`make cells`)")
    from cellaudit.dscrl_map import blocks
    out = ROOT / "build" / "pytest_blocks" / "adder4" / "block" / "adder4"
    s = adder4_block()
    return out, s, blocks.load("adder4", out)


@pytest.mark.slow
def test_adder_block_routes_and_signs_off(routed):
    s = routed[1]
    assert s["router_violations"] == 0 and s["drc_magic"] == 0 and s["drc_klayout"] == 0, s
    assert s["lvs"] == "match" and s["pclk_check"]["ok"] and s["ok"], s
    assert s["phase_problems"] == [] and s["selfcheck_vectors"] == 512 and s["selfcheck_mismatches"] == 0
    assert s["dscrl_instances"] == sum(s["map"]["cells"].values())


@pytest.fixture(scope="module")
def clean(routed) -> dict:
    from cellaudit.dscrl_map import blocks
    out, _, r = routed
    return blocks.spice(out, r)


@pytest.mark.slow
def test_extracted_adder_adds(clean):
    r = clean
    assert len(r["vectors"]) == 16
    assert r["checks"] == 16 * 10                      # s_0..s_3, cout and their _N rails
    assert r["errors"] == 0, r["failures"][:5]
    assert r["ok"]
    assert r["min_high_pct_vdl"] >= asp.bench.SWING_HIGH_FRAC * 100
    assert r["max_low_mv"] <= asp.bench.SWING_LOW_V * 1e3
    assert r["energy_per_op_fj"] > 0
    assert Path(r["deck"]).is_file() and Path(r["log"]).is_file()


@pytest.mark.slow
def test_swapped_operand_rails_fail(routed, clean, tmp_path):
    """a_0 and a_0_N exchanged in the deck: the block adds a ^ 1. Exactly the rails whose value
    differs between the two results must fail (so the checks look at the right cycle). The damage
    is the test's: a copy of the mapper's rail pairs with a_0's true and complement rails
    exchanged, so the deck drives the true rail with the complement's waveform."""
    from cellaudit.dscrl_map import blocks, selfcheck
    out, _, r = routed
    vecs, exp = blocks.spice_vectors(r, tmp_path / "ref")
    vecs, exp = vecs[:3], exp[:3]
    ins = r.graph.inputs
    flipped = [sum(int(v[b]) << k for k, b in enumerate(ins)) ^ (1 << ins.index("a_0")) for v in vecs]
    bad = selfcheck.reference(r.sources, r.graph, flipped, tmp_path / "ref_flipped")
    outs = [b for b, _ in r.graph.outputs]
    swapped = copy.deepcopy(r.info)
    rt, rc = swapped["inputs"]["a_0"]
    swapped["inputs"]["a_0"] = [rc, rt]
    res = asp.simulate_extracted(out / "adder4.gds", out / "adder4.v", tmp_path, swapped, vecs, exp,
                                 extracted=clean["netlist"], name="adder4_swap_a0")
    assert not res["ok"]
    want = set()
    for k in range(3):
        for j, o in enumerate(outs):
            if exp[k][o] != int(bad[k][j]):
                want |= {(k, o), (k, f"{o}_N")}
    assert want                                         # the damage changes some output
    assert {(f["vector"], f["rail"]) for f in res["failures"]} == want
    assert res["errors"] == len(want)


def test_steady_window_leaves_out_fill_and_drain(tmp_path):
    t = 4e-9
    period = clocks.FOUR_PHASE.period(t)
    # 4 levels from phase 1: level 1 evaluates vector k in period k + 1 (the PCL2 pulse rises in
    # the part before PCH1), level 4 in period k + 2; the window starts a period after that
    w0, w1, n = asp.steady_window(16, t, INFO4)
    assert (w0, w1, n) == (pytest.approx(3 * period), pytest.approx(17 * period), 14)
    with pytest.raises(CellAuditError, match="no period without pipeline fill"):
        asp.steady_window(2, t, INFO4)
    # the deck measures the window only when there is one (a short run still simulates)
    sub = tmp_path / "x.spice"
    sub.write_text(".subckt adder4 a_0 a_0_N s_0 s_0_N VGND\n.ends\n")
    for k, window in ((16, True), (2, False)):
        text, _, _ = asp.deck(sub, ["a_0", "a_0_N", "s_0", "s_0_N", "VGND"], ["a_0", "a_0_N"], ["s_0", "s_0_N"],
                              INFO4, [{"a_0": 1}] * k, [{"s_0": 0}] * k, "tt", t, 0.95, 0.01)
        assert ("measure tran w_pch1 integ" in text) is window
        assert f"from={3 * period:.6g} to={17 * period:.6g}" in text if window else True


@pytest.mark.slow
def test_report_power_within_15_percent_of_ngspice_and_halved_energy_is_caught(routed, clean, tmp_path):
    """`make dscrl-power`'s comparison (block/power.py) on the routed adder with the committed
    typical Liberty: report_power x period within 15 % of the ngspice steady-state energy per
    operation of the Magic-extracted block; every DSCRL input has a setup and a hold check
    against its PCH, met; no max_slew / max_capacitance violator. Damaged copies of the
    Liberty: E_PCH halved in every DSCRL cell leaves the 15 %; E_PCL halved moves report_power
    by exactly its 0 pF table values (the PCL pins' share of the block's energy at these
    loads is under 1 %, so it cannot leave the 15 %)."""
    from cellaudit.block import power
    from cellaudit.char import dscrl_lib
    out, _, r = routed
    res = power.compare(out, r.info, clean, power.LIBERTY)
    assert res["sta"]["dscrl_instances"] == sum(r.info["cells"].values())
    assert res["within"], res
    assert res["checks"]["dscrl_inputs"] > 0 and res["checks"]["unconstrained_dscrl_inputs"] == []
    assert res["checks"]["violators"] == [] and res["checks"]["violated_checks"] == []
    cells = {f"splitclock_sc12t__{c}": n for c, n in r.info["cells"].items()}
    e0 = {p: sum(n * dscrl_lib.energy_table(power.LIBERTY, c, p)["values"][0][0] for c, n in cells.items())
          for p in ("PCH", "PCL")}
    for pin, factor, leaves in (("PCH", 0.5, True), ("PCL", 0.5, False)):
        bad = dscrl_lib.scaled_energy_copy(power.LIBERTY, tmp_path / f"{pin}.lib", pin, factor)
        d = power.compare(out, r.info, clean, bad, name=f"adder4_{pin}_halved")
        assert d["sta_fj_per_op"] == pytest.approx(res["sta_fj_per_op"] - e0[pin] * 1e3 / 2, abs=0.01), (pin, d)
        assert d["within"] is not leaves, (pin, d["ratio"])
