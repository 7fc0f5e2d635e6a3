"""Energy per operation, DSCRL block against the same design on sky130_fd_sc_hd.

    python -m cellaudit.dscrl_map.energy --build build --designs adder4 cmp8 --report reports/dscrl_blocks.md

For each design (a mapped block, flow/<design>/config.tcl, already routed and signed off by
block.run into build/block/<design>):

* DSCRL: the Magic-extracted routed block in ngspice through block.adder_spice at each part
  length T of oppoints (dscrl.t_values), 10 fF on each output rail, the SPICE_VECTORS random
  vectors of dscrl_map.blocks; one operation a clock period (8 T). Energy: the net energy of
  the four power-clock sources over the whole run (pipeline fill and drain included) divided by
  the vectors.
* hd: the same Verilog through OpenROAD-flow-scripts on sky130hd (flow/<design>/hd/config.mk, its
  SDC written here: a virtual clock of the fastest operation period, no port buffers), routed,
  Magic-extracted (devices and parasitic C, resistors shorted as for the DSCRL block), and in
  ngspice with the same vectors, one a period of 8 T, inputs switching in HD_EDGE_S, 10 fF on
  each output. Energy: VPWR's over the run divided by the vectors (the run starts from the last
  vector, so every operation switches). Every output is checked at the end of each period.
* area: the logic cells (DSCRL cells; hd cells without tap/fill/decap) and the core; latency:
  DSCRL L levels x 4 T, hd the worst input-to-output path of ORFS's sign-off timing.
Not counted: the power-clock generator's own loss (DSCRL), the input drivers (both).
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import sys
import time
from pathlib import Path

from .. import oppoints, unmet
from ..block import adder_spice, lef as lefmod
from ..char import dscrl_bench as bench
from ..errors import CellAuditError
from ..tech import ROOT
from ..tools import ngspice, orfs
from ..tools.common import pdk_file
from . import blocks, cells

HD_COMMON = ROOT / "flow" / "common" / "hd.mk"
HD_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
HD_EDGE_S = 100e-12          # input edge of the hd block (a register output's order of magnitude)
HD_STEPS_PER_PERIOD = 400    # largest time step of the hd transient: the period / this
GOAL_RATIO = 0.1             # docs/spec.md section 9: DSCRL energy per operation <= 0.1 x hd at T = 30 ns
NOT_CELLS = ("tapvpwrvgnd", "fill", "decap")


# --- hd side ------------------------------------------------------------------------------

def hd_sdc(path: Path, period_ns: float, load_pf: float) -> Path:
    path.write_text("# written by cellaudit.dscrl_map.energy: a virtual clock, no port delays\n"
                    f"create_clock -name vclk -period {period_ns:g}\n"
                    "set_input_delay 0 -clock vclk [all_inputs]\n"
                    "set_output_delay 0 -clock vclk [all_outputs]\n"
                    f"set_load {load_pf:g} [all_outputs]\n")
    return path


def run_hd(design: str, work: Path, period_ns: float, load_pf: float, timeout: float) -> Path:
    """ORFS on sky130hd; returns the results directory of the design."""
    cfg = ROOT / "flow" / design / "hd" / "config.mk"
    if not cfg.is_file():
        raise CellAuditError(f"{design}: {cfg.relative_to(ROOT)} missing")
    work = Path(work).resolve()
    for sub in ("results", "logs", "objects", "reports"):      # a fresh run, never make's stale one
        shutil.rmtree(work / sub, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    sdc = hd_sdc(work / "constraint.sdc", period_ns, load_pf)
    orfs.run(cfg, work, design, env={"CELLAUDIT_ROOT": str(ROOT), "CELLAUDIT_SDC": str(sdc)}, timeout=timeout)
    res = work / "results" / "sky130hd" / f"{design}_hd" / "base"
    for f in ("6_final.gds", "6_final.v"):
        if not (res / f).is_file():
            raise CellAuditError(f"{design}: ORFS wrote no {f} (log: {work / 'flow.log'})")
    return res


def hd_figures(design: str, work: Path) -> dict:
    """Logic cell area, core area and worst path (ns) of the ORFS run."""
    res = work / "results" / "sky130hd" / f"{design}_hd" / "base"
    macros = lefmod.read(pdk_file(HD_LEF, design, "orfs"))
    cells_used = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", (res / "6_final.v").read_text(), re.M)
    logic = [c for c in cells_used if not any(k in c for k in NOT_CELLS)]
    rpt = (work / "reports" / "sky130hd" / f"{design}_hd" / "base" / "6_finish.rpt").read_text()
    m = re.search(r"report_checks -path_delay max.*?([\d.]+)\s+data arrival time", rpt, re.S)
    cfg = "\n".join(p.read_text() for p in (ROOT / "flow" / design / "hd" / "config.mk", HD_COMMON))
    core = re.search(r"^export\s+CORE_AREA\s*=\s*([\d.\s]+)$", cfg, re.M)
    if not core:
        raise CellAuditError(f"{design}: no CORE_AREA in flow/{design}/hd/config.mk or {HD_COMMON.relative_to(ROOT)}")
    x0, y0, x1, y1 = (float(v) for v in core.group(1).split())
    counts: dict[str, int] = {}
    for c in logic:
        counts[c.split("__")[1]] = counts.get(c.split("__")[1], 0) + 1
    return {"cells": dict(sorted(counts.items())),
            "cell_area_um2": round(sum(macros[c].area for c in logic), 2),
            "core_area_um2": round((x1 - x0) * (y1 - y0), 2),
            "latency_ns": float(m.group(1)) if m else None}


def hd_deck(subckt: Path, ports: list[str], top: str, refs: dict[str, str], vectors: list[dict],
            expected: list[dict], period: float, vdd: float, corner, load_pf: float) -> tuple[str, list, float]:
    """ngspice deck of the extracted hd block. refs: extracted port name (a[0]) -> bit (a_0)."""
    n = len(vectors)
    t_end = n * period
    lines = [f"* {top} on sky130_fd_sc_hd: extracted {subckt.name}, {n} vectors, period {period:g} s "
             "(cellaudit.dscrl_map.energy)",
             ngspice.model_line(corner.model, top), f".include {subckt.resolve()}",
             f".temp {corner.temp:g}", ".option method=gear reltol=1e-3", ".option rshunt=1e12",
             f"Vvpwr vpwr 0 {vdd:g}"]
    bits_in = list(vectors[0])
    for b in bits_in:
        # the run starts from the last vector, so vector 0 switches as well
        pts = [(0.0, vectors[-1][b] * vdd)]
        for k, v in enumerate(vectors):
            t = k * period
            if v[b] != pts[-1][1] / vdd:
                pts += [(t, pts[-1][1]), (t + HD_EDGE_S, v[b] * vdd)]
        lines.append(f"Vin_{b} in_{b} 0 pwl(" + " ".join(f"{t:.6g} {x:.6g}" for t, x in pts) + ")")
    conn, outs = [], []
    for p in ports:
        pl = p.lower()
        if p in refs and refs[p] in bits_in:
            conn.append(f"in_{refs[p]}")
        elif p in refs:
            conn.append(f"out_{refs[p]}")
            outs.append(refs[p])
        elif pl in ("vpwr", "vdd", "vpb"):
            conn.append("vpwr")
        elif pl in ("vgnd", "vss", "vnb", "gnd", "vsubs"):
            conn.append("0")
        else:
            raise CellAuditError(f"{top}: extracted hd port '{p}' of {subckt} is neither a design port nor a supply")
    missing = set(refs.values()) - set(bits_in) - set(outs)
    if missing or set(bits_in) - {refs[p] for p in ports if p in refs}:
        raise CellAuditError(f"{top}: hd ports missing from the extracted subckt {subckt}")
    lines.append(f"Xdut {' '.join(conn)} {top}")
    for o in outs:
        lines.append(f"Cl_{o} out_{o} 0 {load_pf:g}p")
    plan = []
    for k in range(n):
        for o in outs:
            m = f"v{k}_{o}".lower()
            lines.append(f".measure tran {m} find v(out_{o}) at={(k + 1) * period - HD_EDGE_S:.6g}")
            plan.append((k, o, bool(expected[k][o]), m))
    lines += ["Bpw_vpwr pw_vpwr 0 V=-v(vpwr)*i(Vvpwr)",
              f".measure tran e_vpwr integ v(pw_vpwr) from=0 to={t_end:.6g}",
              f".tran {period / HD_STEPS_PER_PERIOD:.4g} {t_end:.6g}", ".end"]
    return "\n".join(lines) + "\n", plan, t_end


def simulate_hd(design: str, work: Path, r, t: float, timeout: float, extracted: Path | None = None,
                vectors: list[dict] | None = None, expected: list[dict] | None = None) -> dict:
    """ngspice on the extracted hd block (ORFS results in `work`) with the blocks.spice_vectors of
    the mapped design `r` (or the given vectors and expected outputs); every output is checked
    at the end of its period."""
    res = work / "results" / "sky130hd" / f"{design}_hd" / "base"
    top = r.info["top"]
    if extracted is None:
        extracted = adder_spice.extract_netlist(res / "6_final.gds", top, work / "extract", "c", timeout)
    ports = bench.subckt_ports(extracted, top)
    refs = {}
    for name, p in r.graph.ports.items():
        for bit, idx in zip(p["bits"], p["index"] or [None]):
            refs[name if idx is None else f"{name}[{idx}]"] = bit
    vecs, exp = (vectors, expected) if vectors else blocks.spice_vectors(r, work / "ref")
    corner = oppoints.typical()
    period = 8 * t
    deck, plan, t_end = hd_deck(extracted, ports, top, refs, vecs, exp, period, corner.vdd, corner,
                                adder_spice.CL_PF)
    sim = ngspice.run(deck, work / "spice", f"{top}_hd_T{t * 1e9:g}ns", cell=top, timeout=timeout,
                      required=[p[3] for p in plan] + ["e_vpwr"])
    fails = [(k, o) for k, o, e, m in plan
             if not (sim.measures[m] >= 0.9 * corner.vdd if e else sim.measures[m] <= 0.1 * corner.vdd)]
    return {"checks": len(plan), "errors": len(fails), "failures": fails, "energy_fj": round(sim.measures["e_vpwr"] * 1e15, 3),
            "energy_per_op_fj": round(sim.measures["e_vpwr"] * 1e15 / len(vecs), 3),
            "seconds_ngspice": round(sim.seconds, 1), "netlist": str(extracted), "t_part_ns": round(t * 1e9, 6)}


# --- both sides ---------------------------------------------------------------------------

def dscrl_figures(design: str, build: Path) -> dict:
    bdir = build / "block" / design
    s = json.loads((bdir / "summary.json").read_text()) if (bdir / "summary.json").is_file() else None
    if not s or "map" not in s:
        raise CellAuditError(f"{design}: {bdir / 'summary.json'} missing: route the block first "
                             f"(python -m cellaudit.block.run --blocks {design})")
    gates = {v.cell.split("__")[1]: v.area for v in cells.gate_set()}
    area = sum(gates[c] * n for c, n in s["map"]["cells"].items())
    return {"summary": s, "cells": sum(s["map"]["cells"].values()),
            "cell_area_um2": round(area, 2), "core_area_um2": s["core_area_um2"],
            "levels": s["map"]["levels"], "signoff_ok": s["ok"]}


def run(designs: list[str], build: Path, timeout: float) -> list[dict]:
    t_values = [float(x) for x in oppoints.dscrl("t_values")]
    rows = []
    for d in designs:
        t0 = time.monotonic()
        bdir = build / "block" / d
        r = blocks.load(d, bdir)
        dfig = dscrl_figures(d, build)
        hd_work = build / "hd" / d
        run_hd(d, hd_work, 8 * min(t_values) * 1e9, adder_spice.CL_PF, timeout)
        hfig = hd_figures(d, hd_work)
        row = {"design": d, "dscrl": {k: v for k, v in dfig.items() if k != "summary"}, "hd": hfig,
               "runs": []}
        ext, hext = dfig["summary"].get("spice", {}).get("netlist"), None
        for t in t_values:
            # block.run simulated the block at its sign-off T with the same vectors: reused
            sp = dfig["summary"].get("spice") or {}
            if not (sp.get("ok") is not None and "energy_fj" in sp and sp.get("t_part_ns") == round(t * 1e9, 6)
                    and len(sp.get("vectors", [])) == blocks.SPICE_VECTORS):
                sp = blocks.spice(bdir, r, t=t, timeout=timeout,
                                  extracted=Path(ext) if ext and Path(ext).is_file() else None)
            ext = sp["netlist"]
            hs = simulate_hd(d, hd_work, r, t, timeout, hext)
            hext = Path(hs["netlist"])
            row["runs"].append({"t_ns": round(t * 1e9, 6), "period_ns": round(8 * t * 1e9, 6),
                                "dscrl": {k: sp[k] for k in ("checks", "errors", "min_high_pct_vdl",
                                                              "max_low_mv", "energy_fj", "energy_per_op_fj",
                                                              "seconds_ngspice")},
                                "vectors": blocks.SPICE_VECTORS,
                                "dscrl_latency_ns": round(dfig["levels"] * 4 * t * 1e9, 6),
                                "hd": hs})
            print(f"{d} T={t * 1e9:g} ns: DSCRL {sp['energy_per_op_fj']:.2f} fJ/op ({sp['errors']} rail errors), "
                  f"hd {hs['energy_per_op_fj']:.2f} fJ/op ({hs['errors']} errors)", flush=True)
        row["seconds"] = round(time.monotonic() - t0, 1)
        rows.append(row)
    return rows


UNMET_SOURCE = "make dscrl-blocks"


def report(rows: list[dict], path: Path, unmet_path: Path | None = None) -> Path:
    t_goal = max(r["t_ns"] for r in rows[0]["runs"])
    L = ["# DSCRL blocks against sky130_fd_sc_hd: energy per operation", "",
         "Written by `make dscrl-blocks` (src/cellaudit/dscrl_map/energy.py) from fresh runs: each design",
         "of designs/dscrl_map mapped by `cellaudit dscrl-map`, routed and signed off by the block",
         "flow (flow/<design>/config.tcl), Magic-extracted (devices and parasitic C) and simulated in",
         "ngspice (tt) with the 4-phase power clock; the same Verilog synthesised on sky130_fd_sc_hd",
         "by OpenROAD-flow-scripts (flow/<design>/hd/config.mk, no port buffers), routed, Magic-extracted",
         "the same way and simulated with the same 16 random vectors at the same operation rate",
         "(one operation every 8 T) and load (10 fF on every output rail; the DSCRL block has two",
         "rails an output bit).", "",
         "Energy per operation: DSCRL, the net energy of the PCH1/PCL1/PCH2/PCL2 sources (delivered",
         "minus returned) over the run including pipeline fill and drain, divided by the vectors; hd,",
         "the VPWR source's over the run divided by the vectors. Not counted: the power-clock",
         "generator's own loss (an adiabatic clock driver recovers only part of what the block",
         "returns), the input drivers (both sides), DSCRL's VPWR (body ties only; listed for the",
         "whole run: negative, VPWR takes energy from the block, a path not investigated here).",
         "Latency: DSCRL, L levels x 4 T (half a period a level, operands to result); hd, the worst",
         "input-to-output path of ORFS's sign-off timing (tt).", "",
         "| design | T ns | op period ns | DSCRL fJ/op | of it PCH / PCL | hd fJ/op | ratio | DSCRL VPWR fJ (run) | DSCRL rails right | hd outputs right | DSCRL latency ns | hd latency ns |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    misses = []
    for r in rows:
        for run_ in r["runs"]:
            dd, hh = run_["dscrl"], run_["hd"]
            ratio = dd["energy_per_op_fj"] / hh["energy_per_op_fj"]
            e = dd["energy_fj"]
            pch = (e["pch1"] + e["pch2"]) / run_["vectors"]
            pcl = (e["pcl1"] + e["pcl2"]) / run_["vectors"]
            L.append(f"| {r['design']} | {run_['t_ns']:g} | {run_['period_ns']:g} | {dd['energy_per_op_fj']:.2f} "
                     f"| {pch:.2f} / {pcl:.2f} | {hh['energy_per_op_fj']:.2f} | {ratio:.3f} | {dd['energy_fj']['vpwr']:.3f} "
                     f"| {dd['checks'] - dd['errors']}/{dd['checks']} | {hh['checks'] - hh['errors']}/{hh['checks']} "
                     f"| {run_['dscrl_latency_ns']:g} | {r['hd']['latency_ns']} |")
            if run_["t_ns"] == t_goal and ratio > GOAL_RATIO:
                misses.append((r["design"], ratio, dd["energy_per_op_fj"], hh["energy_per_op_fj"]))
    L += ["", "| design | DSCRL cells | DSCRL levels | DSCRL cell um2 | DSCRL core um2 | hd cells | hd cell um2 | hd core um2 |",
          "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        dsum = r["dscrl"]
        L.append(f"| {r['design']} | {dsum['cells']} | {dsum['levels']} | {dsum['cell_area_um2']} | "
                 f"{dsum['core_area_um2']} | {', '.join(f'{k} {v}' for k, v in r['hd']['cells'].items())} | "
                 f"{r['hd']['cell_area_um2']} | {r['hd']['core_area_um2']} |")
    L += ["", f"## Goal: DSCRL energy per operation <= {GOAL_RATIO:g} x hd at T = {t_goal:g} ns", ""]
    if misses:
        L.append("**Unmet**:")
        for d, ratio, e, h in misses:
            L.append(f"- {d}: measured {e:.2f} fJ/op against hd {h:.2f} fJ/op, ratio {ratio:.3f} "
                     f"(goal <= {GOAL_RATIO:g}).")
    else:
        L.append("Met for every design above.")
    L.append("")
    path.write_text("\n".join(L))
    # the misses into UNMET.md (replacing this source's rows; none when every design meets it)
    unmet.record(UNMET_SOURCE, [unmet.Row(f"{d}: DSCRL energy per operation at T = {t_goal:g} ns",
                                          f"<= {GOAL_RATIO:g} x the same design on sky130_fd_sc_hd",
                                          f"{ratio:.3f}x ({e:.2f} fJ/op vs hd {h:.2f} fJ/op)",
                                          f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
                                for d, ratio, e, h in misses], unmet_path)
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="cellaudit.dscrl_map.energy", description=__doc__.splitlines()[0])
    ap.add_argument("--build", default="build", help="build directory with the routed blocks (default: build)")
    ap.add_argument("--designs", nargs="+", default=["adder4", "cmp8"],
                    help="mapped blocks to compare (default: adder4 cmp8)")
    ap.add_argument("--report", default=None, help="write the markdown report here (default: none)")
    ap.add_argument("--timeout", type=float, default=3600.0, help="timeout of each tool run, s (default: 3600)")
    args = ap.parse_args(argv)
    try:
        rows = run(args.designs, Path(args.build), args.timeout)
    except CellAuditError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    out = Path(args.build) / "hd" / "energy.json"
    out.write_text(json.dumps(rows, indent=1) + "\n")
    if args.report:
        report(rows, Path(args.report))
    bad = any(x["dscrl"]["errors"] or x["hd"]["errors"] for r in rows for x in r["runs"])
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
