"""ngspice on an extracted, routed DSCRL block mapped by `cellaudit dscrl-map` (issues 7 and 16;
written for the hand-made adder4, generalised to any mapped block by the mapper: the block's
ports, levels and input phase come from its TOP_dscrl.json, the expected outputs from the caller).

`simulate_extracted()` extracts the merged block GDS (build/block/<top>/<top>.gds, our cell GDS in
the routed DEF) with Magic through signoff/extraction.py (by default the plain C netlist: devices
and every parasitic capacitance once, no resistance; see PARASITICS) and runs one ngspice
transient (tools.ngspice):

  * the corner's DSCRL operating point (oppoints.dscrl_point, tech/sky130/operating_points.yaml,
    the one the cells' bench uses): kit models and temperature, VPWR, VGND 0, the block's body
    nets tied to them; the asymmetric 4-phase power clock of clocks.source_lines (PCH VDH, PCL
    VDL), part T by default dscrl.t_signoff, the cells' sign-off clock;
  * every primary input rail pair as level-0 data, driven the way the outputs of a stage of the
    phase before the input phase would be: PCL-shaped pulses of amplitude VDL gated by the bit
    of that period (clocks.data_pwl), one vector a period;
  * `cl_pf` on every output rail.

Vector k is evaluated by the level-1 cells in period k + sample_offset, and level L (the block's
latency in phases) carries its result (L - 1 + input_phase - 1) // 2 periods later. Each output
rail is checked in that PCL window with the DSCRL function tests' pass mark (dscrl_bench): a rail
that should be 1 reaches >= SWING_HIGH_FRAC x VDL on the PCL plateau, a rail that should be 0
stays <= SWING_LOW_V over the whole PCL pulse. The energy each power-clock source delivers (net:
what it gives minus what the circuit returns to it) and VPWR's are integrated over the whole run,
and over the steady-state window (`steady_window`: whole periods in which every level evaluates
a vector, no pipeline fill or drain), whose energy per period is the block's energy per
operation in a continuous stream (block/power.py compares it with OpenSTA's report_power).
"""
from __future__ import annotations

import re
import time
from pathlib import Path
from typing import Sequence

from ..char import clocks
from ..char import dscrl_bench as bench
from .. import oppoints
from ..char.dscrl_rc import T_SIGNOFF
from ..errors import CellAuditError
from ..signoff import extraction
from ..tools import ngspice
from ..tools.common import require_file

SYSTEM = "4phase"
CL_PF = 0.01            # 10 fF on each output rail
# Largest time step, in parts of the clock: the step is what limits this run (ngspice takes the
# largest step it may; ~7 ms a step for the ~400 kit transistors). 50 points a 4 ns ramp; the
# cell function tests use 200 (same results on the adder, see simulate_extracted's report).
STEPS_PER_PART = 50
# Simulation netlist: "c" the plain C netlist of the extraction (devices and every parasitic
# capacitance once, no resistance; the default: the full RC netlist runs ~20 min in ngspice), "rc"
# the RC netlist (signoff/extraction.py), "none" the LVS netlist (devices only).
PARASITICS = ("c", "rc", "none")
# body / supply port names Magic may give the extracted block besides the Verilog ports
POWER = {"vpwr": "vpwr", "vpb": "vpwr", "vgnd": "0", "vnb": "0", "vsubs": "0", "gnd": "0"}
PCLK = ("pch1", "pcl1", "pch2", "pcl2")


def verilog_ports(netlist_v: Path, module: str) -> tuple[list[str], list[str]]:
    """(inputs, outputs) of `module` in the block's Verilog (one `input x,` / `output x,` a line
    or comma lists)."""
    netlist_v = require_file(netlist_v, module, "adder_spice", "Verilog netlist")
    text = Path(netlist_v).read_text()
    m = re.search(rf"\bmodule\s+{module}\s*\((.*?)\);", text, re.S)
    if not m:
        raise CellAuditError(f"{module}: no module {module} in {netlist_v}")
    ins, outs = [], []
    for kind, names in re.findall(r"\b(input|output)\b\s*(?:wire\s*)?([\w\s,]+?)(?=\binput\b|\boutput\b|$)",
                                  m.group(1), re.S):
        lst = [n.strip() for n in names.split(",") if n.strip()]
        (ins if kind == "input" else outs).extend(lst)
    if not ins or not outs:
        raise CellAuditError(f"{module}: cannot read the ports of {module} from {netlist_v}")
    return ins, outs


