"""`make dscrl-sim` and `make bench-sim`: the DSCRL buffer's VDL sweep, function tests and
energy on a netlist (the schematic by default; the RC-extracted netlist later, same ports).

    python -m cellaudit.char.dscrl_sim run   --out build/sim --reports reports [--netlist-dir cells]
    python -m cellaudit.char.dscrl_sim bench --out build/sim/bench
    python -m cellaudit.char.dscrl_sim rc    --build build --out build/sim/rc --reports reports
"""
from __future__ import annotations

import argparse
import csv
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import oppoints, unmet
from ..errors import CellAuditError
from ..tools import ngspice
from . import clocks
from . import dscrl_bench as b

ROOT = Path(__file__).resolve().parents[3]
CELLS = {
    "std": ("dscrl_buf/dscrl_buf.spice", "splitclock_sc12t__dscrl_buf_1"),
    "lvt": ("dscrl_buf_lvt/dscrl_buf_lvt.spice", "splitclock_sc12t__dscrl_buf_lvt_1"),
}
VDL_GRID = [round(0.60 + 0.05 * k, 2) for k in range(13)]     # 0.60 .. 1.20 V
T_VALUES = tuple(oppoints.dscrl_t_values())
T_SIGNOFF_NS = float(oppoints.dscrl("t_signoff")) * 1e9
T_CHOOSE = max(T_VALUES)   # VDL criterion over the full CL range 0.01-0.95 pF at this T ...
CL_FAST_MAX = 0.1      # ... and at the other T up to this CL (the function/energy load)
CL_ENERGY = 0.1
VDH_DROOP = 0.05       # the margin sweep also runs at VDH x (1 - VDH_DROOP)
MARGIN_VDL_MAX = 1.0   # ... over the VDL grid up to this value
# Paper Table 1 (0.6 um HSPICE, 4-phase, CL = 0.1 pF), comparison only: (E_PCH, E_PCL) pJ/cycle
PAPER_T1 = {30e-9: (0.03087, 0.00642), 4e-9: (0.09725, 0.0444)}


def buf_spec(variant: str, netlist_dir: Path) -> b.GateSpec:
    rel, sub = CELLS[variant]
    return b.GateSpec(netlist_dir / rel, sub, ["A"], lambda a: a)


def rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def margin_sweep(spec: b.GateSpec, out: Path, jobs: int) -> dict:
    """The VDL sweep at every shipped corner, at VDH and at VDH - VDH_DROOP: at T_CHOOSE over the
    paper's 20 CL and at the faster T up to CL_FAST_MAX, VDL up to MARGIN_VDL_MAX. Per condition
    (corner, VDH): Vtn of N3/N4 at Vsb = VDL by both definitions (b.VTN_METHODS) at that corner,
    the points, and the VDLs that keep the stated swing (>= SWING_HIGH_FRAC of VDL on the PCL
    plateau, every CL) with VDH > VDL + Vtn (100 nA definition)."""
    grid = [v for v in VDL_GRID if v <= MARGIN_VDL_MAX + 1e-9]
    res = {}
    for corner in oppoints.corners():
        vtn = {m: b.measure_vtn(out / "vtn" / m, grid, corner, cell=spec.cell, method=m)
               for m in b.VTN_METHODS}
        vdh0 = oppoints.dscrl_point(corner).vdh
        for vdh in (vdh0, round(vdh0 * (1 - VDH_DROOP), 4)):
            pts = []
            for t in T_VALUES:
                cls = b.CL_PAPER if t == T_CHOOSE else [c for c in b.CL_PAPER if c <= CL_FAST_MAX + 1e-9]
                got, _ = b.vdl_sweep(spec, out / "sweep", grid, cls,
                                     oppoints.dscrl_point(corner, t=t, vdh=vdh), jobs=jobs,
                                     name=f"margin_{corner}_VDH{vdh:g}_T{t * 1e9:g}ns")
                pts += [(t, p) for p in got]
            ok = [v for v in grid if all(p.reach >= b.SWING_HIGH_FRAC for _, p in pts if p.vdl == v)
                  and vdh > v + vtn["current"][v]]
            res[(corner, vdh)] = {"vtn": vtn, "points": pts, "pass": ok,
                                  "worst": {v: min(p.reach for _, p in pts if p.vdl == v) for v in grid}}
    return res


def margin_candidates(nominal: float | None, margin: dict) -> list[float]:
    """The VDLs not above the nominal choice that pass every margin condition, highest first."""
    common = set.intersection(*(set(r["pass"]) for r in margin.values())) if margin else set()
    return sorted((v for v in common if nominal is not None and v <= nominal + 1e-9), reverse=True)


def margin_misses(margin: dict, vdl_margin: float | None, tried: dict, vdl_file: float) -> list:
    """The UNMET row of the VDL with margin, from this run's sweeps and cell
    tests; none when a VDL with margin was found."""
    if vdl_margin is not None:
        return []
    common = sorted(set.intersection(*(set(r["pass"]) for r in margin.values()))) if margin else []
    empty = [f"{corner} at VDH {vdh:g} V" for (corner, vdh), r in margin.items() if not r["pass"]]
    measured = ("none: " + (f"the buffer passes every condition only at {', '.join(f'{v:g}' for v in common)} V"
                            if common else "no VDL passes the buffer at every condition"
                            + (f" (none at {', '.join(empty)})" if empty else ""))
                + "".join(f"; at {v:g} V {len(f)} cell-condition failures, first {f[0].split(':')[0]}"
                          for v, f in tried.items() if f)
                + f"; VDL stays {vdl_file:g} V (the typical choice)")
    return [unmet.Row("DSCRL VDL with margin",
                      "one VDL that keeps the stated swing (>= 90 % of VDL, every CL) with VDH > VDL + "
                      "Vtn (100 nA Vtn) at every shipped corner and at VDH - 5 %, and passes every DSCRL "
                      "cell's function test there", measured, "reports/dscrl_buf_sim.md")]


