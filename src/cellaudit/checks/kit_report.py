"""`make audit-hd` / `make audit-hdll`: audit a kit library from $PDK_ROOT with every check (timed,
pinned to two cores with taskset when given), cross-check pin access against OpenROAD, and write
the committed report reports/audit_<library>.md.

The report's body (counts, findings and their verdicts) depends only on the inputs and the code;
make test regenerates it and fails when the committed one differs. The sections
"Pin access against OpenROAD" and "Run" hold figures of the runs that wrote it (times, memory,
OpenROAD's output)."""
from __future__ import annotations

import argparse
import json
import sys
from collections import defaultdict
from pathlib import Path


BODY_END = "## Pin access against OpenROAD"


def kits(pdk_root: str) -> dict:
    """The kit libraries we audit: their views under $PDK_ROOT and the Liberty corners we compare
    (the slow/typical/fast corners OpenROAD-flow-scripts and OpenLane use for each)."""
    root = Path(pdk_root)
    hd = root / "sky130A/libs.ref/sky130_fd_sc_hd"
    hdll = root / "sky130_fd_sc_hdll"
    tlef = hd / "techlef/sky130_fd_sc_hd__nom.tlef"
    return {
        "hd": {"library": "sky130_fd_sc_hd", "lef": [tlef, hd / "lef/sky130_fd_sc_hd.lef"],
               "gds": hd / "gds/sky130_fd_sc_hd.gds",
               "lib": [hd / f"lib/sky130_fd_sc_hd__{c}.lib" for c in ("ss_100C_1v60", "tt_025C_1v80", "ff_n40C_1v95")],
               "verilog": [hd / "verilog/sky130_fd_sc_hd.v"], "cdl": [hd / "cdl/sky130_fd_sc_hd.cdl"]},
        # hdll ships no tech LEF of its own: it is the same sky130 stack and unithd site as hd
        "hdll": {"library": "sky130_fd_sc_hdll", "lef": [tlef, hdll / "lef/sky130_fd_sc_hdll_merged.lef"],
                 "gds": hdll / "gds/sky130_fd_sc_hdll.gds",
                 "lib": [hdll / f"nldm/sky130_fd_sc_hdll__{c}.lib.gz" for c in ("ss_n40C_1v44", "tt_025C_1v80",
                                                                                 "ff_100C_1v95")],
                 "verilog": [hdll / "verilog/sky130_fd_sc_hdll.v"], "cdl": [hdll / "cdl/sky130_fd_sc_hdll.cdl"]},
    }


def audit_argv(kit: dict, out: str) -> list:
    argv = ["audit"]
    for p in kit["lef"]:
        argv += ["--lef", str(p)]
    argv += ["--gds", str(kit["gds"])]
    for key in ("lib", "verilog", "cdl"):
        for p in kit[key]:
            argv += [f"--{key}", str(p)]
    return argv + ["--out", str(out)]


def _rel(p, pdk_root) -> str:
    return str(p).replace(str(Path(pdk_root)), "$PDK_ROOT")


