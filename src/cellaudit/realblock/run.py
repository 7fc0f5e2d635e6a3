"""`make real-blocks`: real designs through OpenROAD-flow-scripts on splitclock_sc12t and on
sky130hd, signed off and compared side by side.

Each block is flow/real/<design>_<platform>/config.mk (<platform>: sc12t = our platform in
flow/platform/splitclock_sc12t, hd = ORFS's sky130hd as installed). A block runs ORFS to the end
(`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=...`, WORK_HOME build/real_blocks/<block>), then our
sign-off on its merged GDS (cellaudit.realblock.signoff). Writes build/real_blocks/summary.json
and, with --report, reports/real_blocks.md with a picture of each layout; the goals of docs/spec.md
section 9 are compared there and a miss is recorded in UNMET.md (cellaudit.unmet).

    python -m cellaudit.realblock.run --build build --blocks gcd_sc12t gcd_hd --report reports
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import sys
import time
from pathlib import Path

from ..errors import CellAuditError
from ..tech import ROOT
from ..tools import orfs
from . import platform, signoff

REAL = ROOT / "flow" / "real"
PLATFORMS = {"sc12t": "splitclock_sc12t", "hd": "sky130hd"}
ORFS_OUTPUTS = ("logs", "objects", "reports", "results", "flow.log", "signoff")


def block_config(block: str) -> Path:
    cfg = REAL / block / "config.mk"
    if not cfg.is_file():
        raise CellAuditError(f"{block}: design config missing: {cfg}")
    return cfg


def flow_env(build: Path) -> dict[str, str]:
    """The environment of every ORFS run: the platform's SC12T_* values and build directory."""
    return {**platform.make_vars(), "SC12T_BUILD": str(Path(build).resolve())}


def _metrics(results_logs: Path, stage: str) -> dict:
    path = results_logs / f"{stage}.json"
    if not path.is_file():
        raise CellAuditError(f"ORFS metrics missing: {path}")
    return json.loads(path.read_text())


def flow(block: str, build: Path, timeout: float, num_cores: int, config: Path | None = None) -> dict:
    """ORFS to the end for one block (config: flow/real/<block>/config.mk unless given), fresh;
    returns what the sign-off needs. Raises CellAuditError (one line) on a missing input or a
    failed step."""
    cfg = Path(config) if config else block_config(block)
    if not cfg.is_file():
        raise CellAuditError(f"{block}: design config missing: {cfg}")
    env = flow_env(build)
    v = orfs.variables(cfg, ["DESIGN_NAME", "DESIGN_NICKNAME", "PLATFORM", "VERILOG_FILES", "SDC_FILE",
                             "SIM_CYCLES", "SIM_RESET"], block, env)
    rtl = [Path(p) for p in v["VERILOG_FILES"].split()]
    if not rtl:
        raise CellAuditError(f"{block}: {cfg}: VERILOG_FILES is empty")
    for p in rtl + [Path(v["SDC_FILE"])]:
        if not p.is_file():
            raise CellAuditError(f"{block}: design file missing: {p}")
    if v["PLATFORM"] == platform.LIB:
        cell_gds = Path(build) / "gds" / f"{platform.LIB}.gds"
        if not cell_gds.is_file():
            raise CellAuditError(f"{block}: cell GDS missing: {cell_gds} (make cells)")
        platform.prepare(build)
    work = (Path(build) / "real_blocks" / block).resolve()
    for name in ORFS_OUTPUTS:                       # a fresh run: every figure from this run
        p = work / name
        shutil.rmtree(p, ignore_errors=True) if p.is_dir() else p.unlink(missing_ok=True)
    t = time.monotonic()
    orfs.run(cfg, work, block, num_cores=num_cores, env=env, timeout=timeout)
    sub = Path(v["PLATFORM"]) / v["DESIGN_NICKNAME"] / "base"
    return {"block": block, "design": v["DESIGN_NAME"], "platform": v["PLATFORM"],
            "config": str(cfg.resolve().relative_to(ROOT)), "rtl": [str(p) for p in rtl],
            "work": str(work), "results": str(work / "results" / sub), "logs": str(work / "logs" / sub),
            "merged_gds": str(work / "results" / sub / "6_final.gds"),
            "sim_cycles": int(v["SIM_CYCLES"] or 0), "sim_reset": v["SIM_RESET"] or "",
            "time_flow_s": round(time.monotonic() - t, 1)}


