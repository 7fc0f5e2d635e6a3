"""reports/phase2.md, phase2_*.csv, phase2_*.png and phase2_fit.json from build/phase2/results.json
(written by `python -m cellaudit.char.phase2 run`). Every number in the report comes from that run;
the paper's Table 1 values are printed beside ours for comparison only."""
from __future__ import annotations

import csv
import json
import math
from pathlib import Path

import numpy as np

from .. import oppoints
from ..tech import ROOT
from . import clocks
from . import phase2 as p2
from . import phase2_fit as fm

# Paper Table 1 (0.6 um HSPICE, its own supplies), pJ/cycle, comparison only. Columns as printed:
# f=4.1625 MHz: 4-phase (T 30 ns) E_PCH, E_PCL, 6-phase (T 40 ns) E_PCH, E_PCL;
# f=41.625 MHz: 4-phase (T 3 ns), 6-phase (T 4 ns); f=31.21875 MHz: 4-phase (T 4 ns).
PAPER_CL = [0.01] + [round(0.05 * k, 2) for k in range(1, 20)]
PAPER = {  # (system, T ns): (E_PCH list, E_PCL list) pJ
    ("4phase", 30): ([0.03093, 0.03089, 0.03087, 0.03086, 0.03086, 0.03085, 0.03085, 0.03084, 0.03084, 0.03085,
                      0.03084, 0.03083, 0.03082, 0.03082, 0.0308, 0.0308, 0.03079, 0.03078, 0.03077, 0.03076],
                     [0.00169, 0.00312, 0.00642, 0.01144, 0.01817, 0.02661, 0.03674, 0.04857, 0.06207, 0.07724,
                      0.09408, 0.1126, 0.1327, 0.1545, 0.1779, 0.2029, 0.2296, 0.2579, 0.2878, 0.3192]),
    ("6phase", 40): ([0.02718, 0.02719, 0.02714, 0.02714, 0.02713, 0.02713, 0.02713, 0.02713, 0.02712, 0.02712,
                      0.02712, 0.02712, 0.02712, 0.02711, 0.02712, 0.02711, 0.0271, 0.0271, 0.02709, 0.02709],
                     [0.00118, 0.00223, 0.0047, 0.00847, 0.01353, 0.01988, 0.02751, 0.03643, 0.04661, 0.05806,
                      0.07077, 0.08473, 0.09995, 0.1164, 0.1341, 0.1531, 0.1733, 0.1947, 0.2173, 0.2412]),
    ("4phase", 3): ([0.1185, 0.1186, 0.1186, 0.1185, 0.1185, 0.1184, 0.1183, 0.1183, 0.1182, 0.1181,
                     0.1179, 0.1178, 0.1177, 0.1175, 0.1174, 0.1172, 0.117, 0.1168, 0.1165, 0.1163],
                    [0.01412, 0.02735, 0.05868, 0.1059, 0.1686, 0.2464, 0.3389, 0.446, 0.5672, 0.7022,
                     0.8508, 1.013, 1.187, 1.375, 1.574, 1.785, 2.007, 2.241, 2.484, 2.738]),
    ("6phase", 4): ([0.09724, 0.09728, 0.09725, 0.09723, 0.0972, 0.09717, 0.09708, 0.09704, 0.09699, 0.09694,
                     0.09687, 0.09681, 0.09674, 0.09666, 0.09657, 0.09648, 0.09638, 0.09627, 0.09616, 0.09604],
                    [0.01024, 0.02026, 0.04398, 0.07982, 0.1275, 0.1867, 0.2573, 0.3391, 0.4319, 0.5355,
                     0.6498, 0.7746, 0.9097, 1.055, 1.21, 1.375, 1.549, 1.733, 1.926, 2.128]),
    ("4phase", 4): ([0.09724, 0.09728, 0.09725, 0.09723, 0.0972, 0.09717, 0.09708, 0.09704, 0.09699, 0.09694,
                     0.09688, 0.09681, 0.09674, 0.09666, 0.09657, 0.09648, 0.09638, 0.09628, 0.09616, 0.09604],
                    [0.01062, 0.02065, 0.0444, 0.08027, 0.128, 0.1872, 0.2579, 0.3397, 0.4326, 0.5362,
                     0.6506, 0.7754, 0.9105, 1.056, 1.211, 1.376, 1.551, 1.735, 1.928, 2.13]),
}
FJ = 1e15
FIT_RC_MAX = 0.25      # fit domain: extracted R_n (CL + C_out) / T at most this


def f_mhz(system: str, t: float) -> float:
    return 1e-6 / clocks.get_system(system).period(t)


def _key(t: float) -> float:
    return round(t * 1e9, 6)


def load(out: Path) -> dict:
    return json.loads((out / "results.json").read_text())


def energy_index(res) -> dict:
    return {(e["name"], e["system"], _key(e["t"]), round(e["cl_pf"], 6)): e for e in res["energy"]}