CELL_SEQUENCES = ("sign-off", "alternate")   # dscrl_rc's input sequence; the energy/Liberty pattern


def cell_failures(vdl: float, margin: dict, build: Path, out: Path, jobs: int) -> list[str]:
    """The function test (T = t_signoff, CL 0.1 pF, each of CELL_SEQUENCES) of every DSCRL cell's
    RC-extracted netlist (the build's one extraction) at `vdl` under every margin condition
    (corner, VDH): the failures."""
    from .. import library
    from . import dscrl_rc
    from .liberty_run import _retryable, extract_rc
    nets = {c.name: (c, extract_rc(c, build)) for c in library.discover("dscrl*")}
    todo = [(n, corner, vdh, sq) for n in nets for corner, vdh in margin for sq in CELL_SEQUENCES]

    def one(arg):
        n, corner, vdh, sq = arg
        c, net = nets[n]
        spec = b.cell_spec(c, net)
        seq, rep = (dscrl_rc.sequence_for(len(spec.inputs), spec.func) if sq == "sign-off"
                    else (b.stimulus(spec, "alternate").values, 1))
        op = oppoints.dscrl_point(corner, t=dscrl_rc.T_SIGNOFF, vdl=vdl, vdh=vdh)
        for attempt in (1, 2):   # a run killed from outside (a shared machine) runs once more
            try:
                r = b.function_test(spec, out / "cells", op, dscrl_rc.CL_PF, seq=seq, repeat=rep,
                                    name=f"cell_{n}_{corner}_VDH{vdh:g}_VDL{vdl:g}_{sq}")
                break
            except CellAuditError as exc:
                if attempt == 2 or not _retryable(exc):
                    raise
                print(f"warning: dscrl-sim: {exc}; running it again", file=sys.stderr)
        return None if r.passed else f"{c.full_name} at {corner}, VDH {vdh:g} V, {sq} inputs: {r.summary()}"
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        return [f for f in ex.map(one, todo) if f]


def vdl_with_margin(nominal: float | None, margin: dict, build: Path, out: Path, jobs: int
                    ) -> tuple[float | None, dict]:
    """The highest margin candidate at which every DSCRL cell passes its function tests under
    every condition, and {candidate tried: its failures}."""
    tried = {}
    for v in margin_candidates(nominal, margin):
        tried[v] = cell_failures(v, margin, build, out, jobs)
        if not tried[v]:
            return v, tried
    return None, tried