def sign_off(f: dict, timeout: float) -> dict:
    """Figures and sign-off of a finished ORFS run (`f` from flow())."""
    t = time.monotonic()
    block, top = f["block"], f["design"]
    spec = signoff.lib_spec(f["platform"])
    res, logs, work = Path(f["results"]), Path(f["logs"]), Path(f["work"])
    fin, route = _metrics(logs, "6_report"), _metrics(logs, "5_2_route")
    gds, odb, netlist, sdc = (res / n for n in ("6_final.gds", "6_final.odb", "6_final.v", "6_final.sdc"))
    so = work / "signoff"
    s = dict(f)
    taps = fin.get("finish__design__instance__count__class:tap_cell", 0)
    tap_area = fin.get("finish__design__instance__area__class:tap_cell", 0.0)
    core = fin["finish__design__core__area"]
    s.update({
        "instances": fin["finish__design__instance__count"] - taps,
        "tap_cells": taps,
        "cell_area_um2": round(fin["finish__design__instance__area"] - tap_area, 2),
        "core_area_um2": round(core, 2),
        "die_area_um2": round(fin["finish__design__die__area"], 2),
        "utilisation": round((fin["finish__design__instance__area"] - tap_area) / core, 3),
        "wire_length_um": route["detailedroute__route__wirelength"],
        "router_violations": route["detailedroute__route__drc_errors"],
    })
    s.update(signoff.drc(gds, top, so, timeout))
    s.update(signoff.lvs(gds, odb, spec, top, so / "lvs", timeout))
    s.update(signoff.equivalence([Path(p) for p in f["rtl"]], netlist, spec, top, so / "equivalence", timeout))
    if f.get("sim_cycles") and spec.verilog:
        reset = None
        if f.get("sim_reset"):
            m = re.fullmatch(r"(\w+)=([01])", f["sim_reset"])
            if not m:
                raise CellAuditError(f"{block}: SIM_RESET '{f['sim_reset']}' is not <port>=<0|1>")
            reset = (m.group(1), int(m.group(2)))
        s.update(signoff.cosimulate([Path(p) for p in f["rtl"]], netlist, sdc, spec, top, so / "sim",
                                    f["sim_cycles"], reset, timeout))
    spefs, power = signoff.parasitics_and_power(odb, sdc, spec, top, so / "rc", timeout)
    s.update(power)
    s["sta"] = {c: signoff.sta_corner(netlist, sdc, lib, spefs[c], top, so / "sta", c, timeout)
                for c, lib in spec.liberty.items()}
    from ..block.run import png
    s["png"] = str(png(gds, work / f"{block}.png"))
    s["time_signoff_s"] = round(time.monotonic() - t, 1)
    s["time_total_s"] = round(s["time_flow_s"] + s["time_signoff_s"], 1)
    s["sta_met"] = all((r["setup_ws_ns"] is None or r["setup_ws_ns"] >= 0) and
                       (r["hold_ws_ns"] is None or r["hold_ws_ns"] >= 0) for r in s["sta"].values())
    s["ok"] = (s["router_violations"] == 0 and s["drc_magic"] == 0 and s["drc_klayout"] == 0
               and s["lvs"] == "match" and s["equivalence"] == "proven" and s["sta_met"]
               and s.get("simulation", "match") == "match")
    (work / "summary.json").write_text(json.dumps(s, indent=1) + "\n")
    return s


def run_block(block: str, build: Path, timeout: float, num_cores: int) -> dict:
    """ORFS and sign-off of one block; raises CellAuditError (one line) on the first failure."""
    return sign_off(flow(block, build, timeout, num_cores), timeout)


def write_summary(build: Path, results: list[dict]) -> Path:
    path = Path(build) / "real_blocks" / "summary.json"
    platform.write_atomic(path, json.dumps({"blocks": results}, indent=1) + "\n")
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cellaudit.realblock.run", description=__doc__.splitlines()[0])
    ap.add_argument("--build", default="build", help="build directory (default: build)")
    ap.add_argument("--blocks", nargs="+", default=["gcd_sc12t", "gcd_hd"],
                    help="blocks of flow/real to run (default: gcd_sc12t gcd_hd)")
    ap.add_argument("--report", default=None,
                    help="directory to write real_blocks.md and real_blocks_<block>.png into, and record "
                         "missed goals in UNMET.md (default: no report)")
    ap.add_argument("--timeout", type=float, default=3600.0, help="seconds per tool run (default: 3600)")
    ap.add_argument("--num-cores", type=int, default=2, help="ORFS NUM_CORES, at most 4 (default: 2)")
    args = ap.parse_args(argv)
    if not 1 <= args.num_cores <= 4:
        print("cellaudit real-blocks: error: --num-cores must be 1..4", file=sys.stderr)
        return 2
    build = Path(args.build)
    results, failed = [], False
    for block in args.blocks:
        try:
            s = run_block(block, build, args.timeout, args.num_cores)
        except CellAuditError as exc:
            print(f"real-blocks: {block}: FAILED: {exc}", file=sys.stderr, flush=True)
            s = {"block": block, "ok": False, "error": str(exc)}
            failed = True
        else:
            failed |= not s["ok"]
            print(f"real-blocks: {block}: {'ok' if s['ok'] else 'FAIL'}: {s['instances']} instances, "
                  f"router {s['router_violations']}, Magic {s['drc_magic']}, KLayout {s['drc_klayout']}, "
                  f"LVS {s['lvs']}, equivalence {s['equivalence']}, STA met {s['sta_met']}, "
                  f"{s['time_total_s']} s", flush=True)
        results.append(s)
    print(f"real-blocks: summary {write_summary(build, results)}")
    if args.report:
        from . import report
        print(f"real-blocks: report {report.write(results, Path(args.report))}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