def params_dict(x: dict) -> dict:
    return {"r_n": x["r_n"], "c_out": x["c_out"], "r_p": x["r_p"], "c_int": x["c_int"], "vtp": x["vtp"]}


def fit_cell(res, name: str):
    idx = energy_index(res)
    data = [(cl * 1e-12, e["t"], e["e_pch"], e["e_pcl"])
            for (n, s, tk, cl), e in idx.items() if n == name and s == "4phase" and tk in
            {_key(t) for t in p2.FIT_T}]
    p0 = params_dict(res["params"][name])
    # Eq. (1) is the T >> RC limit: fit only where the extracted R_n C_L / T <= FIT_RC_MAX
    data = [d for d in data if p0["r_n"] * (d[0] + p0["c_out"]) / d[1] <= FIT_RC_MAX]
    fitted, info = fm.fit(p0, data)
    return p0, fitted, info, data


def _fmt_r(x):
    return f"{x / 1e3:.2f} kohm"


def _fmt_c(x):
    return f"{x * FJ:.2f} fF"


FLIP_TOL = 0.25        # term 3 of Eq. (1) once a flip against the simulated flip energy
TWIN_TOL = 0.15        # an lvt gate's C_INT against its standard twin's (only P1/P2 differ)
UNMET_SOURCE = "make phase2"


def flip_checks(res, names) -> dict:
    """{cell: (simulated flip energy J, C_INT_A V_A^2 + C_INT_B V_B^2 J, model / sim)} over the
    two measured cycles (phase2_params.node_charge)."""
    out = {}
    for n in names:
        x = res["params"].get(n)
        if x:
            out[n] = (x["de_pch"], x["de_model"], x["de_model"] / x["de_pch"])
    return out


def twin_checks(res, names) -> dict:
    """{lvt cell: its C_INT (mean of A and B) / its standard twin's} for the twins both measured."""
    p = res["params"]
    return {n: p[n]["c_int"] / p[n.replace("_lvt", "")]["c_int"] for n in names
            if n.endswith("_lvt") and p.get(n) and p.get(n.replace("_lvt", ""))}


def flip_section(res, names) -> str:
    """The check of C_INT and the residue against the simulated E_PCH, its goal and UNMET row."""
    ch = flip_checks(res, names)
    L = ["### C_INT and the residue against the simulated E_PCH\n",
         "What the node flips cost in the simulation: E_PCH with alternating data minus E_PCH with "
         "the value repeated (X = 1 every cycle, X = 0 every cycle: a node starts from its residue "
         "instead of 0), over the two measured cycles (one flip of node A, one of node B), CL = 0, "
         "against term 3 of Eq. (1) once a flip, C_INT_A V_A^2 + C_INT_B V_B^2 "
         f"(goal: within {FLIP_TOL:.0%}).\n",
         "| cell | flip energy, simulated (fJ) | C_INT V^2, A + B (fJ) | model / simulated |", "|---|---|---|---|"]
    for n, (de, dm, r) in ch.items():
        L.append(f"| {n} | {de * FJ:.2f} | {dm * FJ:.2f} | {r:.3f} |")
    miss = [n for n, (_, _, r) in ch.items() if abs(r - 1) > FLIP_TOL]
    lvt = [res["params"][n]["c_int"] for n in ch if n.endswith("_lvt")]
    std = [res["params"][n]["c_int"] for n in ch if not n.endswith("_lvt")]
    if lvt and std:
        L.append(f"\nC_INT (mean of A and B): lvt cells {min(lvt) * FJ:.2f}-{max(lvt) * FJ:.2f} fF, the others "
                 f"{min(std) * FJ:.2f}-{max(std) * FJ:.2f} fF. (The small-signal node capacitances of this "
                 "report before 1b24ed4 gave node B of the lvt and 3-input gates 17-27 fF: their AC deck "
                 "drove VNB, the p-well, as node B where Magic wraps the port list onto a '+' line; "
                 "phase2_params.ported_copy now joins it.)")
    long = [(n, res["params"][n]) for n in ch if "v_res_long" in res["params"][n]]
    if long:
        t_l, t_c = long[0][1]["t_long"] * 1e9, oppoints.dscrl_point().t * 1e9
        L += [f"\nThe same definition at T = {t_l:g} ns (dscrl.t_values' longest part): the residue "
              "falls as the ramp slows, C_INT hardly moves; Eq. (1) holds |Vtp| constant.\n",
              f"| cell | residue at T = {t_c:g} / {t_l:g} ns (V) | C_INT at T = {t_c:g} / {t_l:g} ns (fF) |",
              "|---|---|---|"]
        L += [f"| {n} | {x['vtp']:.3f} / {x['v_res_long']:.3f} | {x['c_int'] * FJ:.2f} / {x['c_int_long'] * FJ:.2f} |"
              for n, x in long]
    tw = twin_checks(res, names)
    if tw:
        L.append(f"\nC_INT of each lvt gate against its standard twin (only P1/P2 differ in the "
                 f"schematic; the generator may place the twins differently; goal within {TWIN_TOL:.0%}): "
                 + ", ".join(f"{n} {r:.3f}x" for n, r in tw.items()) + ".")
    twin_miss = [n for n, r in tw.items() if abs(r - 1) > TWIN_TOL]
    L.append("\n" + (f"**Unmet**: {', '.join(miss)} outside {FLIP_TOL:.0%}." if miss else
                      f"Every cell within {FLIP_TOL:.0%}.")
             + (f" lvt twins outside {TWIN_TOL:.0%}: {', '.join(twin_miss)}." if twin_miss else "") + "\n")
    return "\n".join(L)


