"""`make bench-char`: our engine beside the peer characterisers on inv_1, nand2_1, a21oi_1 at
tt_025C_1v80, one run, into reports/char_bench.md.

Cells: ours where the library has them (RC-extracted), else the kit's sky130_fd_sc_hd SPICE
netlist of the same name (the report says which). Table points: values of the four NLDM timing
tables (cell_rise, cell_fall, rise_transition, fall_transition) of every arc at every (slew,
load) point; CPU: user + system time of the simulator processes (ngspice), or of the peer's
whole process (it runs its simulator in-process).

Peers: CharLib (PyPI `charlib`, with the PySpice it imports) is run as shipped on the same
cells, corner, thresholds (20-80 % slew, 50 % delay) and the grid's first (slew, load) point;
lctime is not installable here (pip: no version served) and is reported as such."""
from __future__ import annotations

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from .. import library, unmet
from ..errors import CellAuditError
from ..tech import ROOT
from ..tools import ngspice
from ..tools.common import pdk_file
from . import engine, liberty_run, static_char
from .corners import LIBERTY_CORNERS, LOAD_FRACTIONS, SLEWS_NS, SLEW_HI, SLEW_LO

CELLS = ("inv_1", "nand2_1", "a21oi_1")
CORNER = "tt_025C_1v80"
HD_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
HD_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def kit_functions(lib_path: Path, cell: str) -> dict[str, str]:
    """{output pin: function} of a cell in a kit Liberty file."""
    text = lib_path.read_text()
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise CellAuditError(f"{lib_path}: no cell {cell}")
    end = text.find('\n    cell ("', start + 10)
    body = text[start:end if end > 0 else len(text)]
    out = {}
    for m in re.finditer(r'pin \("(\w+)"\) \{(.*?)\n        \}', body, re.S):
        f = re.search(r'direction : "?output"?;.*?function : "([^"]+)"', m.group(2), re.S)
        if f:
            out[m.group(1)] = f.group(1)
    if not out:
        raise CellAuditError(f"{lib_path}: cell {cell} has no output function")
    return out


def bench_cells(build: Path) -> list[tuple[static_char.CharCell, str]]:
    """(cell, origin) for each bench cell: ours if in the library, else the kit's netlist."""
    hd = pdk_file(HD_SPICE, "bench", "ngspice")
    hd_lib = pdk_file(HD_LIB, "bench", "ngspice")
    out = []
    for short in CELLS:
        ours = [c for c in library.discover(short) if not liberty_run.is_dscrl(c)]
        if ours:
            rc = liberty_run.extract_rc(ours[0], build)
            out.append((liberty_run.char_cell(ours[0], rc.read_text()), "ours, RC-extracted"))
        else:
            name = f"sky130_fd_sc_hd__{short}"
            out.append((static_char.from_netlist(hd, name, kit_functions(hd_lib, name)),
                        "kit sky130_fd_sc_hd SPICE netlist (no cell of ours yet)"))
    return out


def run_ours(cells, work: Path) -> dict:
    """One batch (one ngspice run) of the bench cells, on one Dask worker; plus a run of the same
    deck without analyses (the model and netlist load) to split load from points."""
    stats = engine.Stats()
    keys = [f"bench{i}" for i in range(len(cells))]
    job = engine.Job("bench", static_char.run_batch, (cells, keys, CORNER, str(work), "bench"),
                     tuple(keys), 1.0)
    t0 = time.monotonic()
    res = engine.run([job], cache=engine.Cache(None), workers=1, label="bench", stats=stats)
    wall = time.monotonic() - t0
    text, plan = static_char.deck(cells, CORNER)
    load_only = text[:text.index(".control")] + ".control\nquit\n.endc\n.end\n"
    load_only = load_only.replace("{MODEL_LIB}", ngspice.model_line(LIBERTY_CORNERS[CORNER][0]))
    c0 = engine.child_cpu()
    ngspice.run(load_only, work, "bench_load_only", timeout=600)
    load_cpu = engine.child_cpu() - c0
    arcs = sum(len(static_char.arcs_of(c)) for c in cells)
    points = arcs * len(SLEWS_NS) * len(LOAD_FRACTIONS)
    return {"tables": {c.name: res[k] for c, k in zip(cells, keys)}, "wall": wall, "cpu": stats.cpu,
            "load_cpu": load_cpu, "arcs": arcs, "points": points, "table_points": points * len(TABLES)}


def _charlib_expr(expr: str, inputs: list[str]) -> str:
    """The function as a sum of minterms with each negated input in parentheses: CharLib turns
    `~` into Python's `not`, so `~A | ~B` would not parse but `(~A)|(~B)` does."""
    f = static_char.boolexpr.parse(expr)
    names = [p for p in inputs if p in f.names()]
    terms = ["&".join(p if env[p] else f"(~{p})" for p in names)
             for env, v in static_char.boolexpr.truth(f, names) if v]
    return "|".join(f"({t})" for t in terms) if len(terms) > 1 else terms[0]