def run_all(out: Path, reports: Path, netlist_dir: Path, jobs: int, build: Path = ROOT / "build") -> int:
    t_start = time.monotonic()
    out.mkdir(parents=True, exist_ok=True)
    reports.mkdir(parents=True, exist_ok=True)
    specs = {v: buf_spec(v, netlist_dir) for v in CELLS}
    std = specs["std"]

    # 1. Vtn of N3/N4 with body effect at Vsb = each VDL of the grid
    vtn = b.measure_vtn(out / "vtn", [0.0] + VDL_GRID, cell=std.cell)
    vdh = oppoints.dscrl_point().vdh
    # 2. VDL sweep at both T, over the paper's 20 CL values
    sweeps, sweep_secs = {}, {}
    for t in T_VALUES:
        sweeps[t], sweep_secs[t] = b.vdl_sweep(std, out / "sweep", VDL_GRID, b.CL_PAPER,
                                               oppoints.dscrl_point(t=t), jobs=jobs)
    # Criterion: every CL at T_CHOOSE, and at the faster T only up to CL_FAST_MAX
    crit = list(sweeps[T_CHOOSE]) + [p for t in T_VALUES if t != T_CHOOSE for p in sweeps[t]
                                     if p.cl_pf <= CL_FAST_MAX + 1e-9]
    vdl = b.choose_vdl(crit, vtn, vdh)
    if vdl is None:
        raise CellAuditError(f"{std.cell}: no VDL of {VDL_GRID} passes the tracking criterion "
                             f"(logs: {out / 'sweep'})")
    chosen_per_t = {t: b.choose_vdl(sweeps[t], vtn, vdh) for t in T_VALUES}
    # 2b. the margin: every corner, VDH and VDH - 5 %; VDL = the highest value passing them all
    t_m = time.monotonic()
    margin = margin_sweep(std, out / "margin", jobs)
    vdl_nominal = vdl
    vdl_margin, tried = vdl_with_margin(vdl_nominal, margin, build, out / "margin", jobs)
    margin_secs = time.monotonic() - t_m
    # every other bench runs at the file's VDL: the function tests and energies below too
    vdl = vdl_file = oppoints.dscrl_point().vdl
    passing = {t: [v for v in VDL_GRID if all(p.reach >= b.TRACK_FRAC for p in sweeps[t] if p.vdl == v)]
               for t in T_VALUES}
    lowest = {t: (min(passing[t]) if passing[t] else None) for t in T_VALUES}
    cl_max = {t: {v: max([p.cl_pf for p in sweeps[t] if p.vdl == v and p.reach >= b.TRACK_FRAC],
                         default=None) for v in VDL_GRID} for t in T_VALUES}
    # 3. function tests (both variants, tt + ss, both T); the damaged copy of the buffer (node B
    # cut) belongs to make test (docs/spec.md 6.11), not to this report
    jobs_list = [(v, c, t) for v in CELLS for c in ("tt", "ss") for t in T_VALUES]

    def ft(arg):
        v, c, t = arg
        return arg, b.function_test(specs[v], out / "func", oppoints.dscrl_point(c, t=t, vdl=vdl), 0.1,
                                    repeat=2, name=f"func_{v}_{c}_T{t * 1e9:g}ns")
    with ThreadPoolExecutor(jobs) as ex:
        func = dict(ex.map(ft, jobs_list))
    # 4. energy per cycle of both variants at every T: the one bench (dscrl_bench.characterise)
    energy = {t: [b.characterise(specs[v], out / "energy", oppoints.dscrl_point(t=t, vdl=vdl),
                                 [CL_ENERGY], name=f"energy_{v}_T{t * 1e9:g}ns")[0] for v in CELLS]
              for t in T_VALUES}
    total = time.monotonic() - t_start

    # ---- write the CSVs, plot and report
    with open(reports / "dscrl_vdl_sweep.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["T_ns", "VDL_V", "CL_pF", "X_high_V", "XN_high_V", "reach_frac", "vtn_at_vsb_VDL_V",
                    "VDH_gt_VDL_plus_Vtn", "pass"])
        for t in T_VALUES:
            for p in sweeps[t]:
                w.writerow([f"{t * 1e9:g}", f"{p.vdl:.2f}", f"{p.cl_pf:g}", f"{p.x_high:.4f}",
                            f"{p.xn_high:.4f}", f"{p.reach:.4f}", f"{vtn[p.vdl]:.4f}",
                            int(vdh > p.vdl + vtn[p.vdl]), int(p.reach >= b.TRACK_FRAC)])
    with open(reports / "dscrl_energy.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["cell", "corner", "T_ns", "period_ns", "VDL_V", "CL_pF", "E_PCH_fJ", "E_PCL_fJ"])
        for t in T_VALUES:
            for e in energy[t]:
                w.writerow([e.cell, e.op.corner, f"{t * 1e9:g}", f"{8 * t * 1e9:g}", f"{vdl:g}",
                            f"{e.cl_pf:g}", f"{e.e_pch * 1e15:.3f}", f"{e.e_pcl * 1e15:.3f}"])
    _plot(reports / "dscrl_vdl_sweep.png", sweeps, vtn, vdl, vdh)
    _report(reports / "dscrl_buf_sim.md", netlist_dir, vtn, sweeps, sweep_secs, chosen_per_t, lowest,
            vdl, func, energy, total, jobs, cl_max, (vdl_nominal, margin, margin_secs, vdl_margin, tried))
    unmet.record("make dscrl-sim", margin_misses(margin, vdl_margin, tried, vdl_file))
    if vdl_margin is None or abs(vdl_margin - vdl_file) > 1e-9:
        print(f"dscrl-sim: warning: VDL with margin: {'none' if vdl_margin is None else f'{vdl_margin:g} V'}; "
              f"tech/sky130/operating_points.yaml holds {vdl_file:g} V", file=sys.stderr)
    bad = [k for k, r in func.items() if not r.passed]
    for k, r in func.items():
        print(f"  {'/'.join(map(str, k))}: {r.summary()}")
    print(f"dscrl-sim: VDL = {vdl:g} V, {total:.0f} s; reports/dscrl_buf_sim.md written")
    if bad:
        print(f"dscrl-sim: FAIL: {bad}", file=sys.stderr)
        return 1
    return 0


def _plot(path: Path, sweeps, vtn, vdl, vdh):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(sweeps), figsize=(8, 3.2), sharey=True)
    show = [0.01, 0.1, 0.5, 0.95]
    for ax, (t, pts) in zip(axes, sweeps.items()):
        for cl in show:
            xs = [p.vdl for p in pts if abs(p.cl_pf - cl) < 1e-9]
            ys = [p.reach * 100 for p in pts if abs(p.cl_pf - cl) < 1e-9]
            ax.plot(xs, ys, marker=".", label=f"CL {cl:g} pF")
        ax.axhline(b.TRACK_FRAC * 100, color="k", lw=0.8, ls="--")
        lim = [v for v in sorted(vtn) if v > 0 and vdh > v + vtn[v]]
        ax.axvline(max(lim), color="r", lw=1.2, ls=":", zorder=5, label=f"VDH > VDL+Vtn up to {max(lim):g} V")
        ax.axvline(vdl, color="g", lw=0.8, label=f"chosen {vdl:g} V")
        ax.set_title(f"T = {t * 1e9:g} ns (period {8 * t * 1e9:g} ns), tt", fontsize=9)
        ax.set_xlabel("VDL (V)")
        ax.set_ylim(60, 102)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("output plateau max / VDL (%)")
    axes[-1].legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def _report(path, netlist_dir, vtn, sweeps, sweep_secs, chosen_per_t, lowest, vdl, func, energy,
            total, jobs, cl_max, margin_info):
    _op, _tt, _ss = oppoints.dscrl_point(), oppoints.corner_of("tt"), oppoints.corner_of("ss")
    L = []
    a = L.append
    a("# DSCRL buffer: simulation (schematic netlist)\n")
    a("Generated by `make dscrl-sim` (src/cellaudit/char/dscrl_sim.py); every figure below comes from "
      "that run. Netlists: " + ", ".join(f"`{rel(netlist_dir / r)}`" for r, _ in CELLS.values()) +
      ". ngspice-45, kit models `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`; "
      f"{_tt.model} at {_tt.temp:g} C, {_ss.model} at {_ss.temp:g} C. VDH = {_op.vdh:g} V, VPWR = VPB = "
      f"{_op.vpwr:g} V (tech/sky130/operating_points.yaml). The cell is a phase-1 cell of the asymmetric 4-phase "
      "clock; its dual-rail inputs are PCL2-shaped pulses of amplitude VDL gated by the data "
      "(as a phase-2 cell's outputs). Circuit and clock derivation: cells/dscrl_buf/README.md and "
      "src/cellaudit/char/clocks.py.\n")
    a("```\n" + clocks.table("4phase") + "\n```\n(/ ramp up, - high, \\ ramp down, _ low; each part T)\n")
    a("## Vtn of N3/N4 with body effect\n")
    a(f"sky130_fd_pr__nfet_01v8 W 1.0 / L 0.15 (the N3/N4 size), {_tt.model} {_tt.temp:g} C, body at 0 V, source at Vsb, "
      "Vds = 50 mV; Vtn = Vgs at which Id = 100 nA x W/L (constant-current method), one DC sweep "
      "of Vgs with every Vsb a separate device. The relevant Vsb is VDL: at the end of the PCL "
      "plateau the source of the conducting pass device (the output) sits at VDL.\n")
    a("| Vsb (V) | " + " | ".join(f"{v:g}" for v in sorted(vtn)) + " |")
    a("|---|" + "---|" * len(vtn))
    a("| Vtn (V) | " + " | ".join(f"{vtn[v]:.3f}" for v in sorted(vtn)) + " |")
    a(f"| VDL+Vtn < {_op.vdh:g} | " + " | ".join(("yes" if _op.vdh > v + vtn[v] else "no") if v > 0 else "-"
                                       for v in sorted(vtn)) + " |\n")
    a("## VDL sweep\n")
    a(f"Criterion: the output that should be 1 reaches >= {b.TRACK_FRAC * 100:g} % of VDL on the PCL "
      f"plateau (max over t5 of a steady-state cycle; X and X_N both checked), and VDH > VDL + "
      f"Vtn(Vsb = VDL). The chosen VDL is the highest grid value ({VDL_GRID[0]:g}-{VDL_GRID[-1]:g} V, "
      f"0.05 V steps; first contiguous passing range) that meets it for every one of the paper's 20 CL "
      f"values 0.01-0.95 pF at T = {T_CHOOSE * 1e9:g} ns, and at T = 4 ns for CL <= {CL_FAST_MAX:g} pF "
      f"(the load of the function and energy runs). At T = 4 ns the 1.0 um N3/N4 cannot charge "
      f"0.95 pF within one 4 ns plateau at any VDL: the table gives the largest CL tracked there "
      f"(heavier loads are for the drive-2 cells). Full table: `reports/dscrl_vdl_sweep.csv`; "
      f"plot: `reports/dscrl_vdl_sweep.png`.\n")
    a("| T (ns) | period (ns) | highest VDL tracking all CL (V) | lowest (V) | worst reach at chosen VDL | "
      f"sweep wall time (s, {jobs} ngspice runs in parallel) |")
    a("|---|---|---|---|---|---|")
    for t in T_VALUES:
        worst = min(p.reach for p in sweeps[t] if p.vdl == vdl)
        fmt = lambda v: "none" if v is None else f"{v:g}"
        a(f"| {t * 1e9:g} | {8 * t * 1e9:g} | {fmt(chosen_per_t[t])} | {fmt(lowest[t])} | "
          f"{worst * 100:.1f} % | {sweep_secs[t]:.0f} |")
    a("\nLargest CL (pF) at which the output still reaches 95 % of VDL:\n")
    a("| VDL (V) | " + " | ".join(f"{v:g}" for v in VDL_GRID) + " |")
    a("|---|" + "---|" * len(VDL_GRID))
    for t in T_VALUES:
        a(f"| T = {t * 1e9:g} ns | " + " | ".join("-" if cl_max[t][v] is None else f"{cl_max[t][v]:g}"
                                                 for v in VDL_GRID) + " |")
    vdl_nominal, margin, margin_secs, vdl_margin, tried = margin_info
    a(f"\nHighest VDL meeting this criterion at the typical corner: **{vdl_nominal:g} V** (Vtn at "
      f"Vsb = {vdl_nominal:g} V is {vtn[vdl_nominal]:.3f} V: VDL + Vtn = {vdl_nominal + vtn[vdl_nominal]:.3f} V "
      f"< VDH = {_op.vdh:g} V).\n")
    a("## VDL with margin: every corner, VDH and VDH - 5 %\n")
    a(f"The same sweep (VDL {VDL_GRID[0]:g}-{MARGIN_VDL_MAX:g} V; T = {T_CHOOSE * 1e9:g} ns over the 20 CL, "
      f"the faster T up to {CL_FAST_MAX:g} pF) at every shipped corner's models and temperature, with "
      f"PCH at VDH and at VDH - {VDH_DROOP * 100:g} % (a drooping power clock; VPWR = VPB stay at "
      f"{_op.vpwr:g} V). A VDL passes a condition when every CL keeps the stated swing (>= "
      f"{b.SWING_HIGH_FRAC * 100:g} % of VDL on the PCL plateau) and VDH > VDL + Vtn(Vsb = VDL) at that "
      "corner. Vtn of N3/N4 (W 1.0 / L 0.15, body 0, Vds 50 mV) by two definitions: "
      + "; ".join(f"**{m}**: {d}" for m, d in b.VTN_METHODS.items())
      + ". The criterion uses the 100 nA (current) definition; the extrapolated one is beside it.\n")
    grid = sorted({v for r in margin.values() for v in r["worst"]})
    a("| corner | VDH (V) | VDLs passing | worst reach at " + " / ".join(f"{v:g}" for v in grid[-4:])
      + f" V (% VDL) | VDL + Vtn at VDL = {_op.vdl:g} V: 100 nA / extrapolated (V) |")
    a("|---|---|---|---|---|")
    for (corner, vdh_c), r in margin.items():
        v95 = _op.vdl if _op.vdl in r["vtn"]["current"] else grid[-1]
        a(f"| {corner} | {vdh_c:g} | {', '.join(f'{v:g}' for v in r['pass']) or 'none'} | "
          + " / ".join(f"{r['worst'][v] * 100:.1f}" for v in grid[-4:]) + " | "
          f"{v95 + r['vtn']['current'][v95]:.3f} / {v95 + r['vtn']['extrapolated'][v95]:.3f} |")
    a("\nEvery buffer-passing VDL (highest first, up to the typical choice) is then tried on every "
      "DSCRL cell's RC-extracted netlist under every condition above: the function test (T = "
      f"{T_SIGNOFF_NS:g} ns, CL 0.1 pF) with the sign-off input sequence (char/dscrl_rc.py) and with "
      "the energy/Liberty pattern (the bench's 'alternate' policy).\n")
    for v, fails in tried.items():
        a(f"- VDL {v:g} V: " + ("every cell passes every condition." if not fails else
          f"{len(fails)} failures, first: {fails[0]}"))
    a(f"\n**VDL with margin: " + (f"{vdl_margin:g} V**" if vdl_margin is not None else "none**") +
      f" ({margin_secs:.0f} s of sweeps and cell tests). tech/sky130/operating_points.yaml holds "
      f"dscrl.vdl = {vdl:g} V, the typical choice"
      + (" (the same)." if vdl_margin is not None and abs(vdl_margin - vdl) < 1e-9 else
         ": every figure of the reports is at that VDL; the margin is unmet (UNMET.md)."
         if vdl_margin is None else f": **set it to {vdl_margin:g} V and re-run everything that depends on VDL.**")
      + "\n")
    a("Below the lowest passing VDL the inputs (which swing only to VDL, being a previous stage's "
      "outputs) no longer turn the input pair N1/N2 on far enough to discharge the node left at "
      "|Vtp| within one part T: dual-swing logic needs VDL well above the input devices' Vtn (about "
      + f"{vtn[0.0]:.2f}" + " V at Vsb = 0; more margin at the shorter T) as well as below VDH - Vtn.\n")
    a("![VDL sweep](dscrl_vdl_sweep.png)\n")
    a("## Stated output swing (pass mark of every function test)\n")
    a(f"An output that should be 1 reaches **>= {b.SWING_HIGH_FRAC * 100:g} % of VDL** on the PCL "
      f"plateau; an output that should be 0 stays **<= {b.SWING_LOW_V * 1e3:g} mV** over the whole PCL "
      f"pulse (ramp up, plateau, ramp down). The margin below the sweep's 95 % leaves room for the "
      f"ss corner and the RC-extracted netlist.\n")
    a("## Function tests\n")
    a(f"VDL = {vdl:g} V, CL = 0.1 pF on X and X_N. Inputs: every ordered pair of consecutive "
      "values (de Bruijn order, 0 0 1 1 0, repeated twice: 10 evaluation cycles), X = A and "
      "X_N = not A checked every cycle.\n")
    a("| cell | corner | T (ns) | result | min high (% VDL) | max low (mV) | run (s) |")
    a("|---|---|---|---|---|---|---|")
    for (v, c, t), r in func.items():
        hi = min(ch.value for ch in r.checks if ch.expect) / vdl * 100
        lo = max(ch.value for ch in r.checks if not ch.expect) * 1e3
        a(f"| {r.cell} | {c} | {t * 1e9:g} | "
          f"{'PASS' if r.passed else 'FAIL'} | {hi:.1f} | {lo:.1f} | {r.seconds:.1f} |")
    a("\n## Energy per cycle (tt, CL = 0.1 pF on each output)\n")
    a("E = integral of -v*i of the cell's own PCH1 (PCL1) source over two steady-state periods, / 2 "
      "(net energy: charge recovered into the source counts negative). The input alternates every "
      "cycle (1, 0, 1, ...), so each cycle the node left at |Vtp| is discharged by the input pair. "
      f"VDL = {vdl:g} V, VDH = {_op.vdh:g} V.\n")
    a("| cell | T (ns) | period (ns) | f (MHz) | E_PCH (fJ/cycle) | E_PCL (fJ/cycle) | paper 0.6 um 4-phase E_PCH / E_PCL (fJ) |")
    a("|---|---|---|---|---|---|---|")
    for t in T_VALUES:
        for e in energy[t]:
            pp = PAPER_T1[t]
            a(f"| {e.cell} | {t * 1e9:g} | {8 * t * 1e9:g} | {1e-6 / (8 * t):.4g} | {e.e_pch * 1e15:.2f} | "
              f"{e.e_pcl * 1e15:.2f} | {pp[0] * 1e3:.1f} / {pp[1] * 1e3:.2f} |")
    a("\nThe paper's values (Table 1, 0.6 um HSPICE, its own supply levels) are its 4-phase, "
      "CL = 0.1 pF entries: the column printed as 4.1625 MHz (T = 30 ns; recomputed 1/(8 x 30 ns) = "
      "4.1667 MHz) and the one printed as 31.21875 MHz (T = 4 ns; recomputed 1/(8 x 4 ns) = 31.25 MHz). "
      "are for comparison only, never a pass mark. In the paper's text the first term of Eq. (1) "
      "(N3/N4 charging CL from PCL) is called E_PCH, but its table's E_PCL is the column that grows "
      "with CL; we name each figure by the source it is measured on.\n")
    a(f"Whole `make dscrl-sim` run: {total:.0f} s ({jobs} parallel ngspice runs).\n")
    a("## Not covered here\n")
    a("The RC-extracted netlists: `make dscrl-rc` runs the same benches on them (function test of "
      "every DSCRL cell at tt and ss, energy per cell); results in reports/dscrl_buf.md.")
    path.write_text("\n".join(L) + "\n")