def record_unmet(res, names, where: str, path: Path | None = None) -> None:
    from .. import unmet
    ch = flip_checks(res, names)
    miss = {n: r for n, (_, _, r) in ch.items() if abs(r - 1) > FLIP_TOL}
    rows = [unmet.Row(
        "DSCRL C_INT and node residue from one definition (phase2_params.node_charge): term 3 once a flip "
        "against the simulated flip energy", f"within {FLIP_TOL:.0%} for every DSCRL cell",
        ", ".join(f"{n} {r:.3f}x" for n, r in miss.items()), where)] if miss else []
    twin_miss = {n: r for n, r in twin_checks(res, names).items() if abs(r - 1) > TWIN_TOL}
    if twin_miss:
        rows.append(unmet.Row(
            "DSCRL lvt gates: C_INT against the standard twin's", f"within {TWIN_TOL:.0%}",
            ", ".join(f"{n} {r:.3f}x" for n, r in twin_miss.items()), where))
    unmet.record(UNMET_SOURCE, rows, path)


def write(out: Path, reports: Path) -> None:
    _op = oppoints.dscrl_point()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    res = load(out)
    reports.mkdir(parents=True, exist_ok=True)
    idx = energy_index(res)
    names = sorted(res["cells"])
    bufs = [n for n in names if n in p2.FIT_CELLS]
    L = []
    w = L.append
    w("# Phase 2: 4-phase vs 6-phase power clock, and Eq. (1) against RC-extracted cells\n")
    w("Generated by `make phase2` (src/cellaudit/char/phase2.py, phase2_sim.py, phase2_params.py, "
      "phase2_fit.py, phase2_report.py); every figure below comes from that run. "
      f"{len(names)} DSCRL cells (`cells/dscrl_*`), RC-extracted (Magic, `extract_rc`), "
      f"{_op.corner} ({_op.temp:g} C), VDL = {_op.vdl:g} V, VDH = {_op.vdh:g} V, VPWR = VPB = "
      f"{_op.vpwr:g} V (tech/sky130/operating_points.yaml), the one DSCRL bench "
      "(char/dscrl_bench.py, inputs under its 'alternate' policy), kit models "
      "`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`. The cell under test is a phase-1 "
      "cell; its dual-rail inputs are the previous phase's PCL pulses gated by the data; the inputs "
      "alternate X = 1 / X = 0 every cycle. E = integral of -v*i of the cell's own PCH1 (PCL1) "
      "source over two steady-state periods / 2 (net: recovered charge counts negative), "
      "per cycle, CL on each of X and X_N.\n")
    w(f"CL points: the paper's 20 values 0.01-0.95 pF for the two buffers (`dscrl_buf`, "
      f"`dscrl_buf_lvt`); {len(CL_FEW_S())} points ({', '.join(f'{c:g}' for c in p2.CL_FEW)} pF) "
      f"for the other {len(names) - len(bufs)} cells. (The library holds {len(names)} DSCRL "
      "cells, not 16.)\n")
    w("## Clocks and their arithmetic\n")
    w("```\n" + clocks.table("4phase") + "\n```\n```\n" + clocks.table("6phase") + "\n```\n")
    w("4-phase: period 8T; 6-phase: period 6T. Recomputed: T = 30 ns 4-phase -> 240 ns, "
      f"{f_mhz('4phase', 30e-9):.4f} MHz = 6-phase at T = 40 ns ({f_mhz('6phase', 40e-9):.4f} MHz); "
      f"T = 3 ns 4-phase -> 24 ns, {f_mhz('4phase', 3e-9):.3f} MHz = 6-phase at T = 4 ns "
      f"({f_mhz('6phase', 4e-9):.3f} MHz); T = 4 ns 4-phase -> 32 ns, {f_mhz('4phase', 4e-9):.2f} MHz. "
      "(The paper prints 4.1625, 41.625 and 31.21875 MHz.) Equal T: both clocks at T = 4 ns and at "
      "T = 30 ns (the 4-phase clock then runs at 6/8 of the 6-phase frequency). Equal f: "
      "T4 = 0.75 T6 (30 vs 40 ns, 3 vs 4 ns).\n")

    # ---------------------------------------------------------------- function
    w("## Function under both clocks\n")
    w(f"`dscrl_bench.function_test` on the extracted netlist, CL = {p2.FUNC_CL} pF, every ordered "
      "pair of input values (de Bruijn), pass mark of reports/dscrl_buf_sim.md: a 1 reaches "
      ">= 90 % of VDL on the PCL plateau, a 0 stays <= 100 mV over the PCL pulse.\n")
    runs = p2.FUNC_RUNS
    w("| cell | " + " | ".join(f"{s} T={t * 1e9:g} ns ({f_mhz(s, t):.2f} MHz)" for s, t in runs) + " |")
    w("|---|" + "---|" * len(runs))
    fidx = {(f["name"], f["system"], _key(f["t"])): f for f in res["func"]}
    for n in names:
        cells = []
        for s, t in runs:
            f = fidx.get((n, s, _key(t)))
            cells.append("not run" if f is None else
                         f"{'PASS' if f['passed'] else 'FAIL'} ({f['checks'] - f['failures']}/{f['checks']}; "
                         f"min 1 {100 * f['min_high_frac']:.1f} %, max 0 {1e3 * f['max_low']:.0f} mV)")
        w(f"| {n} | " + " | ".join(cells) + " |")
    w("")
    with open(reports / "phase2_function.csv", "w", newline="") as fh:
        cw = csv.writer(fh)
        cw.writerow(["cell", "system", "T_ns", "passed", "checks", "failures", "min_high_frac_vdl", "max_low_V"])
        for f in sorted(res["func"], key=lambda f: (f["name"], f["system"], f["t"])):
            cw.writerow([f["name"], f["system"], f"{f['t'] * 1e9:g}", f["passed"], f["checks"], f["failures"],
                         f"{f['min_high_frac']:.4f}", f"{f['max_low']:.4f}"])

    # ---------------------------------------------------------------- energy CSV
    with open(reports / "phase2_energy.csv", "w", newline="") as fh:
        cw = csv.writer(fh)
        cw.writerow(["cell", "system", "T_ns", "f_MHz", "CL_pF", "E_PCH_fJ", "E_PCL_fJ", "E_tot_fJ"])
        for k in sorted(idx):
            e = idx[k]
            cw.writerow([k[0], k[1], f"{e['t'] * 1e9:g}", f"{f_mhz(k[1], e['t']):.4f}", f"{e['cl_pf']:g}",
                         f"{e['e_pch'] * FJ:.4f}", f"{e['e_pcl'] * FJ:.4f}", f"{(e['e_pch'] + e['e_pcl']) * FJ:.4f}"])

    # ---------------------------------------------------------------- 4 vs 6 tables
    w("## 4-phase vs 6-phase: energy per cycle\n")
    pairs = [("equal T = 4 ns", ("4phase", 4e-9), ("6phase", 4e-9)),
             ("equal T = 30 ns", ("4phase", 30e-9), ("6phase", 30e-9)),
             ("equal f = 4.17 MHz", ("4phase", 30e-9), ("6phase", 40e-9)),
             ("equal f = 41.7 MHz", ("4phase", 3e-9), ("6phase", 4e-9))]
    for cl in (0.3, 0.95):
        w(f"CL = {cl:g} pF. E_PCH / E_PCL in fJ per cycle (4-phase -> 6-phase), and the ratio of "
          "the totals E6/E4.\n")
        w("| cell | " + " | ".join(p[0] for p in pairs) + " |")
        w("|---|" + "---|" * len(pairs))
        for n in names:
            row = []
            for _, a, c in pairs:
                ea = idx.get((n, a[0], _key(a[1]), cl)); ec = idx.get((n, c[0], _key(c[1]), cl))
                if not ea or not ec:
                    row.append("-"); continue
                ta, tc = ea["e_pch"] + ea["e_pcl"], ec["e_pch"] + ec["e_pcl"]
                row.append(f"{ea['e_pch'] * FJ:.2f}/{ea['e_pcl'] * FJ:.1f} -> {ec['e_pch'] * FJ:.2f}/"
                           f"{ec['e_pcl'] * FJ:.1f} ({tc / ta:.3f})")
            w(f"| {n} | " + " | ".join(row) + " |")
        w("")
    # summary of ratios over all cells / CL
    w("Ratio E6/E4 of the totals over every cell and CL point:\n")
    w("| comparison | min | median | max |")
    w("|---|---|---|---|")
    for lab, a, c in pairs:
        r = [(idx[(n, c[0], _key(c[1]), cl)]["e_pch"] + idx[(n, c[0], _key(c[1]), cl)]["e_pcl"]) /
             (idx[(n, a[0], _key(a[1]), cl)]["e_pch"] + idx[(n, a[0], _key(a[1]), cl)]["e_pcl"])
             for (n, s, tk, cl) in idx if s == a[0] and tk == _key(a[1])
             and (n, c[0], _key(c[1]), cl) in idx]
        if r:
            w(f"| {lab} | {min(r):.3f} | {float(np.median(r)):.3f} | {max(r):.3f} |")
    w("")
    _plot_compare(plt, idx, bufs, pairs, reports / "phase2_clocks.png")
    w("![4-phase vs 6-phase](phase2_clocks.png)\n")

    # ---------------------------------------------------------------- extracted params
    w("## Eq. (1) parameters from the extracted netlist (not fitted)\n")
    w("Definitions: src/cellaudit/char/phase2_params.py. R_n: N4 (PCL -> X) with its gate at VDH, "
      "mean of the DC R(V) over the output swing 0..VDL (the mean is what a linear ramp dissipates) "
      "plus the extracted series R (PCL port -> N4 -> X port); R_p: P1 (PCH -> node A), gate 0, "
      "mean R over the node residue..VDH plus PCH series R; C_out: the output's own capacitance "
      "averaged over 0..VDL (C_L = CL + C_out). C_INT and the node residue |Vtp|, one definition "
      "for every cell and node, from the bench's own transient (alternating data, CL = 0): in the "
      "cycle that leaves node A (B) high, the residue is its voltage when PCH has fallen, and C_INT "
      "the charge PCH takes back on that falling ramp / the node's swing on it (VDH - residue); "
      "the table's |Vtp| and C_INT are the means over A and B (the fit's starting values).\n")
    w("| cell | R_n (device mean + series) | R_n at Vs=0 | R_p (device + series) | residue |Vtp| (A / B, V) | "
      "C_INT (A / B) | C_out |")
    w("|---|---|---|---|---|---|---|")
    for n in names:
        x = res["params"].get(n)
        if not x:
            w(f"| {n} | not run | | | | | |"); continue
        w(f"| {n} | {_fmt_r(x['r_n'])} ({_fmt_r(x['r_n_dev'])} + {x['r_n_series']:.0f} ohm) | "
          f"{_fmt_r(x['r_n_vs0'])} | {_fmt_r(x['r_p'])} ({_fmt_r(x['r_p_dev'])} + {x['r_p_series']:.0f} ohm) | "
          f"{x['vtp']:.3f} ({x['v_res_a']:.3f} / {x['v_res_b']:.3f}) | {_fmt_c(x['c_int'])} "
          f"({x['c_int_a'] * FJ:.2f} / {x['c_int_b'] * FJ:.2f}) | {_fmt_c(x['c_out'])} |")
    w("")
    w(flip_section(res, names))

    # ---------------------------------------------------------------- Eq. (1) vs sim
    fit_json = {"model": "Eq. (1): E_PCL = 2 R_n (CL+C_out)^2 VDL^2 / T; E_PCH = 2 R_p C_INT^2 VDH^2 / T "
                         "+ |Vtp|^2 C_INT (SI units; CL, T of the bench; T = part length)",
                "vdl": fm.VDL, "vdh": fm.VDH, "system": "4phase", "corner": "tt",
                "fit_T_ns": [t * 1e9 for t in p2.FIT_T], "fit_CL_pF": p2.CL_ALL,
                "held_out": [{"cl_pf": c, "t_ns": t * 1e9} for c, t in p2.HELD_OUT],
                "fit_domain": f"extracted R_n (CL + C_out) / T <= {FIT_RC_MAX}",
                "held_out_tol": p2.HELD_OUT_TOL, "cells": {}}
    w("## Eq. (1) with the extracted values against the simulation (4-phase, buffers)\n")
    w("Eq. (1) as printed has `2 (R_n R_L / T) C_L VDL^2`; R_L is not defined in the paper, we read "
      "it as C_L (the same RC/T form as the second term). Term 1 (N3/N4, from PCL) is compared "
      "with E_PCL, terms 2 + 3 (P1/P2 and the |Vtp| residue, from PCH) with E_PCH. Error = "
      "(prediction - simulation) / simulation.\n")
    for n in [p2.FIT_CELL]:
        p0, fitted, info, data = fit_cell(res, n)
        x = res["params"][n]
        w(f"### {n}\n")
        w(f"Per T, the equation's term 1 against the simulated E_PCL (CL points present at that T), "
          "and terms 2 + 3 against E_PCH:\n")
        w("| T (ns) | R_n C_L / T at CL 0.1 / 0.95 pF | term 1 vs E_PCL: error at CL 0.01 / 0.1 / 0.5 / 0.9 pF | "
          "term 2 (fJ) | term 3 (fJ) | E_PCH sim (fJ, CL 0.1) | terms 2+3 vs E_PCH error (CL 0.1) |")
        w("|---|---|---|---|---|---|---|")
        for t in p2.FIT_T:
            errs = []
            for cl in (0.01, 0.1, 0.5, 0.9):
                e = idx.get((n, "4phase", _key(t), cl))
                if e is None:
                    errs.append("-"); continue
                pr = fm.predict(p0, cl * 1e-12, t)
                errs.append(f"{100 * fm.rel_err(pr['e_pcl'], e['e_pcl']):+.0f} %")
            e = idx[(n, "4phase", _key(t), 0.1)]
            t1, t2, t3 = fm.terms(p0, 0.1e-12, t)
            rc = [p0["r_n"] * (c * 1e-12 + p0["c_out"]) / t for c in (0.1, 0.95)]
            w(f"| {t * 1e9:g} | {rc[0]:.3f} / {rc[1]:.3f} | {' / '.join(errs)} | {t2 * FJ:.2f} | {t3 * FJ:.2f} | "
              f"{e['e_pch'] * FJ:.2f} | {100 * fm.rel_err(t2 + t3, e['e_pch']):+.0f} % |")
        w("")
        # where the equation breaks
        worst_t = max(p2.FIT_T, key=lambda t: abs(fm.rel_err(fm.predict(p0, 0.9e-12, t)["e_pcl"],
                                                             idx[(n, "4phase", _key(t), 0.9)]["e_pcl"])))
        sm = [idx[(n, "4phase", _key(t), 0.01)] for t in p2.FIT_T]
        share3 = [fm.terms(p0, 0.01e-12, e["t"])[2] / (e["e_pch"] + e["e_pcl"]) for e in sm]
        fit_json["cells"][n] = {"cell": res["cells"][n], "extracted": p0, "fitted": fitted,
                                "fit_info": info, "n_points": len(data)}
        _breaks = (f"Largest term-1 error at CL = 0.9 pF is at T = {worst_t * 1e9:g} ns. Term 3 "
                   f"(|Vtp|^2 C_INT) alone is {100 * min(share3):.0f}-{100 * max(share3):.0f} % of the "
                   "simulated total at CL = 0.01 pF over the T grid.")
        w(_breaks + "\n")
        # fitted vs extracted
        w(f"Least-squares fit ({len(data)} points of the grid (20 CL at T = 3, 4, 30 ns and 10 CL at T = "
          f"{', '.join(f'{t * 1e9:g}' for t in p2.FIT_T_EXTRA)} ns) inside Eq. (1)'s domain, extracted "
          f"R_n C_L / T <= {FIT_RC_MAX}; relative "
          f"residuals of E_PCL and E_PCH, Levenberg-Marquardt in log-parameters from the extracted "
          f"values with a weak pull toward them, weight {fm.PRIOR_WEIGHT} per log unit: E_PCH alone only "
          "fixes R_p C_INT^2 and |Vtp|^2 C_INT). Sum of squared residuals "
          f"{info['cost_start']:.2f} -> {info['cost_end']:.3f} over {info['n_resid']} residuals.\n")
        w("| parameter | extracted | fitted | fitted / extracted |")
        w("|---|---|---|---|")
        for k, fmt in (("r_n", _fmt_r), ("c_out", _fmt_c), ("r_p", _fmt_r), ("c_int", _fmt_c),
                       ("vtp", lambda v: f"{v:.3f} V")):
            w(f"| {k} | {fmt(p0[k])} | {fmt(fitted[k])} | {fitted[k] / p0[k]:.2f} |")
        w("")
        _plot_eq1(plt, idx, n, p0, fitted, reports / f"phase2_eq1_{n}.png")
        w(f"![Eq. (1) vs simulation, {n}](phase2_eq1_{n}.png)\n")
        # residual table of the fit per T
        w("Model error (total E_PCH + E_PCL), max |error| over the CL points at each T:\n")
        w("| T (ns) | " + " | ".join(f"{t * 1e9:g}" for t in p2.FIT_T) + " |")
        w("|---|" + "---|" * len(p2.FIT_T))
        for lab, pp_ in (("extracted", p0), ("fitted", fitted)):
            cells = []
            for t in p2.FIT_T:
                er = [abs(fm.rel_err(fm.predict(pp_, cl * 1e-12, t)["e_tot"],
                                     idx[(n, "4phase", _key(t), cl)]["e_pch"] + idx[(n, "4phase", _key(t), cl)]["e_pcl"]))
                      for cl in p2.CL_ALL if (n, "4phase", _key(t), cl) in idx]
                cells.append(f"{100 * max(er):.0f} %")
            w(f"| {lab} | " + " | ".join(cells) + " |")
        w("")
        # 6-phase check of the 4-phase fit
        six = [(cl, t) for (nn, s, tk, cl) in idx if nn == n and s == "6phase" for t in [tk * 1e-9]]
        if six:
            er = [abs(fm.rel_err(fm.predict(fitted, cl * 1e-12, t)["e_tot"],
                                 idx[(n, "6phase", _key(t), cl)]["e_pch"] + idx[(n, "6phase", _key(t), cl)]["e_pcl"]))
                  for cl, t in six]
            w(f"The same fitted parameters against the 6-phase runs ({len(six)} points, T = "
              f"{', '.join(sorted({f'{t * 1e9:g}' for _, t in six}, key=float))} ns): max |error| "
              f"{100 * max(er):.0f} %, median {100 * float(np.median(er)):.0f} %.\n")
        # held-out
        ho = [h for h in res.get("heldout", []) if h["name"] == n]
        if ho:
            w(f"Held-out points (not in the fit grid; simulated in the same run; make test "
              f"simulates them fresh; stated tolerance +-{100 * p2.HELD_OUT_TOL:.0f} % "
              "on E_PCH + E_PCL):\n")
            w("| CL (pF) | T (ns) | E sim (fJ) | fitted Eq. (1) (fJ) | error | extracted Eq. (1) (fJ) | error |")
            w("|---|---|---|---|---|---|---|")
            rows = []
            for h in sorted(ho, key=lambda h: h["t"]):
                sim = h["e_pch"] + h["e_pcl"]
                pf = fm.predict(fitted, h["cl_pf"] * 1e-12, h["t"])["e_tot"]
                pe = fm.predict(p0, h["cl_pf"] * 1e-12, h["t"])["e_tot"]
                rows.append({"cl_pf": h["cl_pf"], "t_ns": h["t"] * 1e9, "e_sim_fJ": sim * FJ,
                             "e_fit_fJ": pf * FJ, "err": fm.rel_err(pf, sim)})
                w(f"| {h['cl_pf']:g} | {h['t'] * 1e9:g} | {sim * FJ:.2f} | {pf * FJ:.2f} | "
                  f"{100 * fm.rel_err(pf, sim):+.1f} % | {pe * FJ:.2f} | {100 * fm.rel_err(pe, sim):+.1f} % |")
            w("")
            fit_json["cells"][n]["held_out_run"] = rows

    (reports / "phase2_fit.json").write_text(json.dumps(fit_json, indent=1) + "\n")

    # ---------------------------------------------------------------- paper
    w("## The paper's 0.6 um trends beside ours (comparison only)\n")
    w("Paper: Table 1, HSPICE, 0.6 um, its own supply levels, an inverter; values as printed "
      f"(pJ). Ours: `dscrl_buf`, RC-extracted sky130, VDL {_op.vdl:g} V. Neither is a pass mark. The "
      "paper's columns are labelled by its 4-phase T; we use the same T values.\n")
    w("| trend | paper | ours (dscrl_buf) |")
    w("|---|---|---|")
    def tot(src, key, cl):
        if src == "paper":
            pch, pcl = PAPER[key]
            i = PAPER_CL.index(cl)
            return (pch[i] + pcl[i]) * 1e3
        e = idx.get(("dscrl_buf", key[0], float(key[1]), cl))
        return None if e is None else (e["e_pch"] + e["e_pcl"]) * FJ
    for lab, a, c in (("equal f 4.17 MHz: E6(T40)/E4(T30), CL 0.1", ("4phase", 30), ("6phase", 40)),
                      ("equal f 41.7 MHz: E6(T4)/E4(T3), CL 0.1", ("4phase", 3), ("6phase", 4)),
                      ("equal T 4 ns: E6/E4, CL 0.1", ("4phase", 4), ("6phase", 4)),
                      ("equal f 41.7 MHz: E6(T4)/E4(T3), CL 0.95", ("4phase", 3), ("6phase", 4))):
        cl = 0.95 if "0.95" in lab else 0.1
        pr = tot("paper", c, cl) / tot("paper", a, cl)
        ours_a, ours_c = tot("ours", a, cl), tot("ours", c, cl)
        w(f"| {lab} | {pr:.3f} | {'-' if not ours_a or not ours_c else f'{ours_c / ours_a:.3f}'} |")
    for key in (("4phase", 30), ("4phase", 3)):
        pch, pcl = PAPER[key]
        e1, e2 = idx.get(("dscrl_buf", key[0], float(key[1]), 0.01)), idx.get(("dscrl_buf", key[0], float(key[1]), 0.95))
        ours = "-" if not e1 or not e2 else f"{e2['e_pcl'] / e1['e_pcl']:.0f}x, E_PCH {e2['e_pch'] / e1['e_pch']:.3f}x"
        w(f"| {key[0]} T={key[1]} ns: E_PCL(0.95 pF)/E_PCL(0.01 pF), E_PCH ratio | "
          f"{pcl[-1] / pcl[0]:.0f}x, E_PCH {pch[-1] / pch[0]:.3f}x | {ours} |")
    w("")
    _plot_paper(plt, idx, reports / "phase2_paper.png")
    w("![paper vs ours](phase2_paper.png)\n")

    # ---------------------------------------------------------------- run
    w("## Run\n")
    busy = res.get("busy_s", {})
    w(f"{res['n_tasks']} ngspice jobs (parameter, energy, held-out and function runs), {res['jobs']} in "
      f"parallel, each ngspice single-threaded (wrapper): {res['wall_s']:.0f} s wall for the "
      f"simulations; summed run time per kind: " +
      ", ".join(f"{k} {v:.0f} s" for k, v in sorted(busy.items())) + ". Errors: "
      f"{len(res['errors']) or 'none'}.\n")
    for e in res["errors"]:
        w(f"- {e}")
    (reports / "phase2.md").write_text("\n".join(L) + "\n")
    if reports.resolve() == (ROOT / "reports").resolve():
        record_unmet(res, names, "reports/phase2.md")


