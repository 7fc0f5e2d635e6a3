"""`make audit-scale`: how the audit's time and memory grow with the library. Writes a copy of
sky130_fd_sc_hd ten times over (every view: LEF, GDS, the three Liberty corners, Verilog, CDL; the
copies' cells renamed <cell>_x0 .. <cell>_x9), audits hd and the tenfold copy with every check, and
writes reports/audit_scale.md with the wall time, CPU time and largest resident set of each run.
Goals (docs/spec.md section 9): hd <= 4 s and the tenfold library <= 25 s on two cores."""
from __future__ import annotations

import argparse
import gzip
import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb

from .. import unmet
from .kit_report import audit_argv, kits
from .timing import median, timed

GOALS_S = (4.0, 25.0)      # docs/spec.md section 9: hd with every check, and hd copied ten times, on two cores

COPIES = 10
SIX = ("abutment", "pin_access", "grid", "wells", "lef_vs_gds", "pclk_rails")


def _renamer(prefix: str, k: int):
    """Rename every cell name (prefix__name) and its upper-case include guard to copy k."""
    low = re.compile(rf"\b({re.escape(prefix)}__\w+)")
    up = re.compile(rf"\b({re.escape(prefix.upper())}__\w+?)(_V\b|\b)")

    def f(text: str) -> str:
        return up.sub(lambda m: f"{m.group(1)}_X{k}{m.group(2)}", low.sub(lambda m: f"{m.group(1)}_x{k}", text))
    return f


def _read(p: Path) -> str:
    data = p.read_bytes()
    return (gzip.decompress(data) if data[:2] == b"\x1f\x8b" else data).decode("latin-1")


def copy_text(src: Path, dst: Path, prefix: str, start: str, end: str):
    """Head + COPIES renamed copies of the part from the first `start` to the last `end` + tail."""
    text = _read(src)
    i, j = text.index(start), text.rindex(end)
    body = text[i:j]
    parts = [text[:i]] + [_renamer(prefix, k)(body) for k in range(COPIES)] + [text[j:]]
    dst.write_text("".join(parts))


def copy_gds(src: Path, dst: Path):
    """Every cell (children included) copied COPIES times with the copy's suffix, into one GDS."""
    out = kdb.Layout()
    for k in range(COPIES):
        ly = kdb.Layout()
        ly.read(str(src))
        for ci in range(ly.cells()):
            ly.rename_cell(ci, f"{ly.cell_name(ci)}_x{k}")
        part = dst.with_name(f".part{k}.{dst.name}")
        ly.write(str(part))
        out.read(str(part))
        part.unlink()
    out.write(str(dst))


def paths(pdk_root: str, work: Path) -> dict:
    kit = kits(pdk_root)["hd"]
    return {"lef": [kit["lef"][0], work / "x10.lef"], "gds": work / "x10.gds",
            "lib": [work / f"x10_{Path(p).stem}.lib" for p in kit["lib"]],
            "verilog": [work / "x10.v"], "cdl": [work / "x10.cdl"], "library": kit["library"] + "_x10"}