def bench(out: Path, netlist_dir: Path) -> int:
    """Print model-load time and one transient's time of the one DSCRL bench (a deck's loads are
    transients of its .control loop)."""
    spec = buf_spec("std", netlist_dir)
    out.mkdir(parents=True, exist_ok=True)
    op = oppoints.dscrl_point()
    res = {}
    for n in (1, 11):
        t0 = time.monotonic()
        b.characterise(spec, out, op, [0.1 + 0.05 * k for k in range(n)], name=f"loop{n}")
        res[n] = time.monotonic() - t0
    per_point = (res[11] - res[1]) / 10          # one transient + its measures
    load = res[1] - per_point                    # model load, parse and set-up of one run
    print(f"bench-sim: one DSCRL buffer transient ({op.label()}, schematic netlist): {per_point:.2f} s")
    print(f"bench-sim: a 1-load run takes {res[1]:.2f} s, an 11-load .control-loop run {res[11]:.2f} s: "
          f"{load:.2f} s of each run is model load and set-up")
    print(f"bench-sim: one ngspice run holds {int((60 - load) / max(per_point, 1e-3))} loads "
          f"in 60 s ({int((600 - load) / max(per_point, 1e-3))} in the 600 s tool timeout)")
    return 0


# --------------------------------------------------------------- RC (extracted) report
def _rc_netlists(build: Path, cells) -> dict:
    """The build's one RC extraction of every DSCRL cell (liberty_run.extract_rc, engine cache)."""
    from .liberty_run import extract_rc
    return {c.full_name: extract_rc(c, build) for c in cells}


