"""`make static-vs-hd`: reports/static_vs_hd.md.

1. Every static cell of ours beside its sky130_fd_sc_hd peer (area.hd_peer) at tt_025C_1v80:
   LEF area ratio (goal <= AREA_GOAL), delay at two (slew, load) points (goal within
   +-DELAY_GOAL), leakage, internal energy; ours from lib/<lib>__tt_025C_1v80.lib, the kit's from
   its own Liberty. Delay of a cell = mean over its input pins of the mean of cell_rise and
   cell_fall (over our arcs of that pin, over the kit's timing groups of that pin).
2. Our characteriser run on the kit's SPICE netlists of KIT_CELLS (pre-layout), table by table
   against the kit's Liberty at every point of our grid (the kit's table interpolated)."""
from __future__ import annotations

import argparse
import os
import statistics
import sys
from pathlib import Path

from .. import library, unmet
from ..area import HD_LEF, hd_peer, lef_sizes
from ..errors import CellAuditError
from ..tech import ROOT, load
from ..tools.common import pdk_file
from ..views import liberty_read as lr
from . import bench, engine, liberty_run, static_char
from .corners import LOAD_FRACTIONS, SLEWS_NS

CORNER = "tt_025C_1v80"
POINTS = ((0.05, 0.005), (0.3, 0.03))        # (input slew ns, load pF) of the delay columns
AREA_GOAL, DELAY_GOAL = 1.5, 0.15
KIT_CELLS = ("inv_1", "nand2_1", "a21oi_1", "xor2_1")
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


def _timing_groups(cell: lr.Group, pin: str | None = None):
    """[(out pin, related pin, sense, timing group)]"""
    out = []
    for p in cell.find("pin"):
        for t in p.find("timing"):
            rel = t.attrs.get("related_pin", "")
            if pin is None or rel == pin:
                out.append((p.args[0], rel, t.attrs.get("timing_sense", ""), t))
    return out


def _power_groups(cell: lr.Group):
    return [(p.args[0], g.attrs.get("related_pin", ""), g) for p in cell.find("pin")
            for g in p.find("internal_power")]


def _mean_delay(cell: lr.Group, slew: float, load: float) -> float | None:
    per_pin: dict[str, list[float]] = {}
    for _, rel, _, t in _timing_groups(cell):
        vals = [lr.interpolate(t.find(k)[0].table(), slew, load) for k in ("cell_rise", "cell_fall")
                if t.find(k)]
        if vals:
            per_pin.setdefault(rel, []).append(sum(vals) / len(vals))
    return statistics.mean(statistics.mean(v) for v in per_pin.values()) if per_pin else None


def _mean_energy(cell: lr.Group, slew: float, load: float) -> float | None:
    vals = []
    for _, rel, g in _power_groups(cell):
        for k in POWER:
            if g.find(k):
                tab = g.find(k)[0].table()
                if tab["index_2"]:
                    vals.append(lr.interpolate(tab, slew, load))
    return statistics.mean(vals) if vals else None


def _f(v, fmt="{:.3f}"):
    return "-" if v is None else fmt.format(v)


def peers_table(ours: lr.Group, kit: lr.Group, our_sizes: dict, hd_sizes: dict, lib: str):
    rows, misses = [], []
    for c in library.discover():
        if liberty_run.is_dscrl(c) or c.spec.get("sequential"):
            continue
        peer = f"sky130_fd_sc_hd__{hd_peer(c.name)}"
        mine = ours.find("cell", c.full_name)
        theirs = kit.find("cell", peer)
        a_o = our_sizes.get(c.full_name)
        a_h = hd_sizes.get(peer)
        ratio = (a_o[0] * a_o[1]) / (a_h[0] * a_h[1]) if a_o and a_h else None
        row = [c.name, peer.split("__")[-1] if theirs or a_h else "(none)", _f(ratio, "{:.2f}")]
        if ratio is not None and ratio > AREA_GOAL:
            misses.append(f"{c.name}: area {ratio:.2f}x {peer.split('__')[-1]} (goal <= {AREA_GOAL})")
        for slew, load in POINTS:
            d_o = _mean_delay(mine[0], slew, load) if mine else None
            d_h = _mean_delay(theirs[0], slew, load) if theirs else None
            r = d_o / d_h if d_o and d_h else None
            row += [_f(d_o), _f(d_h), _f(r, "{:.2f}")]
            if r is not None and abs(r - 1) > DELAY_GOAL:
                misses.append(f"{c.name}: delay at {slew:g} ns, {load:g} pF {r:.2f}x hd "
                             f"(goal within +-{DELAY_GOAL * 100:.0f} %)")
        lk = [float(x[0].attrs["cell_leakage_power"]) if x and "cell_leakage_power" in x[0].attrs
              else None for x in (mine, theirs)]
        en = [_mean_energy(x[0], *POINTS[0]) if x else None for x in (mine, theirs)]
        row += [_f(lk[0], "{:.3g}"), _f(lk[1], "{:.3g}"), _f(en[0], "{:.4f}"), _f(en[1], "{:.4f}")]
        rows.append(row)
    return rows, misses


