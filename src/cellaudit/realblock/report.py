"""reports/real_blocks.md: each design on splitclock_sc12t beside sky130hd, with the goals of
docs/spec.md section 9 against the measured values; a miss goes to UNMET.md (source `make real-blocks`)."""
from __future__ import annotations

import shutil
from pathlib import Path

from .. import oppoints, unmet
from ..tech import ROOT
from . import platform, signoff

SOURCE = "make real-blocks"
# (figure, summary key, goal: sc12t <= factor x hd, scale and unit shown)
GOALS = [("core area", "core_area_um2", 1.6, 1.0, " um2"),
         ("clock period at tt", "period_tt_ns", 1.15, 1.0, " ns"),
         ("total power at tt, same input activity", "power_total_w", 1.2, 1e3, " mW")]


def portable(text: str) -> str:
    """`text` without machine paths: the repository relative, the kit and ORFS by variable."""
    import os
    text = text.replace(str(ROOT) + "/", "")
    for var in ("FLOW_HOME", "PDK_ROOT"):
        if os.environ.get(var):
            text = text.replace(os.environ[var].rstrip("/"), f"${var}")
    return text


def reason(s: dict) -> str:
    """A failed block's error, short: without its log path."""
    return portable(s["error"]).split(" (log: ")[0]


def _tt(s: dict) -> dict:
    return (s.get("sta") or {}).get(oppoints.typical().name, {})


def derived(s: dict) -> dict:
    """Figures the report compares: the achieved period at tt (the clock's minimum period, else
    the target less the worst setup slack) and the worst setup slack at the target."""
    tt = _tt(s)
    period = tt.get("min_period_ns")
    if period is None and tt.get("clock_period_ns") is not None and tt.get("setup_ws_ns") is not None:
        period = tt["clock_period_ns"] - tt["setup_ws_ns"]
    return {**s, "period_tt_ns": period, "target_ns": tt.get("clock_period_ns"), "ws_tt_ns": tt.get("setup_ws_ns")}


def _fmt(v, unit: str = "", digits: int = 3) -> str:
    if v is None:
        return "-"
    if isinstance(v, float):
        return f"{v:.{digits}g}{unit}"
    return f"{v}{unit}"


def _rows(s: dict) -> list[tuple[str, str]]:
    if "error" in s:
        return [("result", f"**FAILED**: {portable(s['error'])}")]
    rows = [("instances (without taps and fillers)", _fmt(s["instances"])),
            ("cell area (um2)", _fmt(s["cell_area_um2"], digits=5)),
            ("core area (um2)", _fmt(s["core_area_um2"], digits=5)),
            ("utilisation", _fmt(s["utilisation"])),
            ("clock target (ns)", _fmt(s["target_ns"])),
            (f"achieved clock period at {oppoints.typical().name} (ns)", _fmt(s["period_tt_ns"], digits=4)),
            ("worst setup slack at the target, tt (ns)", _fmt(s["ws_tt_ns"], digits=4)),
            (f"total power at tt, input activity {s['input_activity']} (mW)",
             _fmt(s["power_total_w"] * 1e3, digits=4)),
            ("wire length (um)", _fmt(s["wire_length_um"])),
            ("router violations", _fmt(s["router_violations"])),
            ("Magic DRC (full)", _fmt(s["drc_magic"])),
            ("KLayout DRC (kit deck)", _fmt(s["drc_klayout"])),
            ("LVS (Magic + netgen)", s["lvs"]),
            ("equivalence with the RTL (dsec)", s["equivalence"])]
    if "simulation" in s:
        rows.append((f"routed netlist against the RTL in Icarus, {s['sim_cycles']} random cycles",
                     f"{s['simulation']} ({s['sim_mismatches']} mismatches)"))
    for c, r in s["sta"].items():
        rows.append((f"STA {c}: setup / hold worst slack (ns)",
                     f"{_fmt(r['setup_ws_ns'], digits=4)} / {_fmt(r['hold_ws_ns'], digits=4)}"))
    rows += [("ORFS flow time (s)", _fmt(s["time_flow_s"])), ("sign-off time (s)", _fmt(s["time_signoff_s"])),
             ("signed off", "yes" if s["ok"] else "**no**")]
    return rows