def body(kit: dict, out: Path, pdk_root: str, verdicts: dict) -> list:
    """The report up to the OpenROAD section: from the audit's reports in `out` only."""
    s = json.loads((out / "summary.json").read_text())
    name = kit["library"]
    short = lambda c: c.split("__")[-1]  # noqa: E731
    lines = [f"# Audit of {name}", "",
             f"Written by `make audit-{name.split('_')[-1]}` (src/cellaudit/checks/kit_report.py): every check "
             "of docs/audit.md on the kit's own views, rule table tech/sky130/rules.yaml, profile "
             f"`audit_profiles.{s['site']}` of tech/sky130/template.yaml.", "",
             "Inputs: " + ", ".join(f"`{_rel(p, pdk_root)}`" for p in [*kit["lef"], kit["gds"], *kit["lib"],
                                                                          *kit["verilog"], *kit["cdl"]]) + ".", "",
             f"- Cells audited: **{s['cells']}** on site `{s['site']}` ({s['site_size'][0]} x {s['site_size'][1]} um); "
             f"{len(s['skipped'])} macros on another site skipped"
             + (": " + ", ".join(f"`{short(n)}`" for n in sorted(s["skipped"])) if s["skipped"] else "") + ".",
             f"- Exit code {s['exit_code']}: {s['errors']} errors, {s['warnings']} warnings.", "",
             "## Counts per check", "",
             "| check | cells | failed | errors | warnings |", "|---|---:|---:|---:|---:|"]
    for check, c in s["checks"].items():
        lines.append(f"| {check} | {c['cells']} | {c['failed']} | {c['errors']} | {c['warnings']} |")
    lines += ["", "## Findings, spot-checked", "",
              "Each class of finding (check, rule, severity) with its count, its cells, one example and the "
              "verdict of a look at that example's geometry or text: **real** (a defect of the kit's views), "
              "**convention** (the kit's way, harmless where it is used). A class nobody has looked at yet would "
              "be marked unchecked.", ""]
    for check in s["checks"]:
        doc = json.loads((out / f"{check}.json").read_text())
        by = defaultdict(list)
        for cell, e in doc["cells"].items():
            for f in e["findings"]:
                by[(f["rule"], f["severity"])].append((cell, f))
        if not by:
            lines += [f"**{check}**: no findings.", ""]
            continue
        lines += [f"**{check}**", ""]
        for (rule, sev), items in sorted(by.items(), key=lambda kv: (kv[0][1] != "error", -len(kv[1]), kv[0][0])):
            cells = sorted({short(c) for c, _ in items})
            ex_cell, ex = items[0]
            v = verdicts.get((check, rule, sev)) or verdicts.get((check, rule))
            verdict = f"**{v[0]}**: {v[1]}" if v else "**unchecked**"
            lines.append(f"- `{rule}` ({sev}) x{len(items)} in {len(cells)} cells "
                         f"({', '.join(cells[:8])}{', ...' if len(cells) > 8 else ''}). "
                         f"Example {short(ex_cell)}: {ex['message']}. {verdict}")
        lines.append("")
    probe = f"{name}__dlygate4sd3_1"
    if "liberty" in s["checks"] and probe in json.loads((out / "liberty.json").read_text())["cells"]:
        found = json.loads((out / "liberty.json").read_text())["cells"][probe]["findings"]
        rules = sorted({f["rule"] for f in found})
        holds = [what for rule, what in (("liberty.negative", "not negative"), ("liberty.monotonic", "rising with load"),
                                         ("liberty.corner_order", "ordered ss > tt > ff"),
                                         ("liberty.value", "finite and plausible")) if rule not in rules]
        lines += [f"dlygate4sd3_1 (skywater-pdk issue 363: its Liberty delay, about 0.5 ns at a small load, far "
                  f"above SPICE's): the liberty check finds {', '.join(f'`{r}`' for r in rules) or 'nothing'} for it; "
                  f"its tables are {', '.join(holds) or 'faulty'}. The anomaly lies between the Liberty "
                  "and the transistors, which only a re-characterisation shows (docs/audit.md).", ""]
    if "pin_access" in s["checks"]:
        pa = json.loads((out / "pin_access.json").read_text())
        counts = defaultdict(int)
        for e in pa["cells"].values():
            for v in (e.get("metrics") or {}).values():
                counts["n/a" if v is None else (str(v) if v < 8 else "8+")] += 1
        order = [str(i) for i in range(8)] + ["8+", "n/a"]
        lines += ["Access points per signal pin (counted as OpenROAD counts them, points closer than half a "
                  "wire width count once): " + ", ".join(f"{k}: {counts[k]}" for k in order if counts.get(k))
                  + " pins (n/a: pins on met2 and above, not evaluated).", ""]
    return lines


