"""`make audit-hd`: run the audit on sky130_fd_sc_hd from $PDK_ROOT (timed, optionally pinned to
two cores with taskset) and write the short markdown report reports/audit_sky130_fd_sc_hd.md."""
from __future__ import annotations

import argparse
import json
import os
import resource
import shlex
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

from . import CHECKS

# What each finding kind on hd means: a real issue of the kit, or its convention (checked by hand
# on the cells named in the report).
EXPLAIN = {
    ("abutment", "abut.short"): "two different nets touch across the shared edge.",
    ("pin_access", "pin_access.min"): "the kit's convention: hd draws li1 pins between the li1 columns "
        "(x = 0.23 + 0.46k in the tech LEF) and the router reaches them off-grid (OpenROAD finds e.g. 6 "
        "points on inv_1 A). By the strict on-grid definition (li1 column x met1 row, mcon fits, "
        "landing pad clear of other-net met1/OBS) those pins have 0 (error) or 1 (warning) points.",
    ("grid", "tracks.pin"): "the same convention seen by grid: no shape of the pin covers a crossing of "
        "the li1 columns and met1 rows.",
    ("grid", "site.height"): "real LEF inconsistency: the lpflow_lsbuf_*isowell*_4 macros say SITE unithd "
        "but their SIZE is 5.44 um high (two rows); their _1/_2 siblings use unithddbl.",
    ("grid", "rails.position"): "the double-height isowell macros have no rail on the 5.44 um top edge "
        "(their rails follow the two-row plan), and probec_p_8 brings VPWR/VGND out on met3-met5 only, "
        "with no met1 rail pin.",
    ("wells", "nwell.continuity"): "the double-height isowell level shifters have no row-spanning "
        "n-well at the unithd n-well height (isolated wells by design): they need their own well plan.",
    ("wells", "nwell.edge"): "the kit's convention: sequential cells (dlclkp, sdfr*, sedf*) raise the "
        "n-well bottom locally by up to 0.13 um; a full-width strip well above nwell.1 remains, so the "
        "row well stays continuous (warning only).",
    ("lef_vs_gds", "pin.label"): "mostly the kit's convention: a pin that has shapes on several layers "
        "(li1 + a met1 strap, e.g. dfrtp SET_B/RESET_B, fa A/B, clkinv_16 A) carries its GDS label on one "
        "layer only; and the tap cells' VPWR/VGND LEF pins include n-well/p-well shapes that carry no "
        "label in the GDS (only the met1 rails are labelled). Real in the sense that a LEF-vs-GDS pin "
        "compare cannot confirm those shapes.",
    ("lef_vs_gds", "label.no_pin"): "real stray labels: nor4bb_4 has a text 'k' on diff, and "
        "macro_sparecell keeps the labels A/B/HI/Y of its internal gates although the LEF has no such pins.",
    ("lef_vs_gds", "pin.layer"): "probe_p_8/probec_p_8 pins on met4/met5: not in our layer map, not compared.",
    ("lef_vs_gds", "obs.coverage"): "GDS routing metal neither pin nor OBS.",
}