def build(pdk_root: str, work: Path) -> dict:
    kit = kits(pdk_root)["hd"]
    work.mkdir(parents=True, exist_ok=True)
    prefix = kit["library"]
    out = paths(pdk_root, work)
    copy_text(kit["lef"][1], out["lef"][1], prefix, "\nMACRO ", "\nEND LIBRARY")
    copy_gds(kit["gds"], out["gds"])
    for src, dst in zip(kit["lib"], out["lib"]):
        copy_text(src, dst, prefix, "\n    cell (", "\n}")
    copy_text(kit["verilog"][0], out["verilog"][0], prefix, "`ifndef", "\n")
    copy_text(kit["cdl"][0], out["cdl"][0], prefix, ".SUBCKT", "\n")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--pdk-root", required=True, help="directory holding sky130A")
    ap.add_argument("--work", required=True, help="build directory for the tenfold copy and the reports")
    ap.add_argument("--report", required=True, help="markdown report to write")
    ap.add_argument("--taskset", default="", help="prefix pinning the runs, e.g. 'taskset -c 0,1', or 'auto': the "
                    "two least busy cores, picked before each run (default: none)")
    ap.add_argument("--build-only", action="store_true", help="only write the tenfold copy (default: off)")
    ap.add_argument("--repeats", type=int, default=3, help="runs of each audit; the median is reported (default 3)")
    args = ap.parse_args(argv)
    work = Path(args.work)
    if args.build_only:
        build(args.pdk_root, work)
        return 0
    # the copy is written by a child process: a forked child starts with its parent's resident
    # pages, which would count in the audit's largest resident set measured below
    t0 = time.perf_counter()
    subprocess.run([sys.executable, "-m", "cellaudit.checks.scale", "--pdk-root", args.pdk_root, "--work",
                    str(work), "--report", args.report, "--build-only"], check=True)
    x10 = paths(args.pdk_root, work)
    t_build = time.perf_counter() - t0
    six = ["--checks", ",".join(SIX)]
    runs = [("sky130_fd_sc_hd, every check", audit_argv(kits(args.pdk_root)["hd"], str(work / "out_hd")), GOALS_S[0]),
            (f"hd x {COPIES}, every check", audit_argv(x10, str(work / "out_x10")), GOALS_S[1]),
            ("sky130_fd_sc_hd, the six placement checks", audit_argv(kits(args.pdk_root)["hd"], str(work / "out_hd6"))
             + six, None),
            (f"hd x {COPIES}, the six placement checks", audit_argv(x10, str(work / "out_x106")) + six, None)]
    # every run REPEATS times, the four in turn (a burst of other work on the machine hits one
    # repeat of each rather than every repeat of one); the goal is judged on the median
    tries = {name: [] for name, _, _ in runs}
    for _ in range(args.repeats):
        for name, argv, _ in runs:
            tries[name].append(timed(argv, args.taskset))
    pin = ("pinned to the two least busy cores of the machine, picked before each run" if args.taskset == "auto"
           else f"pinned with `{args.taskset}`" if args.taskset else "not pinned")
    lines = ["# Audit run time and memory", "",
             "Written by `make audit-scale` (src/cellaudit/checks/scale.py): sky130_fd_sc_hd with every check "
             "(LEF, GDS, Liberty ss_100C_1v60/tt_025C_1v80/ff_n40C_1v95, Verilog, CDL), and the same library "
             f"copied {COPIES} times over in every view (cells renamed <cell>_x0 .. _x9; copies written in "
             f"{t_build:.0f} s, not timed). Each run {args.repeats} times, the four in turn, {pin}; the CPU time "
             "is that of all the audit's processes (the views worker, two geometry workers, odb); the memory is "
             "the largest resident set of one of them; \"others\" is the CPU time other processes of the "
             "machine took on the pinned cores during the run (the machine is shared).", "",
             "| library | cells | wall s, median | wall s, each run | CPU s, median | largest process MB | "
             "load avg at start | others' CPU s on the cores, median | goal |",
             "|---|---:|---:|---|---:|---:|---:|---:|---|"]
    misses = []
    for name, _, goal in runs:
        rs = tries[name]
        cells = rs[0]["line"].split(" cells")[0].split()[-1]
        wall = median([r["wall"] for r in rs])
        cpu = median([r["cpu"] for r in rs])
        others = "n/a" if rs[0]["others"] is None else f"{median([r['others'] for r in rs]):.2f}"
        each = ", ".join(f"{r['wall']:.2f}" for r in rs)
        lines.append(f"| {name} | {cells} | {wall:.2f} | {each} | "
                     f"{cpu:.2f} | {max(r['rss_mb'] for r in rs):.0f} | "
                     f"{median([r['load'] for r in rs]):.1f} | {others} | {'' if goal is None else f'<= {goal:g} s'} |")
        if goal is not None and wall > goal:
            misses.append(unmet.Row(f"audit wall time, {name}", f"<= {goal:g} s on two cores",
                                    f"{wall:.2f} s, median of {len(rs)} (CPU {cpu:.2f} s, {pin}, "
                                    f"others' CPU on those cores {others} s)", str(args.report)))
    unmet.record("make audit-scale", misses)
    lines += ["", "The six placement checks (abutment, pin_access, grid, wells, lef_vs_gds, pclk_rails) are the "
              "audit before its run time had a goal (docs/spec.md section 9; it measured 3.3 s for hd and 28-44 s "
              "for the tenfold copy on two cores then), "
              "here with pin access the way OpenROAD generates it. The wall time on a shared machine is "
              "stretched by other jobs on the same cores (the load average), the CPU time less so.", ""]
    Path(args.report).write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
