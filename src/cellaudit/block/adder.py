"""flow/adder4: a 4-bit dual-rail DSCRL ripple-carry adder, bit-level pipelined.

Every DSCRL gate is a pipeline stage: logic level k is clocked by phase 1 (PCH1/PCL1) when k is
odd and by phase 2 (PCH2/PCL2) when k is even; the top-level inputs are level 0 (they must be
valid while PCH1 rises, as a phase-2 stage's outputs are). Full adder i:

    c[i+1] = maj3(a_i, b_i, c_i)        at level i+1
    p_i    = xor2(a_i, b_i)             at level i      (level 1 for bit 0)
    s_i    = xor2(p_i, c_i)             at level i+1    (level 2 for bit 0)

so the carry ripples one level per bit and each bit's operands are skewed to meet it: a_i and b_i
pass through i buffers (dscrl_buf_1) before the majority gate, p_i is taken from the copies
one level earlier (i >= 1), c0 gets one buffer for s0, and the sums are de-skewed at the output
(s0, s1 +2 buffers, s2 +1) so that s3..s0 and cout all leave at level 4, together, two clock
periods after their operands entered. One new operand set can enter every period.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from ..errors import CellAuditError
from ..tech import ROOT
from ..tools import iverilog
from .lef import Macro
from .netlist import PCLK_NETS, Netlist, dscrl_inst, rail_pairs

LIB = "splitclock_sc12t"
XOR, MAJ, BUF = f"{LIB}__dscrl_xor2_1", f"{LIB}__dscrl_maj3_1", f"{LIB}__dscrl_buf_1"
REQUIRED = (XOR, MAJ, BUF)
BITS = 4
LEVELS = BITS           # output level
LATENCY_PERIODS = LEVELS // 2


def missing_cells(macros: dict[str, Macro]) -> list[str]:
    return [c for c in REQUIRED if c not in macros]


def phase(level: int) -> int:
    return 1 if level % 2 else 2


def adder4(macros: dict[str, Macro]) -> Netlist:
    missing = missing_cells(macros)
    if missing:
        raise CellAuditError(f"adder4: cells not in the LEF yet: {', '.join(missing)}")
    for c, n in ((XOR, 2), (MAJ, 3), (BUF, 1)):
        if len(rail_pairs(macros[c].inputs)) != n or len(rail_pairs(macros[c].outputs)) != 1:
            raise CellAuditError(f"adder4: {c} does not have {n} dual-rail inputs and one dual-rail output")
    nl = Netlist("adder4")
    nl.inputs += list(PCLK_NETS)
    for i in range(BITS):
        nl.inputs += [f"a{i}", f"a{i}_n", f"b{i}", f"b{i}_n"]
    nl.inputs += ["cin", "cin_n"]
    count = {"n": 0}

    def gate(cell: str, level: int, ins: list[tuple[str, str]], out: str | None = None) -> tuple[str, str]:
        count["n"] += 1
        o = out or f"n{count['n']}_l{level}"
        name = f"l{level}_{cell.split('__')[-1].replace('dscrl_', '').replace('_1', '')}_{count['n']}"
        dscrl_inst(nl, name, macros[cell], phase(level), ins, [(o, f"{o}_n")])
        return o, f"{o}_n"

    # a_i, b_i delayed to level k: delay[(x, i)][k]
    delayed: dict[tuple[str, int], list[tuple[str, str]]] = {}
    for i in range(BITS):
        for x in ("a", "b"):
            chain = [(f"{x}{i}", f"{x}{i}_n")]
            for k in range(1, i + 1):
                chain.append(gate(BUF, k, [chain[-1]]))
            delayed[(x, i)] = chain
    carry = [("cin", "cin_n")]          # c_i at level i
    sums: list[tuple[tuple[str, str], int]] = []
    c0_l1 = gate(BUF, 1, [carry[0]])
    for i in range(BITS):
        a_i, b_i = delayed[("a", i)], delayed[("b", i)]
        last = i == BITS - 1
        carry.append(gate(MAJ, i + 1, [a_i[i], b_i[i], carry[i]], "cout" if last else None))
        if i == 0:
            p = gate(XOR, 1, [a_i[0], b_i[0]])
            s, lvl = gate(XOR, 2, [p, c0_l1]), 2
        else:
            p = gate(XOR, i, [a_i[i - 1], b_i[i - 1]])
            s, lvl = gate(XOR, i + 1, [p, carry[i]]), i + 1
        sums.append((s, lvl))
    for i, (s, lvl) in enumerate(sums):
        while lvl < LEVELS:
            lvl += 1
            s = gate(BUF, lvl, [s], f"s{i}" if lvl == LEVELS else None)
        if s[0] != f"s{i}":            # already at the output level: rename the net to the port
            for inst in nl.insts:
                for p, n in inst.conns.items():
                    if n in s:
                        inst.conns[p] = f"s{i}" + ("_n" if n.endswith("_n") else "")
    for i in range(BITS):
        nl.outputs += [f"s{i}", f"s{i}_n"]
    nl.outputs += ["cout", "cout_n"]
    return nl


# --- Icarus simulation over all 512 input combinations -------------------------------------

def dscrl_functions(models_v: str) -> dict[str, dict[str, str]]:
    """{module: {output: expression}} of the DSCRL modules (with PCH/PCL ports) in the library
    Verilog: from their `assign` lines (combinational models) or, for the clocked models of
    views/verilog.py, from the value each output's register takes when PCH rises
    (`e_X <= valid ? (expr) : 1'bx`)."""
    out = {}
    for m in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", models_v, re.S):
        if not re.search(r"\bPCH\b", m.group(2)):
            continue
        if is_clocked(m.group(3)):
            f = dict(re.findall(r"\be_(\w+)\s*<=\s*valid\s*\?\s*(.*?)\s*:\s*1'bx\s*;", m.group(3)))
        else:
            f = dict(re.findall(r"assign\s+(\w+)\s*=\s*(.*?);", m.group(3)))
        if not f:
            raise CellAuditError(f"adder4: cannot read the function of {m.group(1)} from its model")
        out[m.group(1)] = f
    return out


def is_clocked(body: str) -> bool:
    return bool(re.search(r"posedge\s+PCH\b", body))


def library_is_clocked(models_v: str) -> bool:
    """True when every DSCRL model of the file is a clocked model (PCH/PCL sequenced)."""
    bodies = [m.group(3) for m in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", models_v, re.S)
              if re.search(r"\bPCH\b", m.group(2))]
    return bool(bodies) and all(is_clocked(b) for b in bodies)


def comb_models(models_v: str) -> str:
    """Combinational DSCRL models (one assign per output) written from the library's functions."""
    text = ["// Combinational DSCRL models for the adder4 testbench (generated by cellaudit.block.adder)"]
    for mod, assigns in dscrl_functions(models_v).items():
        m = re.search(rf"\bmodule\s+{mod}\s*\((.*?)\);", models_v, re.S)
        header = re.sub(r"`ifdef USE_POWER_PINS.*?`endif", "", m.group(1), flags=re.S)
        text.append(f"module {mod} ({header});")
        text += [f"    assign {o} = {e};" for o, e in assigns.items()]
        text.append("endmodule")
    return "\n".join(text) + "\n"