def _hd_paths(pdk_root: str):
    hd = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd"
    return (hd / "techlef/sky130_fd_sc_hd__nom.tlef", hd / "lef/sky130_fd_sc_hd.lef",
            hd / "gds/sky130_fd_sc_hd.gds")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--pdk-root", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--report", required=True)
    ap.add_argument("--taskset", default="", help="prefix, e.g. 'taskset -c 0,1'")
    ap.add_argument("--rules", default=None)
    ap.add_argument("--also-taskset", default="",
                    help="time one more run with this prefix (e.g. two idle cores) for comparison")
    args = ap.parse_args(argv)
    tlef, lef, gds = _hd_paths(args.pdk_root)
    cmd = shlex.split(args.taskset) + [sys.executable, "-m", "cellaudit.checks.cli_audit", "audit",
                                       "--lef", str(tlef), "--lef", str(lef), "--gds", str(gds),
                                       "--out", args.out]
    if args.rules:
        cmd += ["--rules", args.rules]
    load_before = os.getloadavg()[0]
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.perf_counter()
    proc = subprocess.run(cmd, capture_output=True, text=True)
    wall = time.perf_counter() - t0
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    sys.stdout.write(proc.stdout)
    sys.stderr.write(proc.stderr)
    if proc.returncode not in (0, 1):
        return proc.returncode
    extra = ""
    if args.also_taskset:
        import tempfile
        with tempfile.TemporaryDirectory() as tmp:
            cmd2 = shlex.split(args.also_taskset) + cmd[len(shlex.split(args.taskset)):]
            cmd2[cmd2.index("--out") + 1] = tmp
            t1 = time.perf_counter()
            subprocess.run(cmd2, capture_output=True, text=True)
            extra = (f" Same run with `{args.also_taskset}` (cores with no other pinned job): "
                     f"**{time.perf_counter() - t1:.2f} s** wall.")
    out = Path(args.out)
    summary = json.loads((out / "summary.json").read_text())
    lines = ["# Audit of sky130_fd_sc_hd", "",
             "Written by `make audit-hd` (src/cellaudit/checks/hd_report.py); the six checks of "
             "docs/audit.md on the kit's own views: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/` "
             "techlef/sky130_fd_sc_hd__nom.tlef + lef/sky130_fd_sc_hd.lef + gds/sky130_fd_sc_hd.gds, "
             "rule table tech/sky130/rules.yaml, hd profile in tech/sky130/template.yaml "
             "(`audit_profiles.unithd`).", "",
             f"- Cells audited: **{summary['cells']}** on site `{summary['site']}` "
             f"({summary['site_size'][0]} x {summary['site_size'][1]} um); "
             f"{len(summary['skipped'])} macros on another site skipped: "
             + ", ".join(f"`{n.split('__')[-1]}`" for n in sorted(summary["skipped"])) + ".",
             f"- Run time, whole kit, six checks: **{wall:.2f} s** wall "
             f"({'pinned with `' + args.taskset + '`' if args.taskset else 'not pinned'}; "
             f"inside the tool {summary['seconds']['total']:.2f} s, of which reading LEF (odb) + GDS "
             f"{summary['seconds']['load']:.2f} s; CPU time of all its processes {cpu:.2f} s; machine load "
             f"average {load_before:.1f} at start: other jobs pinned to the same cores inflate the wall "
             "time). Target: under 10 s on 2 cores. The checks run in two forked workers "
             "(abutment | the other five) after odb reads the LEF while KLayout reads the GDS." + extra,
             f"- Exit code {summary['exit_code']}: {summary['errors']} errors, {summary['warnings']} warnings.", "",
             "## Counts per check", "",
             "| check | cells | failed | errors | warnings | seconds |", "|---|---:|---:|---:|---:|---:|"]
    for name in CHECKS:
        c = summary["checks"][name]
        lines.append(f"| {name} | {c['cells']} | {c['failed']} | {c['errors']} | {c['warnings']} | {c['seconds']:.2f} |")
    lines += ["", "## Findings, explained", ""]
    for name in CHECKS:
        doc = json.loads((out / f"{name}.json").read_text())
        by = defaultdict(list)
        for cell, e in doc["cells"].items():
            for f in e["findings"]:
                by[(f["rule"], f["severity"])].append((cell, f))
        if not by:
            lines += [f"**{name}**: no findings."
                      + (" hd has no PCH/PCL pins, so nothing to check." if name == "pclk_rails" else ""), ""]
            continue
        lines.append(f"**{name}**")
        lines.append("")
        for (rule, sev), items in sorted(by.items(), key=lambda kv: (kv[0][1] != "error", -len(kv[1]))):
            cells = sorted({c.split("__")[-1] for c, _ in items})
            ex_cell, ex = items[0]
            why = EXPLAIN.get((name, rule), "not yet explained")
            lines.append(f"- `{rule}` ({sev}) x{len(items)} in {len(cells)} cells "
                         f"({', '.join(cells[:8])}{', ...' if len(cells) > 8 else ''}). "
                         f"Example {ex_cell.split('__')[-1]}: {ex['message']}. {why}")
        lines.append("")
    pa = json.loads((out / "pin_access.json").read_text())
    counts = defaultdict(int)
    for e in pa["cells"].values():
        for v in (e.get("metrics") or {}).values():
            counts["n/a" if v is None else (str(v) if v < 8 else "8+")] += 1
    order = [str(i) for i in range(8)] + ["8+", "n/a"]
    lines += ["Access points per signal pin (on-grid, strict): "
              + ", ".join(f"{k}: {counts[k]}" for k in order if counts.get(k)) + " pins.", "",
              "Markers: `build/audit_hd/<check>.lyrdb` (open in KLayout with the hd GDS).", ""]
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text("\n".join(lines))
    print(f"wrote {args.report} ({wall:.2f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