def _interp1(tab: dict, x: float) -> float:
    """A 1-D table (index_1 only) at x, linear, extrapolated beyond the axis."""
    xs, ys = tab["index_1"], tab["values"][0]
    k = 0
    while k < len(xs) - 2 and x > xs[k + 1]:
        k += 1
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


def _seq_figures(cell: lr.Group, clock: str) -> dict:
    """clk->Q (mean of cell_rise and cell_fall of the clock's edge arcs at POINTS[0]), setup and
    hold (mean of rise and fall constraints of every data pin at CONS_POINT), clock pin energy
    (mean of rise and fall power at POINTS[0]'s slew), in ns and pJ; None where absent."""
    slew, load = POINTS[0]
    out: dict = {"clk_q": None, "setup": None, "hold": None, "clk_energy": None}
    d = [lr.interpolate(t.find(k)[0].table(), slew, load) for _, rel, _, t in _timing_groups(cell, clock)
         if t.attrs.get("timing_type") in ("rising_edge", "falling_edge") for k in ("cell_rise", "cell_fall")
         if t.find(k)]
    out["clk_q"] = statistics.mean(d) if d else None
    for kind in ("setup", "hold"):
        vals = []
        for p in cell.find("pin"):
            for t in p.find("timing"):
                if t.attrs.get("timing_type", "").startswith(kind) and t.attrs.get("related_pin") == clock:
                    vals += [lr.interpolate(t.find(k)[0].table(), *CONS_POINT)
                             for k in ("rise_constraint", "fall_constraint") if t.find(k)]
        out[kind] = statistics.mean(vals) if vals else None
    pins = cell.find("pin", clock)
    e = [_interp1(g.find(k)[0].table(), slew) for g in (pins[0].find("internal_power") if pins else [])
         for k in POWER if g.find(k) and not g.find(k)[0].table()["index_2"]]
    out["clk_energy"] = statistics.mean(e) if e else None
    return out


CONS_POINT = (0.5, 0.5)     # (clock slew, data slew) ns of the setup and hold columns


def seq_table(ours: lr.Group, kit: lr.Group, our_sizes: dict, hd_sizes: dict):
    """Every sequential cell of ours beside its hd peer: area, clk->Q, setup, hold, clock pin
    energy; misses of the area and clk->Q goals as in peers_table."""
    rows, misses = [], []
    for c in library.discover():
        seq = c.spec.get("sequential")
        if not seq:
            continue
        peer = f"sky130_fd_sc_hd__{hd_peer(c.name)}"
        mine, theirs = ours.find("cell", c.full_name), kit.find("cell", peer)
        a_o, a_h = our_sizes.get(c.full_name), hd_sizes.get(peer)
        ratio = (a_o[0] * a_o[1]) / (a_h[0] * a_h[1]) if a_o and a_h else None
        fo = _seq_figures(mine[0], seq["clock"]) if mine else {}
        fh = _seq_figures(theirs[0], seq["clock"]) if theirs else {}
        row = [c.name, peer.split("__")[-1] if theirs else "(none)", _f(ratio, "{:.2f}")]
        for k, fmt in (("clk_q", "{:.3f}"), ("setup", "{:.3f}"), ("hold", "{:.3f}"), ("clk_energy", "{:.4f}")):
            row += [_f(fo.get(k), fmt), _f(fh.get(k), fmt)]
        rows.append(row)
        if ratio is not None and ratio > AREA_GOAL:
            misses.append(f"{c.name}: area {ratio:.2f}x {peer.split('__')[-1]} (goal <= {AREA_GOAL})")
        if fo.get("clk_q") and fh.get("clk_q") and abs(fo["clk_q"] / fh["clk_q"] - 1) > DELAY_GOAL:
            misses.append(f"{c.name}: clock-to-output {fo['clk_q'] / fh['clk_q']:.2f}x hd "
                         f"(goal within +-{DELAY_GOAL * 100:.0f} %)")
    return rows, misses