def _read_sweep(path: Path):
    pts, vtn = {}, {}
    with open(path) as fh:
        for r in csv.DictReader(fh):
            t = min(T_VALUES, key=lambda x: abs(x - float(r["T_ns"]) * 1e-9))   # the exact key
            p = b.SweepPoint(float(r["VDL_V"]), float(r["CL_pF"]), float(r["X_high_V"]), float(r["XN_high_V"]))
            pts.setdefault(t, []).append(p)
            vtn[p.vdl] = float(r["vtn_at_vsb_VDL_V"])
    return pts, vtn


def _cached(out: Path, key: str, resume: bool, fn):
    """Each point's result is kept under <out>/cache; `resume` reuses those of an interrupted
    run of this target (a fresh run clears them)."""
    import pickle
    f = out / "cache" / (re.sub(r"[^\w.-]", "_", key) + ".pkl")
    if resume and f.is_file():
        return pickle.loads(f.read_bytes())
    r = fn()
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_bytes(pickle.dumps(r))
    return r


def run_rc(build: Path, out: Path, reports: Path, jobs: int, resume: bool = False) -> int:
    import shutil
    from .. import library
    from . import dscrl_rc
    if not resume:
        shutil.rmtree(out / "cache", ignore_errors=True)
    t_start = time.monotonic()
    cells = [c for c in library.discover("dscrl*")]
    nets = _rc_netlists(build, cells)
    # 1. the sign-off function test (tt, ss) of every cell on its RC netlist
    refs = {c.full_name: dscrl_rc.reference(c, out / "ref" / c.full_name) for c in cells}

    def ft(arg):
        c, corner = arg
        truth, how = refs[c.full_name]
        return (c.full_name, corner), _cached(out, f"func_{c.full_name}_{corner}", resume, lambda: dscrl_rc.run_corner(
            c, nets[c.full_name], corner, out / "func" / c.full_name / corner, truth, how))
    with ThreadPoolExecutor(jobs) as ex:
        func = dict(ex.map(ft, [(c, k) for c in cells for k in dscrl_rc.CORNERS]))
    t_func = time.monotonic() - t_start
    # 2. energy per cycle (typical point, CL 0.1 pF) of the buffers, RC and schematic beside (every
    # cell's energy is in reports/datasheet.md from the same bench, `make sweep`)
    specs = {sub: dscrl_rc.gate_spec(c, nets[sub], refs[sub][0]) for c in cells
             for sub in [c.full_name] if sub in {s_ for _, s_ in CELLS.values()}}
    sch = {f"{v}_sch": buf_spec(v, ROOT / "cells") for v in CELLS}

    def en(arg):
        key, t = arg
        sp = sch.get(key) or specs[key]
        return (key, t), _cached(out, f"energy_{key}_T{t * 1e9:g}", resume, lambda: b.characterise(
            sp, out / "energy", oppoints.dscrl_point(t=t), [CL_ENERGY], name=f"energy_{key}_T{t * 1e9:g}ns")[0])
    with ThreadPoolExecutor(jobs) as ex:
        energy = dict(ex.map(en, [(k, t) for t in T_VALUES for k in list(specs) + list(sch)]))
    total = time.monotonic() - t_start

    import pickle
    (out / "rc_results.pkl").write_bytes(pickle.dumps((func, energy, total, t_func)))
    return _write_rc(cells, func, energy, total, t_func, reports, jobs)