def _charlib_config(cells, ours: dict, work: Path) -> Path:
    """CharLib's YAML and netlists: each cell wrapped so its body pins sit on the supplies (CharLib
    leaves every pin it does not drive floating) at our grid's first point (0-100 % ramp)."""
    import yaml
    model, temp, vdd = LIBERTY_CORNERS[CORNER]
    work.mkdir(parents=True, exist_ok=True)
    ramp_ns = SLEWS_NS[0] / (SLEW_HI - SLEW_LO)
    conf = {"settings": {"lib_name": "charlib_bench", "simulator": "ngspice-shared",
                         "multithreaded": False, "results_dir": str(work / "results"),
                         "units": {"time": "ns", "voltage": "V", "current": "uA",
                                   "pulling_resistance": "kOhm", "leakage_power": "nW",
                                   "capacitive_load": "pf", "energy": "fJ"},
                         "named_nodes": {"vdd": {"name": "VPWR", "voltage": vdd},
                                         "vss": {"name": "VGND", "voltage": 0}},
                         "logic_thresholds": {"low": SLEW_LO, "high": SLEW_HI,
                                              "low_to_high": 0.5, "high_to_low": 0.5},
                         "temperature": temp,
                         "cell_defaults": {"models": [f"{pdk_file(ngspice.MODEL_LIB)} {model}"],
                                           "slews": [round(ramp_ns, 6)]}},
            "cells": {}}
    for c in cells:
        wrap = f"CLB_{c.name.split('__')[-1].upper()}"
        sig = [p for p in c.ports if p not in static_char.SUPPLY]
        conn = [{"VPB": "VPWR", "VNB": "VGND"}.get(p, p) for p in c.ports]
        net = work / f"{wrap}.spice"
        net.write_text(f".subckt {wrap} {' '.join(sig)} VPWR VGND\nX0 {' '.join(conn)} {c.name}\n.ends\n"
                       + c.netlist)
        load = ours["tables"][c.name]["outputs"][c.outputs[0]]["index_2"][0]
        fns = [f"{o}={_charlib_expr(e, c.inputs)}" for o, e in c.functions]
        conf["cells"][wrap] = {"netlist": str(net), "inputs": c.inputs, "outputs": c.outputs,
                               "functions": fns, "loads": [round(load, 6)]}
    (work / "bench.yml").write_text(yaml.safe_dump(conf, sort_keys=False))
    return work