def CL_FEW_S():
    return p2.CL_FEW


def _series(idx, n, s, t, key):
    pts = sorted((cl, e) for (nn, ss, tk, cl), e in idx.items() if nn == n and ss == s and tk == _key(t))
    return [c for c, _ in pts], [e[key] * FJ for _, e in pts]


def _plot_compare(plt, idx, bufs, pairs, path):
    n = "dscrl_buf" if "dscrl_buf" in bufs else bufs[0]
    fig, axs = plt.subplots(1, len(pairs), figsize=(13, 3.4))
    for ax, (lab, a, c) in zip(axs, pairs):
        for (s, t), st in ((a, "-"), (c, "--")):
            for key, col in (("e_pch", "C0"), ("e_pcl", "C3")):
                x, y = _series(idx, n, s, t, key)
                ax.plot(x, y, st, color=col, marker=".", ms=3,
                        label=f"{key.upper().replace('E_', 'E_')} {s[0]}ph T{t * 1e9:g}")
        ax.set_title(f"{n}: {lab}", fontsize=8)
        ax.set_xlabel("CL (pF)", fontsize=8); ax.set_ylabel("fJ / cycle", fontsize=8)
        ax.set_yscale("log"); ax.tick_params(labelsize=7); ax.legend(fontsize=6)
    fig.tight_layout(); fig.savefig(path, dpi=80); plt.close(fig)