def _write_rc(cells, func, energy, total, t_func, reports: Path, jobs: int) -> int:
    from . import dscrl_rc
    sweep_csv = reports / "dscrl_vdl_sweep.csv"
    sweeps, vtn = _read_sweep(sweep_csv)
    _report_rc(reports / "dscrl_buf.md", cells, func, energy, sweeps, vtn, total, t_func, jobs)
    bad = [k for k, r in func.items() if not r.ok]
    for k, r in func.items():
        print(f"  {k[0]} {k[1]}: {r.detail}")
    print(f"dscrl-rc: {len(func) - len(bad)}/{len(func)} cell-corners pass, {total:.0f} s; "
          f"reports/dscrl_buf.md written")
    return 1 if bad else 0


def _report_rc(path, cells, func, energy, sweeps, vtn, total, t_func, jobs):
    from . import dscrl_rc
    _op, _tt, _ss = oppoints.dscrl_point(), oppoints.corner_of("tt"), oppoints.corner_of("ss")
    vdl = _op.vdl
    L = []
    a = L.append
    a("# DSCRL buffer: derivation, VDL, swing, energy on the RC-extracted cells\n")
    a("Generated by `make dscrl-report` (`make dscrl-sim`, then `python -m cellaudit.char.dscrl_sim rc`); "
      "every figure comes from those runs. RC netlists: Magic extraction with R and C of the built "
      "GDS, the same call as the sign-off (`ext2spice` + `extresist`). ngspice-45, kit models "
      f"`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, {_tt.model} at {_tt.temp:g} C, "
      f"{_ss.model} at {_ss.temp:g} C, VDH = {_op.vdh:g} V, VPWR = VPB = {_op.vpwr:g} V, the asymmetric "
      "4-phase clock of `src/cellaudit/char/clocks.py` "
      "(period 8T).\n")
    a("```\n" + clocks.table("4phase") + "\n```\n")
    a("## Derivation (summary)\n")
    a("The full device-by-device derivation from the paper's Sec. 2 text (its Fig. 1 and 2 are not in "
      "our copy) is in [cells/dscrl_buf/README.md](../cells/dscrl_buf/README.md). In short: P1/P2 are "
      "a cross-coupled PMOS load on PCH (nodes A = `na`, B = `nb`); N1/N2 (gates A, A_N) pull nb/na "
      "to ground; N3/N4 (gates nb/na) pass PCL to X_N/X; N5/N6 clamp the idle output; N7/N8 hold the "
      "low internal node so N3/N4 stay off. X = A, X_N = not A. PCH1 ramps up in t1 while the "
      "inputs (a phase-2 cell's PCL2 pulses) sit on their plateau, stays high to t6 and ramps down "
      "in t7; PCL1 ramps up in t4, holds t5, ramps down t6. lvt variant: P1/P2 pfet_01v8_lvt "
      "(W 0.42 / L 0.35).\n")
    a("## VDL\n")
    t_hi = max(sweeps)
    lim = {t: (99.0 if t == T_CHOOSE else CL_FAST_MAX + 1e-9) for t in sweeps}
    ok = {t: sorted({p.vdl for p in pts} - {p.vdl for p in pts if p.reach < b.TRACK_FRAC and p.cl_pf <= lim[t]})
          for t, pts in sweeps.items()}
    crit = list(sweeps[T_CHOOSE]) + [p for t in sweeps if t != T_CHOOSE for p in sweeps[t]
                                     if p.cl_pf <= CL_FAST_MAX + 1e-9]
    chosen = b.choose_vdl(crit, vtn, _op.vdh)
    a(f"From the sweep of `make dscrl-sim` on the schematic (table `reports/dscrl_vdl_sweep.csv`, "
      f"details and Vtn measurement in [dscrl_buf_sim.md](dscrl_buf_sim.md)): criterion X/X_N "
      f">= {b.TRACK_FRAC * 100:g} % of VDL on the PCL plateau for every CL 0.01-0.95 pF at "
      f"T = {T_CHOOSE * 1e9:g} ns and CL <= {CL_FAST_MAX:g} pF at T = 4 ns, and VDH > VDL + Vtn(Vsb = VDL).\n")
    a("| T (ns) | CL range of the criterion | VDL values meeting it (V) |")
    a("|---|---|---|")
    for t in sorted(sweeps, reverse=True):
        rng = "0.01-0.95 pF" if t == T_CHOOSE else f"0.01-{CL_FAST_MAX:g} pF"
        a(f"| {t * 1e9:g} | {rng} | {', '.join(f'{v:g}' for v in ok[t]) or 'none'} |")
    a(f"\n**Chosen VDL = {chosen:g} V** (recomputed from the CSV; Vtn(Vsb = {chosen:g} V) = "
      f"{vtn[chosen]:.3f} V, VDL + Vtn = {chosen + vtn[chosen]:.3f} V < {_op.vdh:g} V). The RC runs below use "
      f"VDL = {vdl:g} V.\n")
    if abs(chosen - vdl) > 1e-9:
        a(f"**Warning: the sweep now chooses {chosen:g} V, not the {vdl:g} V the sign-off uses.**\n")
    a("![VDL sweep](dscrl_vdl_sweep.png)\n")
    a("## Stated output swing\n")
    a(f"Pass mark of every function test: an output that should be 1 reaches **>= "
      f"{b.SWING_HIGH_FRAC * 100:g} % of VDL** on the PCL plateau; one that should be 0 stays "
      f"**<= {b.SWING_LOW_V * 1e3:g} mV** over the whole PCL pulse.\n")
    a(f"## Energy per cycle, buffer ({_op.corner}, CL = 0.1 pF on X and X_N, VDL = {vdl:g} V)\n")
    a("E = integral of -v*i of the cell's own PCH1 (PCL1) source over two steady-state periods / 2, "
      "the input alternating 1, 0, 1, ... (net energy: charge returned to the source counts "
      "negative). RC = the Magic RC-extracted netlist; schematic = the hand-written netlist, same "
      "bench, same run.\n")
    a("| cell | T (ns) | f (MHz) | E_PCH RC (fJ) | E_PCL RC (fJ) | E_PCH schematic (fJ) | E_PCL schematic (fJ) | "
      "paper Table 1, 0.6 um HSPICE, comparison only: E_PCH / E_PCL (fJ) |")
    a("|---|---|---|---|---|---|---|---|")
    for t in T_VALUES:
        for v, (_, sub) in CELLS.items():
            e, s_ = energy[(sub, t)], energy[(f"{v}_sch", t)]
            pp = PAPER_T1[t]
            a(f"| {sub} | {t * 1e9:g} | {1e-6 / (8 * t):.4g} | {e.e_pch * 1e15:.2f} | {e.e_pcl * 1e15:.2f} | "
              f"{s_.e_pch * 1e15:.2f} | {s_.e_pcl * 1e15:.2f} | {pp[0] * 1e3:.1f} / {pp[1] * 1e3:.2f} |")
    a("\nThe paper's figures (Table 1, 4-phase, CL = 0.1 pF; 0.6 um process, HSPICE, its own supply "
      "levels) are for comparison only, never a pass mark. Its columns are printed as 4.1625 MHz "
      "(T = 30 ns) and 31.21875 MHz (T = 4 ns). We name each figure by the source it is measured on.\n")
    a("## RC function test, every DSCRL cell (sign-off step)\n")
    a(f"`src/cellaudit/char/dscrl_rc.py`, run by the sign-off for every DSCRL cell "
      f"(entry `rc_function` of build/signoff/summary.json) and repeated here: the cell a phase-1 cell, "
      f"T = {dscrl_rc.T_SIGNOFF * 1e9:g} ns (the short, harder part), VDL = {vdl:g} V, CL = "
      f"{dscrl_rc.CL_PF:g} pF, every input value entered from a value with X = 0 and from one with X = 1 "
      f"(1-2 inputs: all ordered pairs, de Bruijn order; buffer twice), X and X_N checked in every "
      f"cycle against the stated swing. Reference: the Verilog model `lib/splitclock_sc12t.v` through "
      f"Icarus (inputs as dual-rail values, then PCH and PCL raised), compared with the truth "
      f"function of the cell's `logic` key; where the model gives no clean 0/1 the logic key is "
      f"the reference and the table says so.\n")
    a("| cell | corner | result | cycles | min high (% VDL) | max low (mV) | reference | run (s) |")
    a("|---|---|---|---|---|---|---|---|")
    for c in cells:
        for k in dscrl_rc.CORNERS:
            r = func[(c.full_name, k)]
            a(f"| {c.full_name} | {k} | {'PASS' if r.ok else 'FAIL'} | {r.cycles} | "
              f"{r.min_high_frac * 100:.1f} | {r.max_low_v * 1e3:.1f} | {r.reference} | {r.seconds:.1f} |")
    a(f"\nDamaged cases (make test, docs/spec.md 6.11): node B cut in the extracted netlist of AND2 (tt) and "
      f"XOR2 (ss) fails; MUX2 with its S and S_N nets exchanged inside the cell fails; the sign-off "
      f"entry of a buffer with node B cut fails.\n")
    a("Energy per cycle of every DSCRL cell: reports/datasheet.md (`make sweep`, the same bench).\n")
    a(f"\nRC run: {total:.0f} s wall ({jobs} ngspice runs in parallel; function tests {t_func:.0f} s). "
      "The run (s) column and these totals are wall times and depend on the machine's load "
      "(this run: a shared machine, other sessions' simulations running beside it).")
    path.write_text("\n".join(L) + "\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="cellaudit.char.dscrl_sim")
    ap.add_argument("cmd", choices=["run", "bench", "rc"])
    ap.add_argument("--build", default="build")
    ap.add_argument("--reuse", action="store_true", help="rc: re-render from the last run's results")
    ap.add_argument("--resume", action="store_true", help="rc: keep the points an interrupted run finished")
    ap.add_argument("--out", default="build/sim")
    ap.add_argument("--reports", default="reports")
    ap.add_argument("--netlist-dir", default=str(ROOT / "cells"))
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "4")))
    a = ap.parse_args(argv)
    try:
        if a.cmd == "rc" and a.reuse:     # re-render the report from this target's last run
            import pickle
            from .. import library
            func, energy, total, t_func = pickle.loads((Path(a.out) / "rc_results.pkl").read_bytes())
            return _write_rc(library.discover("dscrl*"), func, energy, total, t_func, Path(a.reports), a.jobs)
        if a.cmd == "rc":
            return run_rc(Path(a.build), Path(a.out), Path(a.reports), max(1, a.jobs), a.resume)
        if a.cmd == "run":
            return run_all(Path(a.out), Path(a.reports), Path(a.netlist_dir), max(1, a.jobs), Path(a.build))
        return bench(Path(a.out), Path(a.netlist_dir))
    except CellAuditError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