def run_charlib(cells, ours: dict, work: Path) -> dict:
    cfg = _charlib_config(cells, ours, work.resolve())
    exe = Path(sys.executable).with_name("charlib")
    if not exe.is_file():
        return {"status": "not installed (pip install -e '.[bench]')"}
    (cfg / ".spiceinit").write_text(ngspice.SPICEINIT)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    with open(cfg / "charlib.log", "w") as log:
        p = subprocess.run([str(exe), "run", str(cfg.resolve())], cwd=cfg, stdout=log, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL, timeout=7200, env={**os.environ, "OMP_NUM_THREADS": "1"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    out = (cfg / "charlib.log").read_text(errors="replace")
    sims = len(re.findall(r"^Running (?:delay|input_capacitance)", out, re.M))
    err = [l for l in out.splitlines() if re.match(r"^\w*Error", l)]
    return {"status": "ok" if p.returncode == 0 else f"failed (exit {p.returncode}): {err[-1] if err else '?'}",
            "wall": time.monotonic() - t0, "cpu": (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime),
            "simulations": sims, "log": str(cfg / "charlib.log")}


# The static cells of the library's target set (docs/spec.md section 2.1), as sky130_fd_sc_hd netlists: what one
# corner of the full library costs, measured on the kit's pre-layout netlists. conb_1 is left out:
# the kit's netlist holds a poly resistor, and the decks load the FET and diode models only
# (tools/ngspice.py); a tie cell has no arcs, its leakage is a DC point.
TARGET_SET = ("inv_1 inv_2 inv_4 inv_8 buf_1 buf_2 buf_4 buf_8 clkbuf_1 clkbuf_2 clkbuf_4 clkbuf_8 "
              "clkinv_1 clkinv_2 clkinv_4 nand2_1 nand2_2 nand2_4 nand3_1 nand3_2 nand4_1 "
              "nand4_2 nor2_1 nor2_2 nor2_4 nor3_1 nor3_2 nor4_1 nor4_2 and2_1 and2_2 and2_4 and3_1 "
              "and3_2 and4_1 and4_2 or2_1 or2_2 or2_4 or3_1 or3_2 or4_1 or4_2 a21oi_1 a21oi_2 a22oi_1 "
              "a22oi_2 a211oi_1 o21ai_1 o21ai_2 o22ai_1 o22ai_2 o211ai_1 a21o_1 o21a_1 xor2_1 xor2_2 "
              "xnor2_1 xnor2_2 mux2_1 mux2_2 mux2i_1 maj3_1 ha_1 fa_1").split()
RC_PAIRS = ("inv_1", "inv_2", "inv_4", "buf_1", "buf_2")


def _kit_cell(short: str) -> static_char.CharCell:
    hd = pdk_file(HD_SPICE, "bench", "ngspice")
    name = f"sky130_fd_sc_hd__{short}"
    return static_char.from_netlist(hd, name, kit_functions(pdk_file(HD_LIB, "bench", "-"), name))


def _timed(cells, build: Path, workers: int, tag: str) -> dict:
    items = [(c, CORNER, f"{tag}{i}") for i, c in enumerate(cells)]
    stats = engine.Stats()
    t0 = time.monotonic()
    engine.run(liberty_run.static_jobs(items, build / "bench_char" / tag), cache=engine.Cache(None),
               workers=workers, label=tag, stats=stats)
    arcs = sum(len(static_char.arcs_of(c)) for c in cells)
    return {"cells": len(cells), "arcs": arcs, "runs": stats.runs, "cpu": stats.cpu,
            "wall": time.monotonic() - t0, "arc_points": arcs * len(SLEWS_NS) * len(LOAD_FRACTIONS)}


def workers_note(proj: dict) -> str:
    return "a LocalCluster of 2 workers"


def projection(build: Path, load_cpu: float, workers: int = 2) -> dict:
    """One corner of the target set on the kit netlists, and the cost of RC extraction: the
    same five cells, ours RC-extracted against the kit's pre-layout netlists."""
    target = _timed([_kit_cell(s) for s in TARGET_SET], build, workers, "target")
    ours = [c for c in library.discover() if c.name in RC_PAIRS]
    rc = _timed([liberty_run.char_cell(c, liberty_run.extract_rc(c, build).read_text()) for c in ours],
                build, 1, "rc")
    pre = _timed([_kit_cell(c.name) for c in ours], build, 1, "pre")
    per = {k: (v["cpu"] - v["runs"] * load_cpu) / v["arc_points"] for k, v in (("rc", rc), ("pre", pre))}
    return {"target": target, "rc": rc, "pre": pre, "rc_factor": per["rc"] / per["pre"]}


def report(cells, ours: dict, cl: dict, out: Path, proj: dict | None = None) -> str:
    per_point = (ours["cpu"] - ours["load_cpu"]) / ours["points"]
    tps = ours["table_points"] / ours["cpu"]
    L = ["# Characterisation engine benchmark", "",
         f"Written by `make bench-char` (src/cellaudit/char/bench.py), corner {CORNER}, thresholds "
         f"{int(SLEW_LO * 100)}-{int(SLEW_HI * 100)} % slew, 50 % delay; grid {len(SLEWS_NS)} slews "
         f"({', '.join(f'{s:g}' for s in SLEWS_NS)} ns) x {len(LOAD_FRACTIONS)} loads (fractions "
         f"{', '.join(f'{f:g}' for f in LOAD_FRACTIONS)} of each output's max_capacitance). "
         f"Machine load average at the end: {os.getloadavg()[0]:.1f} (shared machine: CPU times are "
         "inflated by contention).", "",
         "A table point is one value of one of the four NLDM timing tables (cell_rise, cell_fall, "
         "rise_transition, fall_transition) of one arc at one (slew, load) point.", "",
         "| cell | netlist | arcs |", "|---|---|---|"]
    for c, origin in cells:
        L.append(f"| {c.name} | {origin} | {len(static_char.arcs_of(c))} |")
    L += ["", "| tool | status | simulator runs | wall s | CPU s | table points | table points / CPU-s |",
          "|---|---|---|---|---|---|---|",
          f"| cellaudit engine | ok | 1 ngspice run (+1 load-only run to split the cost) | "
          f"{ours['wall']:.1f} | {ours['cpu']:.1f} | {ours['table_points']} | {tps:.1f} |"]
    if "cpu" in cl:
        L.append(f"| CharLib 1.0.0 (PyPI) | {cl['status']} | {cl['simulations']} simulations started "
                 f"| {cl['wall']:.1f} | {cl['cpu']:.1f} | 0 | 0 |")
    else:
        L.append(f"| CharLib 1.0.0 (PyPI) | {cl['status']} | - | - | - | - | - |")
    L.append("| lctime (PyPI) | not installable here: `pip install lctime` finds no version "
             "(\"from versions: none\") | - | - | - | - | - |")
    L += ["", "## Our engine: model load against a point", "",
          f"- model and netlist load (the same deck without analyses): {ours['load_cpu']:.1f} CPU-s;",
          f"- {ours['arcs']} arcs x {len(SLEWS_NS) * len(LOAD_FRACTIONS)} points = {ours['points']} "
          f"arc-points side by side in one run: {per_point * 1000:.0f} CPU-ms per arc-point "
          f"({per_point * 1000 / len(TABLES):.0f} ms per table point) beyond the load, the probes "
          "for max_capacitance and the DC leakage points included;",
          f"- so one point costs {per_point / ours['load_cpu'] * 100:.1f} % of a model load: a run "
          "per point (as CharLib makes) would cost "
          f"{(ours['load_cpu'] + per_point) / per_point:.0f}x ours per point.", "",
          "## Goals", "",
          f"- >= 20 table points per CPU-second on static cells: {tps:.1f} "
          f"({'met' if tps >= 20 else 'UNMET'}).",
          "- >= 3x the faster of lctime and CharLib: not measurable: neither peer produced a table "
          "here (UNMET as a figure: no ratio)."]
    misses = [unmet.Row("characterisation engine speed against lctime and CharLib",
                        ">= 3x the faster peer's table points per CPU-second",
                        f"no ratio: neither produced a table (CharLib: {cl['status']}; lctime: not installable)",
                        "reports/char_bench.md")]
    if tps < 20:
        misses.append(unmet.Row("characterisation engine speed", ">= 20 table points per CPU-second",
                                f"{tps:.1f}", "reports/char_bench.md"))
    unmet.record("make bench-char", misses)
    if proj:
        t, f = proj["target"], proj["rc_factor"]
        per_corner = t["runs"] * ours["load_cpu"] + (t["cpu"] - t["runs"] * ours["load_cpu"]) * f
        n = len(LIBERTY_CORNERS)
        L += ["", "## What CI pays for the library's static target set", "",
              f"- the {t['cells']} static cells of the target set as sky130_fd_sc_hd netlists, one corner "
              f"({CORNER}), {liberty_run.BATCH_BENCHES} cell a run, {workers_note(proj)}: "
              f"{t['arcs']} arcs, {t['arc_points']} arc-points, {t['runs']} ngspice runs, "
              f"{t['cpu']:.0f} CPU-s, wall {t['wall']:.0f} s;",
              f"- RC extraction: {', '.join(RC_PAIRS)} ours (RC-extracted) {proj['rc']['cpu']:.1f} CPU-s "
              f"against the kit's pre-layout netlists {proj['pre']['cpu']:.1f} CPU-s: "
              f"{f:.2f}x per arc-point beyond the model loads;",
              f"- so one corner of the target library on RC-extracted cells: about {per_corner:.0f} "
              f"CPU-s, {per_corner / 2 / 60:.1f} min on 2 cores; all {n} shipped corners: "
              f"{n * per_corner:.0f} CPU-s, {n * per_corner / 2 / 60:.1f} min on 2 cores (DSCRL "
              "cells and extraction not included)."]
    if "cpu" in cl:
        L += ["", "## CharLib as shipped", "",
              f"CharLib ran {cl['simulations']} simulations of the first grid point in "
              f"{cl['cpu']:.0f} CPU-s and stopped: {cl['status']}. Its PySpice `ngspice-shared` "
              "backend (PyPI PySpice 1.5) hands back no `.measure` results, so every delay read "
              "fails (CharLib issue #26; the fix is an unmerged PySpice pull request, #347). Its "
              "`ngspice-subprocess` backend fails earlier on ngspice-45's output. Each of its "
              "simulations is a new circuit (models loaded again) whose span is 10000x the input "
              "ramp at a step of a quarter of the smallest ramp, so its larger slews would need "
              "millions of time steps a point: only the first grid point was asked of it."]
    text = "\n".join(L) + "\n"
    engine.write_atomic(out, text)
    return text


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cellaudit.char.bench", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--build", default="build", help="build directory (default: build)")
    ap.add_argument("--out", default=str(ROOT / "reports" / "char_bench.md"),
                    help="report file (default: reports/char_bench.md)")
    ap.add_argument("--no-peers", action="store_true", help="time our engine only (default: run the peers too)")
    ap.add_argument("--no-projection", action="store_true",
                    help="skip the one-corner run of the issue-13 cell set (default: run it, ~5 min on 2 cores)")
    a = ap.parse_args(argv)
    build = Path(a.build)
    try:
        cells = bench_cells(build)
        work = build / "bench_char"
        ours = run_ours([c for c, _ in cells], work / "ours")
        cl = {"status": "not run (--no-peers)"} if a.no_peers else \
            run_charlib([c for c, _ in cells], ours, work / "charlib")
        proj = None if a.no_projection else projection(build, ours["load_cpu"])
        print(report(cells, ours, cl, Path(a.out), proj), end="")
    except CellAuditError as exc:
        print(f"error: bench-char: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