def goals(ours: dict | None, hd: dict | None, design: str) -> tuple[list[str], list[unmet.Row]]:
    """Lines of the goals table and the UNMET rows of the misses."""
    lines = ["| goal | sc12t | sky130hd | ratio | met |", "|---|---|---|---|---|"]
    misses = []
    where = f"reports/real_blocks.md ({design})"
    for fig, key, factor, scale, unit in GOALS:
        a = ours.get(key) if ours and "error" not in ours else None
        b = hd.get(key) if hd and "error" not in hd else None
        fa, fb = (_fmt(None if v is None else v * scale, unit, 4) for v in (a, b))
        goal = f"{fig} <= {factor}x sky130hd's"
        if a is None or b is None or b == 0:
            failed = [x for x in (ours, hd) if x and "error" in x]
            why = f"{failed[0]['block']} failed: {reason(failed[0])}" if failed else "no run"
            lines.append(f"| {goal} | {fa} | {fb} | - | **no**: not measured |")
            misses.append(unmet.Row(f"{design}: {fig}", goal, f"not measured ({why})", where))
            continue
        ratio = a / b
        ok = ratio <= factor
        lines.append(f"| {goal} | {fa} | {fb} | {ratio:.3f} | {'yes' if ok else '**no**'} |")
        if not ok:
            misses.append(unmet.Row(f"{design}: {fig}", goal, f"{ratio:.3f}x ({fa} vs {fb})", where))
    return lines, misses


def write(results: list[dict], reports: Path, unmet_path: Path | None = None) -> Path:
    """Write reports/real_blocks.md (and the layout pictures) and record the goals' misses in
    UNMET.md (or `unmet_path`)."""
    reports.mkdir(parents=True, exist_ok=True)
    by = {s["block"]: derived(s) for s in results}
    designs = sorted({b.rsplit("_", 1)[0] for b in by}, key=lambda d: (d != "gcd", d))
    lines = ["# Real blocks on splitclock_sc12t beside sky130hd", "",
             "Written by `make real-blocks` (src/cellaudit/realblock/run.py) from one run; figures from",
             "`build/real_blocks/summary.json`. Each block runs OpenROAD-flow-scripts to the end",
             "(`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/real/<block>/config.mk`): our platform",
             "`flow/platform/splitclock_sc12t` and ORFS's sky130hd as installed, with the same design",
             "variables (`flow/real/common.mk`, `flow/real/<design>.mk`) and one SDC per design.",
             "Sign-off on ORFS's merged GDS: Magic drc(full), the kit's KLayout deck (feol, beol, offgrid),",
             "Magic extraction + netgen LVS against the routed netlist (OpenROAD write_cdl of 6_final.odb",
             "over the cells' SPICE), yosys-abc `dsec` (`cec` for a block without registers) of the routed",
             "netlist against the RTL, OpenRCX extraction with the kit's rules (ss: max, tt: nom, ff: min)",
             f"and OpenSTA at every shipped corner ({', '.join(oppoints.corners())}); power is OpenROAD's",
             f"report_power at tt with input activity {signoff.INPUT_ACTIVITY} (per clock period).",
             "Instances and cell area leave out tap and filler cells; utilisation is their area over the core.", ""]
    all_misses = []
    for d in designs:
        ours, hd = by.get(f"{d}_sc12t"), by.get(f"{d}_hd")
        cols = [(n, s) for n, s in (("splitclock_sc12t", ours), ("sky130hd", hd)) if s]
        lines += [f"## {d}", "", "| figure | " + " | ".join(n for n, _ in cols) + " |",
                  "|---|" + "---|" * len(cols)]
        table = [dict(_rows(s)) for _, s in cols]
        keys = list(dict.fromkeys(k for t in table for k in t))
        for k in keys:
            lines.append(f"| {k} | " + " | ".join(t.get(k, "-") for t in table) + " |")
        lines.append("")
        if ours is not None or hd is not None:
            g, misses = goals(ours, hd, d)
            lines += ["Goals (splitclock_sc12t against sky130hd; a miss is recorded in UNMET.md):", ""] + g + [""]
            all_misses += misses
        for n, s in cols:
            if "png" in s:
                png = reports / f"real_blocks_{s['block']}.png"
                shutil.copyfile(s["png"], png)
                lines += [f"![{s['block']}]({png.name})", ""]
    out = platform.write_atomic(reports / "real_blocks.md", "\n".join(lines))
    unmet.record(SOURCE, all_misses, path=unmet_path)
    return out