def kit_run(build: Path, workers: int) -> dict:
    """Our characteriser on the kit netlists (cached like the library's runs)."""
    hd = pdk_file(bench.HD_SPICE, "static_vs_hd", "ngspice")
    hd_lib = pdk_file(bench.HD_LIB, "static_vs_hd", "ngspice")
    cells = []
    for short in KIT_CELLS:
        name = f"sky130_fd_sc_hd__{short}"
        cells.append(static_char.from_netlist(hd, name, bench.kit_functions(hd_lib, name)))
    cache = engine.Cache(build / "char" / "cache")
    keys = [static_char.cache_key(c, CORNER) for c in cells]
    hit, miss = engine.fetch(keys, cache)
    todo = [(c, CORNER, k) for c, k in zip(cells, keys) if k in miss]
    hit.update(engine.run(liberty_run.static_jobs(todo, build), cache=cache, workers=workers,
                          label="kit cells"))
    return {c.name: hit[k] for c, k in zip(cells, keys)}


def kit_table(res: dict, kit: lr.Group):
    rows = []
    for name, r in res.items():
        kc = kit.find("cell", name)[0]
        kit_power = {(o, rel): g for o, rel, g in _power_groups(kc)}
        for out, rel, sense, t in _timing_groups(kc):
            positive = sense == "positive_unate"
            arcs = [a for a in r["arcs"] if a["out"] == out and a["pin"] == rel and a["positive"] == positive]
            if not arcs:
                rows.append([name.split("__")[-1], f"{rel}->{out} {sense}", "(no arc of ours)", "", "", ""])
                continue
            a = arcs[0]
            loads = r["outputs"][out]["index_2"]
            for kind in TIMING + POWER + ("rise+fall power",):
                kinds = POWER if kind == "rise+fall power" else (kind,)
                grp = t if kind in TIMING else kit_power.get((out, rel))
                if grp is None or not all(grp.find(k) for k in kinds):
                    continue
                kts = [grp.find(k)[0].table() for k in kinds]
                big = max(abs(sum(vs)) for vs in zip(*(sum(kt["values"], []) for kt in kts)))
                diffs = []
                for i, s in enumerate(SLEWS_NS):
                    for j, c in enumerate(loads):
                        k = sum(lr.interpolate(kt, s, c) for kt in kts)
                        o = sum(a["tables"][x][i][j] for x in kinds)
                        diffs.append((o - k) / max(abs(k), 0.05 * big))
                worst = max(diffs, key=abs)
                rows.append([name.split("__")[-1], f"{rel}->{out}" + (f" when {a['when']}" if a["when"] else ""),
                             kind, f"{100 * statistics.mean(diffs):+.0f} %",
                             f"{100 * statistics.mean(abs(d) for d in diffs):.0f} %", f"{100 * worst:+.0f} %"])
    return rows