def _plot_eq1(plt, idx, n, p0, fitted, path):
    fig, axs = plt.subplots(1, 2, figsize=(10, 3.6))
    for t, col in zip(p2.FIT_T, ["C0", "C1", "C2", "C3", "C4", "C5", "C6"]):
        x, pcl = _series(idx, n, "4phase", t, "e_pcl")
        _, pch = _series(idx, n, "4phase", t, "e_pch")
        axs[0].plot(x, pcl, "o", color=col, ms=3, label=f"sim T{t * 1e9:g}")
        axs[1].plot(x, pch, "o", color=col, ms=3, label=f"sim T{t * 1e9:g}")
        xs = np.array(x) * 1e-12
        for pp_, st in ((p0, ":"), (fitted, "-")):
            pr = [fm.predict(pp_, c, t) for c in xs]
            axs[0].plot(x, [q["e_pcl"] * FJ for q in pr], st, color=col, lw=1)
            axs[1].plot(x, [q["e_pch"] * FJ for q in pr], st, color=col, lw=1)
    axs[0].set_yscale("log"); axs[0].set_title(f"{n}: E_PCL vs term 1 (dots sim, : extracted, - fitted)", fontsize=8)
    axs[1].set_title("E_PCH vs terms 2+3", fontsize=8)
    for ax in axs:
        ax.set_xlabel("CL (pF)", fontsize=8); ax.set_ylabel("fJ / cycle", fontsize=8)
        ax.tick_params(labelsize=7)
    axs[0].legend(fontsize=6, ncol=2)
    fig.tight_layout(); fig.savefig(path, dpi=80); plt.close(fig)