def output_phase(info: dict) -> int:
    p = int(info["input_phase"])
    return p if int(info["latency_phases"]) % 2 else 3 - p


def result_window(k: int, t: float, info: dict) -> tuple[float, float, float, float]:
    """PCL window (rise start, plateau start, plateau end, fall end) of the output level that
    carries the result of vector k."""
    p, L = int(info["input_phase"]), int(info["latency_phases"])
    off = clocks.sample_offset(SYSTEM, p)
    return clocks.evaluation_window(SYSTEM, output_phase(info), t, k + off + (L - 1 + p - 1) // 2)


def steady_window(n: int, t: float, info: dict) -> tuple[float, float, int]:
    """(start s, end s, periods) of the whole periods in which every level evaluates one of
    the n vectors (no pipeline fill or drain): level 1 evaluates vector k in period k + off,
    the last level in period k + off + (L - 1 + p - 1) // 2; a phase-2 evaluation runs into the
    next period, so the period before the window is busy as well."""
    p, L = int(info["input_phase"]), int(info["latency_phases"])
    off = clocks.sample_offset(SYSTEM, p)
    period = clocks.get_system(SYSTEM).period(t)
    first, end = off + (L - 1 + p - 1) // 2 + 1, off + n
    if not has_steady_window(n, info):
        raise CellAuditError(f"{info['top']}: {n} vectors leave no period without pipeline fill "
                             f"or drain (latency {L} phases)")
    return first * period, end * period, end - first


def has_steady_window(n: int, info: dict) -> bool:
    """Whether n vectors leave a whole period without pipeline fill or drain."""
    p, L = int(info["input_phase"]), int(info["latency_phases"])
    return n - 1 - (L - 1 + p - 1) // 2 >= 1


def deck(subckt_netlist: Path, ports: list[str], inputs: list[str], outputs: list[str], info: dict,
         vectors: Sequence[dict], expected: Sequence[dict], corner: str, t: float, vdl: float,
         cl_pf: float, steps_per_part: int = STEPS_PER_PART) -> tuple[str, list[tuple], float]:
    """The ngspice deck, its check plan [(vector index, rail, expect, measure)] and its length (s).
    vectors[k] / expected[k]: {bit: 0/1} of every input / output bit of info."""
    top = info["top"]
    n = len(vectors)
    if n == 0 or len(expected) != n:
        raise CellAuditError(f"{top}: {n} vectors but {len(expected)} expected results")
    last = result_window(n - 1, t, info)
    # clocks must run through the last result window (it may end in the following period)
    period = clocks.get_system(SYSTEM).period(t)
    cycles = int(last[3] / period + 1e-9) + 1
    op = oppoints.dscrl_point(corner, t=t, vdl=vdl)
    lines = [f"* {top}: extracted block {subckt_netlist.name}, {n} vectors, corner {corner}, "
             f"T={t:g} VDL={vdl:g} CL={cl_pf:g}p (cellaudit.block.adder_spice)",
             ngspice.model_line(op.model, top),
             f".include {subckt_netlist.resolve()}",
             f".temp {op.temp:g}",
             ".option method=gear reltol=1e-3",
             ".option rshunt=1e12",
             f"Vvpwr vpwr 0 {op.vpwr:g}"]
    lines += clocks.source_lines(SYSTEM, t, op.vdh, vdl, cycles)
    nets = {}
    for bit, (rt, rc) in info["inputs"].items():
        if bit not in vectors[0]:
            raise CellAuditError(f"{top}: vectors give no value for input {bit}")
        bits = [bool(v[bit]) for v in vectors]
        true_pwl = clocks.data_pwl(SYSTEM, int(info["input_phase"]), t, vdl, bits)
        comp_pwl = clocks.data_pwl(SYSTEM, int(info["input_phase"]), t, vdl, [not x for x in bits])
        for rail, pwl in ((rt, true_pwl), (rc, comp_pwl)):
            if rail not in inputs:
                raise CellAuditError(f"{top}: input rail {rail} is not an input of the block Verilog")
            lines.append(f"Vin_{rail} in_{rail} 0 {pwl}")
            nets[rail.lower()] = f"in_{rail}"
    for p in inputs:
        if p.lower() in PCLK:
            nets[p.lower()] = p.lower()
    for o in outputs:
        nets[o.lower()] = f"out_{o}"
        lines.append(f"Cl_{o} out_{o} 0 {cl_pf:g}p")
    conn = []
    for p in ports:
        net = nets.get(p.lower(), POWER.get(p.lower()))
        if net is None:
            raise CellAuditError(f"{top}: extracted port '{p}' of {subckt_netlist} is neither a block "
                                 f"port nor a supply")
        conn.append(net)
    missing = [p for p in list(inputs) + list(outputs) if p.lower() not in {q.lower() for q in ports}]
    if missing:
        raise CellAuditError(f"{top}: block ports missing from the extracted subckt in {subckt_netlist}: "
                             f"{', '.join(missing)}")
    lines.append(f"Xdut {' '.join(conn)} {top}")
    plan = []
    for k in range(n):
        w = result_window(k, t, info)
        for bit, (rt, rc) in info["outputs"].items():
            if bit not in expected[k]:
                raise CellAuditError(f"{top}: no expected value for output {bit}")
            for rail, e in ((rt, bool(expected[k][bit])), (rc, not expected[k][bit])):
                if rail not in outputs:
                    raise CellAuditError(f"{top}: output rail {rail} is not an output of the block Verilog")
                m = f"v{k}_{rail}".lower()
                lo, hi = (w[1], w[2]) if e else (w[0], w[3])
                lines.append(f".measure tran {m} max v(out_{rail}) from={lo:.6g} to={hi:.6g}")
                plan.append((k, rail, e, m))
    # energy: each source's net delivered energy over the whole run (what the block returns to
    # an adiabatic clock is subtracted; the clock generator's own loss is not in this deck)
    win = steady_window(n, t, info) if has_steady_window(n, info) else None
    for src in PCLK + ("vpwr",):
        lines.append(f"Bpw_{src} pw_{src} 0 V=-v({src})*i(V{src})")
        lines.append(f".measure tran e_{src} integ v(pw_{src}) from=0 to={last[3]:.6g}")
        if win:
            lines.append(f".measure tran w_{src} integ v(pw_{src}) from={win[0]:.6g} to={win[1]:.6g}")
    lines += [f".tran {t / steps_per_part:.4g} {last[3]:.6g}", ".end"]
    return "\n".join(lines) + "\n", plan, last[3]


def simulate_extracted(gds: Path | str, netlist_v: Path | str, work: Path | str, info: dict,
                       vectors: Sequence[dict], expected: Sequence[dict], corner: str = "tt",
                       timeout: float = 1800.0, t: float = T_SIGNOFF, vdl: float | None = None,
                       cl_pf: float = CL_PF, parasitics: str = "c",
                       name: str | None = None,
                       steps_per_part: int = STEPS_PER_PART,
                       extracted: Path | str | None = None) -> dict:
    """Extract `gds` (top cell info["top"]) into `work`, simulate `vectors` on it and check every
    output rail against `expected`. Returns {vectors, checks, errors, failures, min_high_pct_vdl,
    max_low_mv, energy_fj (per source, whole run), energy_per_op_fj (PCH + PCL sources / vectors),
    seconds_extract, seconds_ngspice, seconds, ok, deck, log, netlist}.
    `parasitics`: see PARASITICS. `extracted`: a simulation netlist already extracted from
    `gds` (the "netlist" of an earlier result) instead of extracting again."""
    t0 = time.monotonic()
    top = info["top"]
    vdl = oppoints.dscrl_point(corner, t=t, vdl=vdl).vdl
    gds = require_file(gds, top, "magic", "GDS")
    work = Path(work).resolve()
    inputs, outputs = verilog_ports(Path(netlist_v), top)
    te = time.monotonic()
    if extracted is not None:
        ext = require_file(extracted, top, "adder_spice", "extracted netlist").resolve()
    else:
        ext = extract_netlist(gds, top, work / "extract", parasitics, timeout)
    t_ext = time.monotonic() - te
    ports = bench.subckt_ports(ext, top)
    text, plan, t_end = deck(ext, ports, inputs, outputs, info, vectors, expected, corner, t, vdl,
                             cl_pf, steps_per_part)
    window = has_steady_window(len(vectors), info)
    energies = [f"{k}_{s}" for s in PCLK + ("vpwr",) for k in (("e", "w") if window else ("e",))]
    res = ngspice.run(text, work, name or f"{top}_{corner}", cell=top, timeout=timeout,
                      required=[p[3] for p in plan] + energies)
    checks = []
    for k, rail, e, m in plan:
        val = res.measures[m]
        ok = val >= bench.SWING_HIGH_FRAC * vdl if e else val <= bench.SWING_LOW_V
        checks.append({"vector": k, "rail": rail, "expect": int(e), "value_v": round(val, 4), "ok": ok})
    hi = [c["value_v"] for c in checks if c["expect"]]
    lo = [c["value_v"] for c in checks if not c["expect"]]
    fails = [c for c in checks if not c["ok"]]
    e_fj = {s: res.measures[f"e_{s}"] * 1e15 for s in PCLK + ("vpwr",)}
    steady = None
    if window:      # steady state: every level busy, one operation a period
        w0, w1, w_periods = steady_window(len(vectors), t, info)
        w_fj = {s: res.measures[f"w_{s}"] * 1e15 for s in PCLK + ("vpwr",)}
        steady = {"start_ns": round(w0 * 1e9, 6), "end_ns": round(w1 * 1e9, 6), "periods": w_periods,
                  "energy_fj": {s: round(v, 3) for s, v in w_fj.items()},
                  "energy_per_op_fj": round(sum(w_fj[s] for s in PCLK) / w_periods, 3)}
    return {
        "vectors": [dict(v) for v in vectors],
        "corner": corner, "t_part_ns": round(t * 1e9, 6), "vdl": vdl, "cl_pf": cl_pf, "parasitics": parasitics,
        "checks": len(checks),
        "errors": len(fails),
        "failures": fails,
        "min_high_pct_vdl": round(min(hi) / vdl * 100, 1) if hi else None,
        "max_low_mv": round(max(lo) * 1e3, 1) if lo else None,
        "energy_fj": {s: round(v, 3) for s, v in e_fj.items()},
        "energy_per_op_fj": round(sum(e_fj[s] for s in PCLK) / len(vectors), 3),
        "window": steady,       # None when the vectors leave no period without fill or drain
        "sim_ns": round(t_end * 1e9, 1),
        "seconds_extract": round(t_ext, 1),
        "seconds_ngspice": round(res.seconds, 1),
        "seconds": round(time.monotonic() - t0, 1),
        "ok": bool(checks) and not fails,
        "deck": str(res.deck_path), "log": str(res.log_path), "netlist": str(ext),
        "check_list": checks,
    }


def extract_netlist(gds: Path, top: str, ext_dir: Path, parasitics: str, timeout: float) -> Path:
    """The simulation netlist of the block (see PARASITICS)."""
    if parasitics not in PARASITICS:
        raise CellAuditError(f"{top}: parasitics '{parasitics}' unknown (known: {', '.join(PARASITICS)})")
    ext = extraction.extract(gds, top, ext_dir, parasitics, timeout=timeout)
    if parasitics == "none":
        return ext.lvs_netlist
    if parasitics == "c":
        return ext.c_netlist
    if ext.rc_netlist is None:
        log = ext_dir / f"{top}.extract.magic.log"
        raise CellAuditError(f"{top}: magic: no RC netlist, the block has no devices (log: {log})")
    return ext.rc_netlist