def crosscheck_section(res: dict) -> list:
    run = res["run"]
    lines = [BODY_END, "",
             f"OpenROAD {run['openroad']} `pin_access` on one instance of every audited cell "
             f"(src/cellaudit/checks/pa_openroad.py, {run['threads']} threads, "
             f"{run['seconds']} s{', result from the cache of an identical earlier run' if run.get('cached') else ''}). "
             "A pin agrees when both find it reachable (or both not) and every point OpenROAD found is one of "
             "the audit's.", "",
             f"- Pins compared: **{res['pins']}**; agree: **{res['agree']} ({res['percent']} %)**; "
             f"reachability agrees on {res['reach_agree']}; OpenROAD's points found by the audit: "
             f"{res['openroad_points'] - res['openroad_points_missed']} of {res['openroad_points']}.",
             ]
    if run.get("no_access_point"):
        lines.append("- Pins OpenROAD cannot reach (DRT-0073; left unconnected in its run): "
                     + ", ".join(f"`{p.split('__')[-1]}`" for p in run["no_access_point"]) + ".")
    if res["differ"]:
        lines.append("- Pins that differ: " + "; ".join(
            f"{d['cell'].split('__')[-1]}/{d['pin']} (audit {d['audit']}, OpenROAD {d['openroad']} points; "
            f"OpenROAD only: {', '.join(f'({x / 1000:g}, {y / 1000:g})' for x, y in d['openroad_only'])})"
            for d in res["differ"][:20]) + ("; ..." if len(res["differ"]) > 20 else "") + ".")
    return lines + [""]


def main(argv=None) -> int:
    from .scale import GOALS_S      # scale imports this module: import here
    from .kit_verdicts import VERDICTS
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--kit", required=True, choices=("hd", "hdll"), help="kit library to audit")
    ap.add_argument("--pdk-root", required=True, help="directory holding sky130A (and sky130_fd_sc_hdll)")
    ap.add_argument("--out", required=True, help="report directory of the audit")
    ap.add_argument("--report", required=True, help="markdown report to write")
    ap.add_argument("--taskset", default="", help="prefix pinning the timed run, e.g. 'taskset -c 0,1', or 'auto': the "
                    "two least busy cores (default: none)")
    ap.add_argument("--pa-work", default=None, help="work directory of the OpenROAD cross-check (default: OUT/openroad)")
    ap.add_argument("--pa-threads", type=int, default=2, help="OpenROAD threads (default 2)")
    args = ap.parse_args(argv)
    kit = kits(args.pdk_root)[args.kit]
    for p in [*kit["lef"], kit["gds"], *kit["lib"], *kit["verilog"], *kit["cdl"]]:
        if not Path(p).is_file():
            print(f"kit_report: error: {p}: missing", file=sys.stderr)
            return 2
    from .timing import timed
    run = timed(audit_argv(kit, args.out), args.taskset)
    print(run["line"])
    out = Path(args.out)
    lines = body(kit, out, args.pdk_root, VERDICTS.get(args.kit, {}))
    # the cross-check: OpenROAD's access points against the audit's
    from .. import tech as techmod
    from . import library
    from .common import Ctx
    from .pa_openroad import crosscheck
    tech = techmod.load(None)
    lib = library.load(tech, [str(p) for p in kit["lef"]], str(kit["gds"]))
    res = crosscheck(Ctx(tech, lib, {}), args.pa_work or out / "openroad", args.pa_threads)
    (out / "pin_access_openroad.json").write_text(json.dumps(res, indent=1) + "\n")
    lines += crosscheck_section(res)
    s = json.loads((out / "summary.json").read_text())
    pin = ("not pinned" if not run["cores"] else
           f"pinned to cores {','.join(map(str, run['cores']))}, where other processes took {run['others']:.2f} s "
           "of CPU meanwhile")
    lines += ["## Run", "",
              f"- Whole library, every check: **{run['wall']:.2f} s** wall ({pin}), CPU time of all its "
              f"processes {run['cpu']:.2f} s, largest resident set of one process {run['rss_mb']:.0f} MB; "
              f"machine load average {run['load']:.1f} at the start (other jobs on the same cores stretch the wall "
              f"time). Goal (docs/spec.md section 9, audit time hd): hd with every check in {GOALS_S[0]:g} s on two cores "
              "(reports/audit_scale.md).",
              f"- Inside the tool {s['seconds']['total']:.2f} s; reading LEF (odb) + GDS {s['seconds']['load']:.2f} s, "
              f"Liberty (in a worker beside them) + Verilog + CDL {s['seconds']['views_read']:.2f} s; seconds per "
              "check, summed over its tasks: "
              + ", ".join(f"{k} {v['seconds']:.2f}" for k, v in s["checks"].items()) + ".",
              f"- Markers: `{out}/<check>.lyrdb` (open in KLayout over the GDS).", ""]
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text("\n".join(lines))
    print(f"wrote {args.report} ({run['wall']:.2f} s audit, cross-check {res['percent']} % of {res['pins']} pins)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