def clocked_models(models_v: str) -> str:
    """Behavioural clocked DSCRL models written from the library's combinational assigns: the
    cell evaluates when its PCH rises (its inputs are the previous stage's outputs, valid while
    that stage's PCL is high), drives X/X_N while its PCL is high and returns both rails to zero
    while PCL is low (cells/dscrl_buf/README.md, Clocks)."""
    text = ["// Clocked DSCRL models for the adder4 testbench (generated by cellaudit.block.adder)"]
    for mod, assigns in dscrl_functions(models_v).items():
        m = re.search(rf"\bmodule\s+{mod}\s*\((.*?)\);", models_v, re.S)
        header = re.sub(r"`ifdef USE_POWER_PINS.*?`endif", "", m.group(1), flags=re.S)
        trues = [o for o in assigns if not o.endswith("_N")]
        text.append(f"module {mod} ({header});")
        for o in trues:
            text.append(f"    reg v_{o} = 1'b0;")
            text.append(f"    always @(posedge PCH) v_{o} <= {assigns[o]};")
            text.append(f"    assign {o} = PCL & v_{o};")
            if f"{o}_N" in assigns:
                text.append(f"    assign {o}_N = PCL & ~v_{o};")
        text.append("endmodule")
    return "\n".join(text) + "\n"


