"""Phase-2 benches on RC-extracted DSCRL cells (issue 9): energy per cycle over CL in one
ngspice run per (cells, clock system, T) with a `.control` loop over CL, and the netlist helpers.

Builds on dscrl_bench (GateSpec, input drive, instance) and clocks (4- and 6-phase systems);
neither is edited here. The cell under test is a phase-1 cell of the chosen system, its inputs
driven as the previous phase's outputs (clocks.data_pwl), inputs alternating X=1 / X=0 each
cycle so the node left at |Vtp| is discharged every cycle (as dscrl_bench.energy()).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from ..errors import CellAuditError
from ..tools import ngspice
from . import clocks
from . import dscrl_bench as b

VDL = 0.95
VDH = 1.8


# ------------------------------------------------------------------------ cell specs
def _py_expr(expr: str) -> str:
    """Liberty-ish logic string of the cell YAML ('A & B', 'S ? A1 : A0', '~x') -> Python."""
    m = re.fullmatch(r"\s*(\w+)\s*\?\s*(\w+)\s*:\s*(\w+)\s*", expr)
    if m:
        return f"({m.group(2)} if {m.group(1)} else {m.group(3)})"
    return expr.replace("~", " not ")


def gate_func(expr: str, inputs: Sequence[str]):
    code = compile(_py_expr(expr), "<logic>", "eval")

    def f(*bits):
        return bool(eval(code, {"__builtins__": {}}, dict(zip(inputs, map(bool, bits)))))
    return f


def cell_spec(cell, netlist: Path) -> b.GateSpec:
    """GateSpec for a library DSCRL cell (cellaudit.library cell object) on `netlist`."""
    pins = list((cell.spec.get("pins") or {}).keys())
    inputs = [p for p in pins if (cell.spec["pins"][p] == "INPUT" and not p.endswith("_N"))]
    return b.GateSpec(netlist, cell.full_name, inputs, gate_func(cell.spec["logic"]["X"], inputs))


# --------------------------------------------------------------------- energy sweep
@dataclass
class EPoint:
    cell: str
    system: str
    t: float          # part length T (s)
    cl_pf: float
    e_pch: float      # J per cycle, net (recovered charge counts negative)
    e_pcl: float

    @property
    def e_tot(self) -> float:
        return self.e_pch + self.e_pcl


def energy_deck(specs: Sequence[b.GateSpec], system: str, t: float, cls_pf: Sequence[float],
                vdl: float = VDL, corner: str = "tt", cycles_settle: int = 3) -> str:
    """One deck, every cell its own PCH1/PCL1 sources and loads; a .control loop alters CL of
    all cells, runs one transient per CL and echoes `EN <cl> <cell#> <E_PCH> <E_PCL>` with the
    energies integrated over two steady-state periods (one X=1 and one X=0 cycle)."""
    sys_ = clocks.get_system(system)
    period = sys_.period(t)
    off = clocks.sample_offset(system, 1)
    t_a = (cycles_settle + off) * period
    t_b = t_a + 2 * period
    n_cycles = cycles_settle + off + 3
    lines = [f"* phase2 energy {system} T={t:g}", ngspice.model_line(corner, specs[0].cell),
             f".temp {b.TEMPS[corner]:g}", ".option method=gear reltol=1e-4",
             f"Vvpwr vpwr 0 {b.VPWR}"]
    seen = set()
    for i, spec in enumerate(specs):
        if spec.netlist.resolve() not in seen:
            lines.append(f".include {spec.netlist.resolve()}")
            seen.add(spec.netlist.resolve())
        one, zero = b._one_and_zero(spec)
        seq = [one, zero] * ((n_cycles + 1) // 2 + 1)
        sfx = f"_u{i}"
        lines += [l for l in clocks.source_lines(system, t, VDH, vdl, n_cycles + 1, suffix=sfx)
                  if l[1:5].lower() in ("pch1", "pcl1")]
        src, innodes = b._input_sources(spec, system, t, vdl, seq, suffix=sfx)
        lines += src
        nodes = dict(innodes, X=f"x{sfx}", X_N=f"xn{sfx}", PCH=f"pch1{sfx}", PCL=f"pcl1{sfx}",
                     VPWR="vpwr", VGND="0", VPB="vpwr", VNB="0")
        lines += [b.instance(spec, f"u{i}", nodes), f"Cx{sfx} x{sfx} 0 {cls_pf[0]:g}p",
                  f"Cxn{sfx} xn{sfx} 0 {cls_pf[0]:g}p"]
        for kind in ("pch1", "pcl1"):
            lines.append(f"Bp_{kind}{sfx} p_{kind}{sfx} 0 V=-v({kind}{sfx})*i(V{kind}{sfx})")
    ctl = [".control", "set noaskquit", "foreach c " + " ".join(f"{c:g}p" for c in cls_pf)]
    for i in range(len(specs)):
        ctl += [f"alter cx_u{i} = $c", f"alter cxn_u{i} = $c"]
    ctl.append(f"tran {t / 400:.4g} {t_b:.6g}")
    for i in range(len(specs)):
        ctl += [f"meas tran eh{i} integ v(p_pch1_u{i}) from={t_a:.6g} to={t_b:.6g}",
                f"meas tran el{i} integ v(p_pcl1_u{i}) from={t_a:.6g} to={t_b:.6g}",
                f"echo EN $c {i} $&eh{i} $&el{i}"]
    ctl += ["destroy all", "end", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def energy_sweep(specs: Sequence[b.GateSpec], work_dir: Path, system: str, t: float,
                 cls_pf: Sequence[float], name: str, vdl: float = VDL, corner: str = "tt",
                 timeout: float = 1800) -> tuple[list[EPoint], float]:
    deck = energy_deck(specs, system, t, cls_pf, vdl, corner)
    res = ngspice.run(deck, work_dir, name, cell=specs[0].cell, timeout=timeout)
    got = {}
    for m in re.finditer(r"^EN\s+(\S+)p\s+(\d+)\s+(\S+)\s+(\S+)\s*$", res.stdout, re.M):
        try:
            got[(round(float(m.group(1)), 6), int(m.group(2)))] = (float(m.group(3)), float(m.group(4)))
        except ValueError:
            raise CellAuditError(f"{specs[int(m.group(2))].cell}: ngspice: energy measure failed "
                                 f"at CL={m.group(1)}p (log: {res.log_path})") from None
    pts = []
    for c in cls_pf:
        for i, s in enumerate(specs):
            k = (round(c, 6), i)
            if k not in got:
                raise CellAuditError(f"{s.cell}: ngspice: energy result missing at CL={c}p "
                                     f"(log: {res.log_path})")
            pts.append(EPoint(s.cell, system, t, c, got[k][0] / 2, got[k][1] / 2))
    return pts, res.seconds
