"""Function test of the DSCRL cells on their RC-extracted netlists (sign-off step).

Per cell and corner (tt, ss): the one DSCRL bench's `function_test` on the Magic RC netlist
(entry["rc_netlist"] of the sign-off), the cell a phase-1 cell of the asymmetric 4-phase clock,
at the corner's DSCRL operating point (tech/sky130/operating_points.yaml: VDL chosen by the
sweep, reports/dscrl_buf_sim.md), CL 0.1 pF on X and X_N, T = dscrl.t_signoff (the short part:
the harder case and the short transient). Pass mark: the
stated swing (X/X_N that should be 1 >= 90 % VDL on the PCL plateau, the other <= 100 mV over
the whole PCL pulse) in every evaluation cycle.

Input sequence: every input value, each entered once from a value with X = 0 and once from a
value with X = 1 (so both histories of the internal nodes are met): for 1-2 inputs the full
de Bruijn order of all ordered pairs (buffer: repeated twice), for 3 inputs a shorter sequence
with that property (the bench's policy 'both_histories'), which keeps one run at ~10 s.

Expected outputs: the Verilog model (lib/<lib>.v) through Icarus, inputs applied as dual-rail
values and PCH then PCL raised (works for a plain `assign` model and for a model that evaluates
on the clock); if the model gives x/z, no answer or X_N != ~X, the truth function of the
cell's `logic` key is used instead and the detail says so. Where both answer they must agree.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

from .. import library, oppoints
from ..errors import CellAuditError
from ..tech import ROOT
from ..tools.common import run_tool
from . import boolexpr
from . import dscrl_bench as b

T_SIGNOFF = float(oppoints.dscrl("t_signoff"))
CL_PF = 0.1
CORNERS = ("tt", "ss")          # model sections: their shipped corners (oppoints.corner_of)


@dataclass
class RcFuncResult:
    cell: str
    corner: str
    ok: bool
    detail: str
    seconds: float = 0.0
    min_high_frac: float | None = None
    max_low_v: float | None = None
    cycles: int = 0
    reference: str = ""


# ------------------------------------------------------------------ truth of the logic key
def logic_function(expr: str):
    """A Verilog-style expression (~ & ^ | ?: parentheses, names) as f(env) -> bool
    (char/boolexpr.py parses it)."""
    node = boolexpr.parse(expr, "logic")
    return lambda env: bool(node.eval({k: int(bool(v)) for k, v in env.items()}))


def dual_rail_inputs(cell: library.CellSpec) -> list[str]:
    pins = cell.spec.get("pins") or {}
    ins = [p for p, d in pins.items() if d == "INPUT"]
    true = [p for p in ins if not p.endswith("_N")]
    if sorted(ins) != sorted(true + [f"{p}_N" for p in true]):
        raise CellAuditError(f"{cell.full_name}: inputs {ins} are not dual-rail pairs P, P_N")
    return true


def logic_truth(cell: library.CellSpec) -> dict[tuple[bool, ...], bool]:
    logic = cell.spec.get("logic") or {}
    if "X" not in logic:
        raise CellAuditError(f"{cell.full_name}: layout.yaml has no logic X")
    ins = dual_rail_inputs(cell)
    fx = logic_function(str(logic["X"]))
    fxn = logic_function(str(logic["X_N"])) if "X_N" in logic else None
    out = {}
    for v in itertools.product((False, True), repeat=len(ins)):
        env = dict(zip(ins, v))
        env.update({f"{k}_N": not x for k, x in env.items()})
        x = fx(env)
        if fxn is not None and fxn(env) == x:
            raise CellAuditError(f"{cell.full_name}: logic X_N is not the complement of X at {env}")
        out[v] = x
    return out


def verilog_truth(cell: library.CellSpec, work: Path) -> tuple[dict | None, str]:
    """X for every input value from the Verilog model, or (None, why not usable)."""
    ins = dual_rail_inputs(cell)
    rails = [r for p in ins for r in (p, f"{p}_N")]
    vals = list(itertools.product((0, 1), repeat=len(ins)))
    tb = ["module tb;"] + [f"  reg {r};" for r in rails] + ["  reg PCH, PCL;", "  wire X, X_N;",
          f"  {cell.full_name} dut ({', '.join(f'.{r}({r})' for r in rails)}, .PCH(PCH), .PCL(PCL), "
          ".X(X), .X_N(X_N));", "  initial begin"]
    for v in vals:
        tb.append("    PCH = 0; PCL = 0; " + " ".join(f"{p} = 1'b{x}; {p}_N = 1'b{1 - x};"
                                                     for p, x in zip(ins, v)))
        tb += ["    #1 PCH = 1;", "    #1 PCL = 1;",
               "    #1 $display(\"OUT %b %b\", X, X_N);"]
    tb += ["    $finish;", "  end", "endmodule"]
    work.mkdir(parents=True, exist_ok=True)
    (work / "tb.v").write_text("\n".join(tb) + "\n")
    libv = ROOT / "lib" / f"{cell.full_name.split('__')[0]}.v"
    try:
        run_tool("iverilog", ["iverilog", "-g2012", "-o", "tb.vvp", "tb.v", str(libv)], cwd=work,
                 log_path=work / "iverilog.log", cell=cell.full_name, timeout=60)
        out = run_tool("vvp", ["vvp", "-n", "tb.vvp"], cwd=work, log_path=work / "vvp.log",
                       cell=cell.full_name, timeout=60).stdout
    except CellAuditError as exc:
        return None, f"Verilog model not usable ({exc})"
    rows = [l.split()[1:] for l in out.splitlines() if l.startswith("OUT")]
    if len(rows) != len(vals):
        return None, f"Verilog model not usable ({len(rows)} answers for {len(vals)} values)"
    truth = {}
    for v, (x, xn) in zip(vals, rows):
        if x not in "01" or xn not in "01" or x == xn:
            return None, f"Verilog model not usable (X={x} X_N={xn} at {dict(zip(ins, v))})"
        truth[tuple(bool(a) for a in v)] = x == "1"
    return truth, "Verilog model (Icarus)"


def reference(cell: library.CellSpec, work: Path) -> tuple[dict, str]:
    """Expected X per input value, and which reference gave it. Raises if model and logic key
    disagree (a real inconsistency of the library)."""
    logic = logic_truth(cell)
    model, how = verilog_truth(cell, work)
    if model is None:
        return logic, f"logic key ({how})"
    bad = [v for v in logic if logic[v] != model[v]]
    if bad:
        raise CellAuditError(f"{cell.full_name}: Verilog model and logic key disagree at "
                             f"{dict(zip(dual_rail_inputs(cell), bad[0]))}")
    return model, "Verilog model (Icarus), = logic key"


# ------------------------------------------------------------------------- sequences
def sequence_for(n: int, func) -> tuple[list[tuple[bool, ...]], int]:
    """(sequence, repeat) of the sign-off test for an n-input gate."""
    if n == 1:
        return b.sequence_all_pairs(1), 2
    if n == 2:
        return b.sequence_all_pairs(2), 1
    vals = [tuple(bool(x) for x in v) for v in itertools.product((0, 1), repeat=n)]
    return b.sequence_both_histories(vals, func), 1


# ----------------------------------------------------------------------------- the test
def gate_spec(cell: library.CellSpec, netlist: Path, truth: dict) -> b.GateSpec:
    return b.GateSpec(Path(netlist), cell.full_name, dual_rail_inputs(cell),
                      lambda *v: truth[tuple(bool(x) for x in v)])


def run_corner(cell: library.CellSpec, netlist: Path, corner: str, work: Path,
               truth: dict | None = None, how: str = "", t: float = T_SIGNOFF,
               vdl: float | None = None) -> RcFuncResult:
    if truth is None:
        truth, how = reference(cell, work / "ref")
    spec = gate_spec(cell, netlist, truth)
    seq, rep = sequence_for(len(spec.inputs), spec.func)
    op = oppoints.dscrl_point(corner, t=t, vdl=vdl)
    vdl = op.vdl
    r = b.function_test(spec, work, op, CL_PF, seq=seq, repeat=rep,
                        name=f"rcfunc_{corner}_T{t * 1e9:g}ns")
    hi = [c.value for c in r.checks if c.expect]
    lo = [c.value for c in r.checks if not c.expect]
    n_cyc = len(seq) * rep
    detail = (f"{'pass' if r.passed else 'fail'}: {n_cyc} cycles, T {t * 1e9:g} ns, VDL {vdl:g} V, "
              f"CL {CL_PF:g} pF; min high {min(hi) / vdl * 100:.1f} % VDL (>= {b.SWING_HIGH_FRAC * 100:g}), "
              f"max low {max(lo) * 1e3:.1f} mV (<= {b.SWING_LOW_V * 1e3:g}); reference: {how}")
    if not r.passed:
        f = r.failures()
        detail += f"; {len(f)} failing checks, first: cycle {f[0].cycle} inputs " \
                  f"{dict(zip(spec.inputs, map(int, f[0].inputs)))} {f[0].output}={f[0].value:.3f} V " \
                  f"(expect {int(f[0].expect)})"
    return RcFuncResult(cell.full_name, corner, r.passed, detail, r.seconds, min(hi) / vdl,
                        max(lo), n_cyc, how)


def run_cell(cell: library.CellSpec, netlist: Path, work: Path,
             corners=CORNERS, t: float = T_SIGNOFF) -> list[RcFuncResult]:
    truth, how = reference(cell, work / "ref")
    return [run_corner(cell, netlist, c, work / c, truth, how, t) for c in corners]


def is_dscrl(cell: library.CellSpec) -> bool:
    return cell.cell_kind == "dscrl"