def build_report(build: Path, out: Path, workers: int = 2) -> str:
    lib = load().template["library"]
    pdk = pdk_file(bench.HD_LIB, "static_vs_hd", "-")
    ours = lr.parse(ROOT / "lib" / f"{lib}__{CORNER}.lib")
    kit = lr.parse(pdk)
    our_sizes = lef_sizes(ROOT / "lib" / f"{lib}.lef")
    hd_sizes = lef_sizes(pdk_file(HD_LEF, "static_vs_hd", "-"))
    rows, unmet_lines = peers_table(ours, kit, our_sizes, hd_sizes, lib)
    srows, sunmet = seq_table(ours, kit, our_sizes, hd_sizes)
    unmet_lines += sunmet
    kit_res = kit_run(build, workers)
    krows = kit_table(kit_res, kit)
    (p1s, p1l), (p2s, p2l) = POINTS
    L = ["# Static cells beside sky130_fd_sc_hd", "",
         f"Written by `make static-vs-hd` (src/cellaudit/char/static_vs_hd.py) at {CORNER}: ours "
         f"from lib/{lib}__{CORNER}.lib (RC-extracted cells), the kit's from its own Liberty; areas "
         "from the two LEFs. Delay: mean over input pins of the mean of cell_rise and cell_fall "
         f"(ns), at ({p1s:g} ns, {p1l:g} pF) and ({p2s:g} ns, {p2l:g} pF), interpolated in each "
         "table. Leakage: cell_leakage_power (nW). Internal energy: mean of rise_power and "
         f"fall_power over the internal_power groups at ({p1s:g} ns, {p1l:g} pF), pJ.", "",
         f"Goals: area <= {AREA_GOAL}x, delay within +-{DELAY_GOAL * 100:.0f} % at both points.", "",
         "| cell | hd peer | area ratio | delay 1 ours | delay 1 hd | ratio | delay 2 ours | "
         "delay 2 hd | ratio | leakage ours | leakage hd | energy ours | energy hd |",
         "|" + "---|" * 13]
    L += ["| " + " | ".join(r) + " |" for r in rows]
    cs, ds = CONS_POINT
    L += ["", "## Sequential cells", "",
          f"Clock-to-output: mean of cell_rise and cell_fall of the clock's edge arcs at ({p1s:g} ns, "
          f"{p1l:g} pF), ns. Setup and hold: mean of the rise and fall constraints of every data pin "
          f"against the clock at {cs:g} ns clock slew and {ds:g} ns data slew, ns (ours: bisection "
          "to a 10 % clock-to-output push-out or a failed capture; the kit's criterion is its own). "
          f"Clock pin energy: mean of the clock pin's rise and fall power with the output idle at "
          f"{p1s:g} ns, pJ.", "",
          "| cell | hd peer | area ratio | clk->Q ours | clk->Q hd | setup ours | setup hd | "
          "hold ours | hold hd | clock energy ours | clock energy hd |", "|" + "---|" * 11]
    L += ["| " + " | ".join(r) + " |" for r in srows]
    L += ["", "## Unmet figures", ""] + ([f"- {u}" for u in unmet_lines] or ["- none"])
    L += ["", "## Our characteriser on the kit's netlists", "",
          f"{', '.join(KIT_CELLS)} from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice (pre-layout "
          "netlists, no wiring parasitics), characterised by our engine at the same corner, against "
          "the kit's Liberty interpolated at every point of our grid (5 slews x 5 loads per arc). "
          "Difference = (ours - kit) / kit, the kit value floored at 5 % of its table's largest "
          "value (tables crossing zero). Each kit timing group is compared with our first arc of "
          "the same pin and sense. Stated, not tuned to. Internal energy: ours is the VPWR energy of each "
          "output edge (output rising: minus the charge that went into the load, measured by the "
          "same solver); the kit splits the energy of a cycle between its rise_power and fall_power "
          "otherwise, so its halves differ from ours far more than their sum (row rise+fall power).", "",
          "| cell | arc | table | mean difference | mean abs difference | largest difference |",
          "|---|---|---|---|---|---|"]
    L += ["| " + " | ".join(r) + " |" for r in krows]
    text = "\n".join(L) + "\n"
    engine.write_atomic(out, text)
    if out.resolve() == (ROOT / "reports" / "static_vs_hd.md").resolve():
        unmet.record("make static-vs-hd", _unmet_rows(unmet_lines))
    return text


def _unmet_rows(lines: list[str]) -> list:
    """One UNMET row per goal (area, delay, clock-to-output), naming the cells that miss it."""
    rows = []
    for key, figure, goal in (("area", "static cells: area against the hd peer", f"<= {AREA_GOAL}x"),
                              ("delay at", "static cells: delay against the hd peer at 2 points",
                               f"within +-{DELAY_GOAL * 100:.0f} %"),
                              ("clock-to-output", "sequential cells: clock-to-output against the hd peer",
                               f"within +-{DELAY_GOAL * 100:.0f} %")):
        miss = [l for l in lines if f": {key}" in l]
        if miss:
            cells = sorted({l.split(":")[0] for l in miss})
            rows.append(unmet.Row(figure, goal, f"{len(cells)} cells miss: {', '.join(cells)}",
                                  "reports/static_vs_hd.md"))
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cellaudit.char.static_vs_hd", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--build", default="build", help="build directory (default: build)")
    ap.add_argument("--out", default=str(ROOT / "reports" / "static_vs_hd.md"),
                    help="report file (default: reports/static_vs_hd.md)")
    ap.add_argument("--jobs", type=int, default=2, help="Dask workers for the kit-cell runs (default: 2)")
    a = ap.parse_args(argv)
    try:
        print(build_report(Path(a.build), Path(a.out), a.jobs), end="")
    except CellAuditError as exc:
        print(f"error: static-vs-hd: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
