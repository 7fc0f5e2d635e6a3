"""`make block`: build each routed block from source and sign it off.

For each block (flow/<block>/config.tcl): generate its Verilog from lib/splitclock_sc12t.lef,
run the plain OpenROAD flow (flow/common/flow.tcl), merge our cell GDS into the routed DEF, then
Magic DRC(full), the kit KLayout deck, Magic extraction + netgen LVS against the block's
post-route Verilog (converted to SPICE with the cells' hand-written schematics) and our
power-clock short/open check. Writes build/block/summary.json and, with --report,
reports/blocks.md and reports/block_<name>.png.

    python -m cellaudit.block.run --build build [--blocks allcells adder4] [--report reports]
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
import time
from collections import Counter
from pathlib import Path

from .. import library, unmet
from ..errors import CellAuditError
from ..tech import ROOT, load
from ..tools import klayout as kl_tool
from ..tools import magic, netgen, openroad
from . import defread, lef as lefmod, merge, netlist, pclk

TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
CELL_LEF = ROOT / "lib" / "splitclock_sc12t.lef"
LIBERTY = ROOT / "lib" / "splitclock_sc12t__tt_025C_1v80.lib"
FLOW = ROOT / "flow"
LIB = "splitclock_sc12t"
# The placement utilisation a block must reach (DSCRL_PAD 0), routed clean and signed off;
# the miss is a row of UNMET.md written by `make block`
UTIL_GOAL = {"adder4": 0.6}
UNMET_SOURCE = "make block"


def tap_distance() -> float:
    """tapcell -distance (um): OpenROAD places taps checkerboard, so a diffusion is at most
    `distance` (horizontally) from a tap in its own or a neighbouring row. That must stay inside
    the tap reach (LU.2 / LU.3, diff to tap below 15 um) less the tap cell's width, and inside
    the tap pitch the library declares (template tap.max_spacing is the same-row pitch, two
    distances). Snapped down to the site width."""
    tech = load()
    reach = min(tech.rule("LU.2"), tech.rule("LU.3"))
    tap_w = lefmod.read(CELL_LEF)[f"{LIB}__tap_1"].width
    d = min(reach - tap_w, float(tech.template["tap"]["max_spacing"]) / 2)
    return round(int(d / tech.site_w + 1e-9) * tech.site_w, 3)


def generate_netlist(block: str, macros) -> netlist.Netlist:
    if block == "allcells":
        return netlist.allcells(macros)
    raise CellAuditError(f"block {block}: no netlist generator (a mapped design needs "
                         f"DSCRL_MAP_SOURCES in flow/{block}/config.tcl)")


def schematic_spice(pg_verilog: Path, out: Path) -> Path:
    orders, incs = {}, []
    for c in library.discover():
        orders[c.full_name] = library.pin_order(c)
        incs.append(c.schematic.resolve())
    out.write_text(netlist.verilog_to_spice(pg_verilog.read_text(), orders, incs))
    return out


def png(gds: Path, out: Path, size: int = 480) -> Path:
    """A small picture of the routed block (metals, vias, n-well, cell outlines)."""
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), size, size)
    return out


def route(block: str, out: Path, cell_gds: Path, timeout: float = 600.0, cell_lef: Path | None = None,
          nl: netlist.Netlist | None = None):
    cell_lef = Path(cell_lef or CELL_LEF)
    """Netlist, OpenROAD flow and GDS merge of one block into `out`.
    Returns (openroad result, DEF path, merged GDS path, flow seconds, tech LEF)."""
    from ..tools.common import pdk_file

    cfg = FLOW / block / "config.tcl"
    if not cfg.is_file():
        raise CellAuditError(f"block {block}: {cfg} missing")
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if nl is None:
        nl = generate_netlist(block, lefmod.read(cell_lef))
    vfile = out / f"{block}.v"
    vfile.write_text(nl.verilog())
    tlef = pdk_file(TECH_LEF, block, "openroad")
    env = {"BLOCK_CONFIG": str(cfg), "TECH_LEF": str(tlef), "CELL_LEF": str(Path(cell_lef).resolve()),
           "LIBS": str(LIBERTY) if LIBERTY.is_file() else "", "NETLIST": str(vfile),
           "OUT_DIR": str(out), "TAP_DIST": f"{tap_distance():.3f}",
           "THREADS": str(len(os.sched_getaffinity(0)))}
    t = time.monotonic()
    res = openroad.run(FLOW / "common" / "flow.tcl", out, block, env=env, timeout=timeout)
    t = time.monotonic() - t
    def_path = out / f"{block}.def"
    gds = out / f"{block}.gds"
    merge.merge(def_path, [tlef, cell_lef], cell_gds, gds, block, out / "merge")
    return res, def_path, gds, t, tlef


def run_block(block: str, build: Path, timeout: float = 600.0, cell_lef: Path | None = None,
              nl: netlist.Netlist | None = None) -> dict:
    cell_lef = Path(cell_lef or CELL_LEF)
    t0 = time.monotonic()
    out = (build / "block" / block).resolve()
    macros = lefmod.read(cell_lef)
    from ..dscrl_map import blocks as mapped
    mfig = {}
    if nl is None and mapped.config(block):
        # a design mapped by `cellaudit dscrl-map` (flow/<block>/config.tcl DSCRL_MAP_SOURCES)
        mapping, mfig = mapped.map_block(block, out)
        nl = mapping.netlist
    res, def_path, gds, t_flow, tlef = route(block, out, build / "gds" / f"{LIB}.gds", timeout, cell_lef, nl)
    d = defread.read(def_path)
    drt_rpt = out / f"{block}.droute.rpt"
    drt_viol = len(re.findall(r"violation type", drt_rpt.read_text())) if drt_rpt.exists() else 0
    t_so = time.monotonic()
    mdrc = magic.drc(gds, block, out / "drc_magic", timeout=timeout)
    kdrc = kl_tool.run_deck(gds, block, out / "drc_klayout", threads=2, timeout=timeout)
    sch = schematic_spice(out / f"{block}.pg.v", out / f"{block}.sch.spice")
    ext = magic.extract(gds, block, out / "lvs", parasitics="none", timeout=timeout)
    lvs = netgen.lvs(ext.lvs_netlist, block, sch, block, out / "lvs", timeout=timeout)
    pc = pclk.check(gds, def_path, cell_lef)
    t_so = time.monotonic() - t_so

    counts = Counter(c.macro for c in d.components.values())
    by_cell = {m.split("__", 1)[-1]: n for m, n in sorted(counts.items())}
    area_all = sum(macros[m].area * n for m, n in counts.items())
    fill_area = sum(macros[c.macro].area for c in d.components.values() if c.name.startswith("FILLER"))
    core = float(re.search(r"^FLOW_CORE_UM2 (\S+)", res.output, re.M).group(1))
    die = [float(v) for v in re.search(r"^FLOW_DIE_UM (\S+) (\S+)", res.output, re.M).groups()]
    dscrl = [c for c in d.components.values() if macros[c.macro].is_dscrl]
    phases = Counter(next((n for n, conns in d.nets.items() if (c.name, "PCH") in conns), "?")
                     for c in dscrl)
    summary = {
        "block": block,
        "instances": len(d.components),
        "cells": by_cell,
        "dscrl_instances": len(dscrl),
        "dscrl_by_phase": dict(sorted(phases.items())),
        "die_um": die,
        "die_area_um2": round(die[0] * die[1], 2),
        "core_area_um2": round(core, 2),
        "cell_area_um2": round(area_all - fill_area, 2),
        "utilisation": round((area_all - fill_area) / core, 3),
        "wire_length_um": round(defread.wire_length(def_path), 1),
        "router_violations": drt_viol,
        "tap_distance_um": tap_distance(),
        "drc_magic": mdrc.count, "drc_magic_boxes": mdrc.boxes, "drc_magic_rules": mdrc.rules,
        "drc_klayout": kdrc.count, "drc_klayout_rules": kdrc.rules,
        "lvs": lvs.result, "lvs_reason": lvs.reason,
        "pclk_check": pc.as_dict(),
        "time_flow_s": round(t_flow, 1),
        "time_signoff_s": round(t_so, 1),
        "time_total_s": round(time.monotonic() - t0, 1),
        "openroad_warnings": res.warnings,
    }
    summary.update(mfig)
    summary["ok"] = (mdrc.count == 0 and kdrc.count == 0 and lvs.ok and pc.ok and drt_viol == 0
                     and mfig.get("map_ok", True))
    (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def write_report(summaries: list[dict], reports: Path, build: Path, blocked: dict[str, str]) -> Path:
    lines = ["# Routed blocks", "",
             "Written by `make block` (src/cellaudit/block/run.py) from a run of the plain OpenROAD flow",
             "in `flow/` on the library built from source; figures from `build/block/summary.json`.",
             "Sign-off on the merged GDS (our cell GDS in the routed DEF): Magic DRC(full), the kit",
             "KLayout deck (feol, beol, offgrid), netgen LVS of the Magic-extracted block against the",
             "post-route Verilog with the cells' hand-written schematics, and our own power-clock",
             "check (PCH1/PCL1/PCH2/PCL2 neither shorted nor open, src/cellaudit/block/pclk.py).", "",
             "| block | instances | DSCRL (phase 1/2) | die (um) | core um2 | cell um2 | util | wire um | router viol | Magic DRC | KLayout DRC | LVS | power clocks | flow s | sign-off s | total s |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for s in summaries:
        ph = s["dscrl_by_phase"]
        pcs = "ok" if s["pclk_check"]["ok"] else "FAIL"
        lines.append(
            f"| {s['block']} | {s['instances']} | {s['dscrl_instances']} ({ph.get('PCH1', 0)}/{ph.get('PCH2', 0)}) "
            f"| {s['die_um'][0]:.2f} x {s['die_um'][1]:.2f} | {s['core_area_um2']} | {s['cell_area_um2']} "
            f"| {s['utilisation']:.2f} | {s['wire_length_um']} | {s['router_violations']} | {s['drc_magic']} "
            f"| {s['drc_klayout']} | {s['lvs']} | {pcs} | {s['time_flow_s']} | {s['time_signoff_s']} | {s['time_total_s']} |")
    lines.append("")
    for s in summaries:
        lines.append(f"## {s['block']}")
        lines.append("")
        lines.append("Cells: " + ", ".join(f"{k} {v}" for k, v in s["cells"].items()) + ".")
        lines.append(f"Tap distance {s['tap_distance_um']} um (tapcell -distance, from LU.2/LU.3).")
        if "map" in s:
            mp = s["map"]
            lines.append(f"Mapped by `cellaudit dscrl-map` ({mp['top']}, {mp['levels']} levels, input phase "
                         f"{mp['input_phase']}, {mp['buffers']} balancing buffers): phase check "
                         f"{len(s['phase_problems'])} problems; self-check on the library's clocked models "
                         f"{s['selfcheck_vectors']} vectors, {s['selfcheck_mismatches']} mismatches.")
        sp = s.get("spice")
        if sp and "checks" in sp:
            lines.append(f"ngspice on the Magic-extracted routed block (devices and parasitic C, tt, "
                         f"4-phase clock T = {sp['t_part_ns']:g} ns, VDL {sp['vdl']:g} V, {sp['cl_pf'] * 1e3:g} fF on "
                         f"each output rail; src/cellaudit/block/adder_spice.py), {len(sp['vectors'])} random "
                         f"vectors: {sp['checks'] - sp['errors']}/{sp['checks']} output rails right, the lowest 1 at "
                         f"{sp['min_high_pct_vdl']:.1f} % of VDL, the highest 0 at {sp['max_low_mv']:.1f} mV "
                         f"(pass mark >= 90 % / <= 100 mV); extraction {sp['seconds_extract']:.0f} s, "
                         f"ngspice {sp['seconds_ngspice']:.0f} s.")
        elif sp:
            lines.append(f"ngspice on the extracted block: FAILED to run: {sp.get('error')}")
        if s.get("notes"):
            lines.append("")
            lines += s["notes"]
        lines.append("")
        lines.append(f"![{s['block']}](block_{s['block']}.png)")
        lines.append("")
    for b, why in blocked.items():
        lines += [f"## {b}", "", f"Not built: {why}", ""]
    path = reports / "blocks.md"
    path.write_text("\n".join(lines))
    return path


def util_misses(summaries: list[dict]) -> list[unmet.Row]:
    """UNMET rows of the blocks of UTIL_GOAL that miss their utilisation or do not sign off."""
    rows = []
    for s in summaries:
        goal = UTIL_GOAL.get(s["block"])
        if goal is None or (s["utilisation"] >= goal and s["ok"]):
            continue
        rows.append(unmet.Row(
            f"{s['block']} (DSCRL cells only) placement utilisation with DSCRL_PAD 0",
            f">= {goal}, 0 router violations, Magic/KLayout DRC 0, LVS match, power clocks clean",
            f"{s['utilisation']:.3f}: {s['router_violations']} router violations, DRC "
            f"{s['drc_magic']}/{s['drc_klayout']}, LVS {s['lvs']}, power clocks "
            f"{'ok' if s['pclk_check']['ok'] else 'FAIL'}",
            f"reports/blocks.md, flow/{s['block']}/config.tcl"))
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="cellaudit.block.run", description=__doc__.splitlines()[0])
    ap.add_argument("--build", default="build")
    ap.add_argument("--blocks", nargs="*", default=["allcells", "adder4"])
    ap.add_argument("--report", default=None, help="write blocks.md and block_<name>.png here")
    ap.add_argument("--timeout", type=float, default=600.0)
    ap.add_argument("--lef", default=None, help="cell LEF (default lib/splitclock_sc12t.lef)")
    args = ap.parse_args(argv)
    build = Path(args.build)
    summaries, blocked, failed = [], {}, False
    lef_path = Path(args.lef or CELL_LEF)
    macros = lefmod.read(lef_path)
    for block in args.blocks:
        from ..dscrl_map import blocks as mapped
        try:
            s = run_block(block, build, args.timeout, lef_path)
        except CellAuditError as exc:
            print(f"block {block}: ERROR {exc}", file=sys.stderr, flush=True)
            failed = True
            continue
        if "map" in s:
            try:
                sp = mapped.spice(build / "block" / block, mapped.load(block, build / "block" / block),
                                  timeout=args.timeout)
            except CellAuditError as exc:
                print(f"block {block}: ERROR {exc}", file=sys.stderr, flush=True)
                sp = {"ok": False, "error": str(exc)}
            s["spice"] = {k: v for k, v in sp.items() if k not in ("check_list", "failures")}
            s["ok"] = s["ok"] and sp["ok"]
            (build / "block" / block / "summary.json").write_text(json.dumps(s, indent=1) + "\n")
        summaries.append(s)
        print(f"block {block}: {'ok' if s['ok'] else 'FAIL'}: {s['instances']} instances, "
              f"Magic DRC {s['drc_magic']}, KLayout DRC {s['drc_klayout']}, LVS {s['lvs']}, "
              f"power clocks {'ok' if s['pclk_check']['ok'] else s['pclk_check']}, {s['time_total_s']} s",
              flush=True)
        failed |= not s["ok"]
    out = build / "block"
    out.mkdir(parents=True, exist_ok=True)
    (out / "summary.json").write_text(json.dumps({"blocks": summaries, "blocked": blocked}, indent=1) + "\n")
    if args.report and any(s["block"] in UTIL_GOAL for s in summaries):
        unmet.record(UNMET_SOURCE, util_misses(summaries))
    if args.report:
        reports = Path(args.report)
        for s in summaries:
            png(build / "block" / s["block"] / f"{s['block']}.gds", reports / f"block_{s['block']}.png")
        write_report(summaries, reports, build, blocked)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
