"""DSCRL Verilog models (lib/splitclock_sc12t.v) behave as the Liberty says, under Icarus:
outputs are 0 while PCL is low (return to zero), the value evaluated at PCH rise appears at PCL
rise and does not follow the inputs afterwards, X_N = !X when evaluated, and an evaluation on
inputs that are not dual-rail valid gives x. Each check has a damaged model that must fail."""
from __future__ import annotations

import itertools
import re
from pathlib import Path

import pytest

from cellaudit import library
from cellaudit.char.dscrl_lib import func_of
from cellaudit.tech import ROOT
from cellaudit.tools.common import run_tool
from cellaudit.views import verilog

MODELS = ROOT / "lib" / "splitclock_sc12t.v"
DSCRL = [c for c in library.discover() if c.name.startswith("dscrl")]


def make_tb(cell, module_name: str) -> str:
    pins = cell.spec["pins"]
    trues = [p for p, d in pins.items() if d == "INPUT" and not p.endswith("_N")]
    f = func_of(cell.spec["logic"]["X"])
    n = len(trues)
    expect = "".join("1" if f(*(dict(zip(trues, reversed(v)))[k] for k in f.names)) else "0"
                     for v in itertools.product((0, 1), repeat=n))   # index 0 = all zero
    conns = [f".{p}(t[{k}]), .{p}_N(c[{k}])" for k, p in enumerate(trues)]
    return f"""`timescale 1ns/1ps
module tb;
  reg PCH = 0, PCL = 0;
  reg [{n - 1}:0] t = 0, c = 0;
  wire X, X_N;
  reg [0:{2 ** n - 1}] want = {2 ** n}'b{expect};
  integer v, errors = 0, checked = 0;
  {module_name} dut ({", ".join(conns)}, .X(X), .X_N(X_N), .PCH(PCH), .PCL(PCL));
  task chk(input ok, input [255:0] what);
    begin checked = checked + 1;
      if (!ok) begin errors = errors + 1;
        if (errors < 8) $display("FAIL v=%0d %0s X=%b X_N=%b", v, what, X, X_N); end
    end
  endtask
  initial begin
    for (v = 0; v < {2 ** n}; v = v + 1) begin
      t = v; c = ~v;                        // inputs on their plateau
      #1 PCH = 1;                           // evaluation
      #1 t = 0; c = 0;                      // inputs return to zero
      #0.5 chk(X === 1'b0 && X_N === 1'b0, "not zero while PCL low (before)");
      #0.5 PCL = 1;
      #0.1 chk(X === want[v] && X_N === !want[v], "value at PCL rise");
      t = ~v; c = v;                        // new valid inputs while PCL is high
      #0.4 chk(X === want[v] && X_N === !want[v], "followed the inputs after sampling");
      #0.5 PCL = 0;
      #0.1 chk(X === 1'b0 && X_N === 1'b0, "not zero while PCL low (after)");
      #0.4 PCH = 0; t = 0; c = 0;
      #1;
    end
    // both rails of every pair 0 at PCH rise: no valid evaluation, the model gives x
    #1 PCH = 1; #1 PCL = 1;
    #0.1 chk(X === 1'bx && X_N === 1'bx, "invalid dual-rail input not x");
    #1 PCL = 0; PCH = 0;
    $display("MODEL_RESULT checked=%0d errors=%0d", checked, errors);
    $finish;
  end
endmodule
"""


def simulate(tmp: Path, models_v: str, cell) -> tuple[int, int, str]:
    tmp.mkdir(parents=True, exist_ok=True)
    (tmp / "models.v").write_text(models_v)
    (tmp / "tb.v").write_text(make_tb(cell, cell.full_name))
    run_tool("iverilog", ["iverilog", "-g2012", "-o", "tb.vvp", "tb.v", "models.v"], cwd=tmp,
             log_path=tmp / "iverilog.log", timeout=60, cell=cell.full_name)
    p = run_tool("vvp", ["vvp", "-n", "tb.vvp"], cwd=tmp, log_path=tmp / "vvp.log", timeout=60,
                 cell=cell.full_name)
    m = re.search(r"MODEL_RESULT checked=(\d+) errors=(\d+)", p.stdout)
    assert m, p.stdout
    return int(m.group(1)), int(m.group(2)), p.stdout


@pytest.mark.parametrize("cell", DSCRL, ids=lambda c: c.name)
def test_dscrl_model_behaves(tmp_path, cell):
    checked, errors, out = simulate(tmp_path, MODELS.read_text(), cell)
    n = len([p for p, d in cell.spec["pins"].items() if d == "INPUT" and not p.endswith("_N")])
    assert checked == 4 * 2 ** n + 1 and errors == 0, out


def _one(cell, spec=None) -> str:
    return verilog.module(cell.full_name, library.pin_order(cell), spec or cell.spec)


def test_damaged_models_fail(tmp_path):
    cell = next(c for c in DSCRL if c.name == "dscrl_and2")
    good = _one(cell)
    assert simulate(tmp_path / "good", good, cell)[1] == 0
    damaged = {
        # no return to zero: the output holds its value while PCL is low
        "no_rtz": good.replace("assign X = PCL ? q_X : 1'b0;", "assign X = q_X;"),
        # transparent: the output follows the inputs instead of the value sampled
        "transparent": good.replace("assign X = PCL ? q_X : 1'b0;", "assign X = PCL & A & B;"),
        # the old combinational model
        "combinational": re.sub(r"(\);\n).*?(endmodule)", r"\1    assign X = A & B;\n    assign X_N = ~(A & B);\n\2",
                                good, flags=re.S),
        # X_N not the complement of X (a wrong logic key)
        "xn_not_complement": _one(cell, dict(cell.spec, **{k: {"X": "A & B", "X_N": "~(A | B)"}
                                                            for k in ("function", "logic")})),
        # no x on an invalid dual-rail input
        "no_x": good.replace("valid ? (A & B) : 1'bx", "(A & B)"),
    }
    for name, text in damaged.items():
        assert text != good, name
        checked, errors, out = simulate(tmp_path / name, text, cell)
        assert errors > 0, f"damaged model '{name}' passed:\n{out}"


def test_static_models_unchanged():
    text = MODELS.read_text()
    for c in library.shipped(library.discover()):
        if c.name.startswith("dscrl"):
            continue
        for out, expr in (c.spec.get("logic") or {}).items():
            assert verilog.logic_of(text, c.full_name).get(out) == expr, (c.name, out)