def _plot_paper(plt, idx, path):
    fig, axs = plt.subplots(1, 2, figsize=(10, 3.6))
    for (s, t), col in zip(PAPER, ["C0", "C1", "C2", "C3", "C4"]):
        pch, pcl = PAPER[(s, t)]
        axs[0].plot(PAPER_CL, np.array(pch) + np.array(pcl), "-", color=col, label=f"{s[0]}ph T{t}")
        x, a = _series(idx, "dscrl_buf", s, t * 1e-9, "e_pch")
        _, c = _series(idx, "dscrl_buf", s, t * 1e-9, "e_pcl")
        if x:
            axs[1].plot(x, (np.array(a) + np.array(c)) / 1e3, "-", color=col, label=f"{s[0]}ph T{t}")
    axs[0].set_title("paper Table 1 (0.6 um, HSPICE), E_PCH+E_PCL", fontsize=8)
    axs[1].set_title(f"ours: dscrl_buf, sky130 RC-extracted, VDL {oppoints.dscrl_point().vdl:g} V", fontsize=8)
    for ax in axs:
        ax.set_xlabel("CL (pF)", fontsize=8); ax.set_ylabel("pJ / cycle", fontsize=8)
        ax.tick_params(labelsize=7); ax.legend(fontsize=6)
    fig.tight_layout(); fig.savefig(path, dpi=80); plt.close(fig)
