"""ngspice on the extracted, routed 4-bit DSCRL adder (cellaudit.block.adder_spice, issue 7).

Fast tests: the result window is the one the Icarus testbench checks (two periods after the
operands), resistor lumping keeps ports and drops only resistors, bad inputs are refused.

Slow tests (the adder routed and signed off here from source as `make block` does, then Magic +
ngspice on it, ~10 min on 2 cores): every vector passes on the extracted block, and a deck with the two
rails of operand a0 swapped fails on exactly the outputs whose value that swap changes."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

import pytest

from cellaudit.block import adder, adder_spice as asp
from cellaudit.char import clocks
from cellaudit.errors import CellAuditError
from cellaudit.tech import ROOT

LIB_GDS = ROOT / "build" / "gds" / "splitclock_sc12t.gds"
have_sim = all(shutil.which(t) for t in ("magic", "ngspice")) and \
    (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A").is_dir()


# --- fast --------------------------------------------------------------------------------

def test_result_window_is_two_periods_after_the_operands():
    t = 4e-9
    period = clocks.FOUR_PHASE.period(t)
    for k in range(3):
        # operand set k: the PCL2-shaped pulse rising in t8 of period k, plateau t1 of k+1
        operand_plateau = (k * 8 + 8) * t
        w = asp.result_window(k, t)
        assert w[1] == pytest.approx(operand_plateau + adder.LATENCY_PERIODS * period)
        assert w[2] - w[1] == pytest.approx(t)          # the PCL plateau is one part


def test_lump_resistors_merges_nodes_and_keeps_ports():
    text = """.subckt c A X PCL a_1_2#
X0 X.t0 A.t0 PCL.t0 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 X X.n0 10
R1 X.n0 X.t0 5
R2 A A.t0 3
R3 PCL PCL.t0 1
R4 A X 7
C0 X.n0 0 1f
C1 X.t0 X 2f
C2 a_1_2.t0 0 1f
.ends
"""
    out = asp.lump_resistors(text)
    lines = out.splitlines()
    assert lines[0] == ".subckt c A X PCL a_1_2#"
    assert "X0 X A PCL VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15" in lines
    assert "R4 A X 7" in lines                          # between two ports: kept
    assert not any(l.startswith(("R0", "R1", "R2", "R3")) for l in lines)
    assert "C0 X 0 1f" in lines and not any(l.startswith("C1") for l in lines)
    assert "C2 a_1_2# 0 1f" in lines                    # Magic's a_x_y# port joins a_x_y.tN


def test_bad_inputs_are_refused(tmp_path):
    with pytest.raises(CellAuditError, match="GDS file missing"):
        asp.simulate_extracted(tmp_path / "none.gds", tmp_path / "none.v", tmp_path)
    v = tmp_path / "adder4.v"
    v.write_text("module adder4 (input a0, output s0);\nendmodule\n")
    (tmp_path / "adder4.gds").write_bytes(b"")
    with pytest.raises(CellAuditError, match="bad vector"):
        asp.simulate_extracted(tmp_path / "adder4.gds", v, tmp_path, vectors=[(16, 0, 0)])
    sub = tmp_path / "x.spice"
    sub.write_text(".subckt adder4 a0 s0 VGND\n.ends\n")
    with pytest.raises(CellAuditError, match="a0_n is not an input"):
        asp.deck(sub, ["a0", "s0", "VGND"], ["a0"], ["s0"], [(0, 0, 0)], "tt", 4e-9, 0.95, 0.01)


# --- slow: the routed adder --------------------------------------------------------------

@pytest.fixture(scope="module")
def routed(tmp_path_factory) -> tuple[Path, Path]:
    """adder4 routed and signed off from source, as `make block` does (never a stale block)."""
    if shutil.which("openroad") is None or not LIB_GDS.is_file():
        pytest.fail(f"routing the adder needs openroad and {LIB_GDS.relative_to(ROOT)} (`make cells`)")
    from cellaudit.block import run
    build = tmp_path_factory.mktemp("adder4_build")
    (build / "gds").mkdir()
    shutil.copy(LIB_GDS, build / "gds" / LIB_GDS.name)
    s = run.run_block("adder4", build, timeout=3600)
    out = build / "block" / "adder4"
    return out / "adder4.gds", out / "adder4.v", s


@pytest.mark.slow
def test_adder_block_routes_and_signs_off(routed):
    s = routed[2]
    assert s["router_violations"] == 0 and s["drc_magic"] == 0 and s["drc_klayout"] == 0, s
    assert s["lvs"] == "match" and s["pclk_check"]["ok"] and s["ok"], s
    assert s["dscrl_instances"] == 30


@pytest.fixture(scope="module")
def clean(routed, tmp_path_factory) -> dict:
    gds, v, _ = routed
    return asp.simulate_extracted(gds, v, tmp_path_factory.mktemp("adder_spice"))


@pytest.mark.slow
def test_extracted_adder_adds(clean):
    r = clean
    assert r["checks"] == len(asp.VECTORS) * 10         # s0..s3, cout and their _n rails
    assert r["errors"] == 0, r["failures"][:5]
    assert r["ok"]
    assert r["min_high_pct_vdl"] >= asp.bench.SWING_HIGH_FRAC * 100
    assert r["max_low_mv"] <= asp.bench.SWING_LOW_V * 1e3
    assert Path(r["deck"]).is_file() and Path(r["log"]).is_file()


@pytest.mark.slow
def test_swapped_operand_rails_fail(routed, clean, tmp_path):
    """a0 and a0_n exchanged in the deck: the block adds a ^ 1. Exactly the rails whose value
    differs between the two sums must fail (so the checks look at the right cycle)."""
    gds, v, _ = routed
    vectors = [(0, 0, 0), (15, 1, 0), (7, 9, 1)]
    r = asp.simulate_extracted(gds, v, tmp_path, vectors=vectors, swap_rails=("a0",),
                               extracted=clean["netlist"], name="adder4_swap_a0")
    assert not r["ok"]
    want = set()
    for k, (a, b, c) in enumerate(vectors):
        good, bad = asp.expected_bits(a, b, c), asp.expected_bits(a ^ 1, b, c)
        for o in good:
            if good[o] != bad[o]:
                want |= {(k, o), (k, f"{o}_n")}
    assert want                                         # the damage changes some output
    assert {(f["vector"], f["rail"]) for f in r["failures"]} == want
    assert r["errors"] == len(want)