def testbench(mode: str) -> str:
    """mode 'comb': the library's models as they are (combinational assigns), one vector at a
    time. mode 'clocked': the clocked models, a new vector every period, results checked
    LATENCY_PERIODS periods later, and every output rail pair checked to return to zero."""
    ports = ", ".join(
        [f".{p}({p})" for p in PCLK_NETS]
        + [f".{x}{i}{s}({x}{i}{s})" for i in range(BITS) for x in "ab" for s in ("", "_n")]
        + [".cin(cin)", ".cin_n(cin_n)"]
        + [f".s{i}{s}(s{i}{s})" for i in range(BITS) for s in ("", "_n")] + [".cout(cout)", ".cout_n(cout_n)"])
    common = f"""
`timescale 1ns/1ps
module tb;
  reg PCH1 = 0, PCL1 = 0, PCH2 = 0, PCL2 = 0;
  reg [3:0] a = 0, b = 0; reg c = 0; reg drive = 0;
  wire a0 = drive & a[0], a1 = drive & a[1], a2 = drive & a[2], a3 = drive & a[3];
  wire b0 = drive & b[0], b1 = drive & b[1], b2 = drive & b[2], b3 = drive & b[3];
  wire a0_n = drive & ~a[0], a1_n = drive & ~a[1], a2_n = drive & ~a[2], a3_n = drive & ~a[3];
  wire b0_n = drive & ~b[0], b1_n = drive & ~b[1], b2_n = drive & ~b[2], b3_n = drive & ~b[3];
  wire cin = drive & c, cin_n = drive & ~c;
  wire s0, s1, s2, s3, s0_n, s1_n, s2_n, s3_n, cout, cout_n;
  adder4 dut ({ports});
  wire [4:0] sum = {{cout, s3, s2, s1, s0}};
  wire [4:0] sum_n = {{cout_n, s3_n, s2_n, s1_n, s0_n}};
  integer v, errors = 0, checked = 0;
"""
    if mode == "comb":
        body = """
  initial begin
    PCH1 = 1; PCL1 = 1; PCH2 = 1; PCL2 = 1; drive = 1;
    for (v = 0; v < 512; v = v + 1) begin
      {c, b, a} = v[8:0];
      #1;
      checked = checked + 1;
      if (sum !== a + b + c || sum_n !== ~(a + b + c) & 5'h1f) begin
        errors = errors + 1;
        if (errors < 10) $display("MISMATCH a=%0d b=%0d c=%0d sum=%b sum_n=%b", a, b, c, sum, sum_n);
      end
    end
    $display("SIM_RESULT comb checked=%0d errors=%0d", checked, errors);
    $finish;
  end
endmodule
"""
    else:
        L = LATENCY_PERIODS
        body = f"""
  // One period = 8 time units (t1..t8 of cells/dscrl_buf/README.md, period k starts at 8k):
  // PCH1 high [1,7), PCL1 high [4,6); phase 2 is phase 1 shifted by 4: PCH2 high [5,11),
  // PCL2 high [8,10) = [0,2) of the next period. The operands are driven like a phase-2 stage's
  // outputs, [0,2) of their period, and return to zero; level {LEVELS} (phase 2) gives the
  // result of operand set k in [0,2) of period k+{L}.
  reg [8:0] hist [0:600];
  integer k;
  reg [4:0] want;
  initial begin
    for (k = 0; k < 512 + {L}; k = k + 1) begin
      PCL2 = 1;
      if (k < 512) begin {{c, b, a}} = k[8:0]; hist[k] = k[8:0]; drive = 1; end
      #1 PCH1 = 1;
      #0.5 if (k >= {L}) begin
        checked = checked + 1;
        want = hist[k-{L}][3:0] + hist[k-{L}][7:4] + hist[k-{L}][8];
        if (sum !== want || sum_n !== (~want & 5'h1f)) begin
          errors = errors + 1;
          if (errors < 10) $display("MISMATCH set %0d: sum=%b sum_n=%b want %b", k-{L}, sum, sum_n, want);
        end
      end
      #0.5 PCL2 = 0; drive = 0;
      #1 PCH2 = 0;
      #0.5 if (sum !== 5'b0 || sum_n !== 5'b0) begin
        errors = errors + 1;
        if (errors < 10) $display("NOT RETURNED TO ZERO in period %0d: %b %b", k, sum, sum_n);
      end
      #0.5 PCL1 = 1;
      #1 PCH2 = 1;
      #1 PCL1 = 0;
      #1 PCH1 = 0;
      #1;
    end
    $display("SIM_RESULT clocked checked=%0d errors=%0d", checked, errors);
    $finish;
  end
endmodule
"""
    return common + body


def simulate(out: Path, models: Path | None = None, timeout: float = 120.0) -> dict:
    """Run both testbenches with Icarus on out/adder4.v; returns figures for the summary."""
    out = Path(out).resolve()
    models = Path(models or ROOT / "lib" / f"{LIB}.v").resolve()
    sim = out / "sim"
    sim.mkdir(parents=True, exist_ok=True)
    models_v = models.read_text()
    clocked = sim / "dscrl_clocked.v"
    clocked.write_text(clocked_models(models_v))
    comb = sim / "dscrl_comb.v"
    comb.write_text(comb_models(models_v))
    # comb: combinational models from the library's functions, one vector at a time;
    # clocked: our clocked models written from the same functions; library: the library's own
    # clocked models (views/verilog.py), when every DSCRL model there is clocked
    runs = [("comb", comb, "comb"), ("clocked", clocked, "clocked")]
    if library_is_clocked(models_v):
        runs.append(("library", models, "clocked"))
    res = {}
    for mode, libv, bench in runs:
        tb = sim / f"tb_{mode}.v"
        tb.write_text(testbench(bench))
        stdout = iverilog.simulate([tb, out / "adder4.v", libv.resolve()], sim, "adder4", f"tb_{mode}",
                                   timeout=timeout)
        m = re.search(r"SIM_RESULT \w+ checked=(\d+) errors=(\d+)", stdout)
        if not m:
            raise CellAuditError(f"adder4: {mode} simulation printed no result (log: {sim / f'vvp_tb_{mode}.log'})")
        res[f"sim_{mode}_checked"], res[f"sim_{mode}_errors"] = int(m.group(1)), int(m.group(2))
    res["sim_ok"] = all(res[f"sim_{mode}_checked"] == 512 and res[f"sim_{mode}_errors"] == 0
                        for mode, _, _ in runs)
    return res
