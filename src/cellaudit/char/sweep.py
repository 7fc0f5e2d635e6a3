"""`make sweep`: energy per cycle against load, DSCRL cells beside static inverters.

CL = the paper's 20 steps 0.01, 0.05 .. 0.95 pF, 1.8 V, tt 25 C, two clock rates: the 4-phase
period 8T with T = 30 ns (240 ns, 4.1667 MHz) and T = 4 ns (32 ns, 31.25 MHz).

  * every DSCRL cell (RC-extracted netlist) as a phase-1 cell (clocks.py), CL on X and on X_N,
    inputs alternating between a value with X = 1 and one with X = 0 every cycle (as
    dscrl_bench.energy): E_PCH and E_PCL = the net energy taken from the cell's own PCH / PCL
    source (integral of -v*i) over two steady-state periods / 2. VDH 1.8 V, VDL 0.95 V.
  * our static inv_1 (RC-extracted) and sky130_fd_sc_hd__inv_1 (the kit's spice netlist, read
    from $PDK_ROOT at run time), each on its own 1.8 V supply, driving CL at the same period:
    a square wave input (100 ps edges, half a period high), E = energy from the supply over
    two steady periods / 2.

One ngspice run per (cell, T): the 20 loads are 20 transients in its .control block. Runs go in
a pool of `--jobs` processes. Writes reports/cl_sweep.csv (first line: a comment with the wall
time) and reports/cl_sweep.png.

    python -m cellaudit.char.sweep --build build --out build/sweep --reports reports --jobs 2
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import csv
import os
import re
import resource
import sys
import time
from pathlib import Path

from .. import library
from ..errors import CellAuditError
from ..tools import ngspice
from ..tools.common import pdk_file
from . import clocks
from .dscrl_bench import instance, subckt_ports
from .dscrl_lib import VDH, VDL, VPWR, _one_zero, gate_spec

CL_PF = [0.01] + [round(0.05 * k, 2) for k in range(1, 20)]
T_VALUES = (30e-9, 4e-9)
SYSTEM = "4phase"
TEMP = 25.0
VDD = 1.8
SETTLE = 2                      # periods before the two measured ones
HD_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
HD_INV = "sky130_fd_sc_hd__inv_1"
LIB = "splitclock_sc12t"
TASKSET_NOTE = ""               # set from --taskset-note (the Makefile's taskset)


def _loop(caps: list[str], cls, t: float, stop: float, meas: list[str], tag: str) -> list[str]:
    lines = [".control", "set noaskquit", "foreach c " + " ".join(f"{c:g}p" for c in cls)]
    lines += [f"alter {c} = $c" for c in caps]
    lines += [f"tran {t / 100:.4g} {stop:.6g}"] + meas     # step T/100: E within 1 % of T/200
    lines += [f"echo {tag} $c " + " ".join(f"$&{m.split()[2]}" for m in meas), "destroy all",
              "end", "quit", ".endc", ".end"]
    return lines


def dscrl_deck(spec, t: float, cls=CL_PF) -> str:
    sys_ = clocks.get_system(SYSTEM)
    period = sys_.period(t)
    off = clocks.sample_offset(SYSTEM, 1)
    t_a = (SETTLE + off) * period
    t_b = t_a + 2 * period
    n = SETTLE + off + 3
    one, zero = _one_zero(spec)
    seq = [one, zero] * (n // 2 + 2)
    lines = [f"* CL sweep {spec.cell} T={t:g}", ngspice.model_line("tt", spec.cell),
             f".include {spec.netlist.resolve()}", f".temp {TEMP:g}",
             ".option method=gear reltol=1e-4", f"Vvpwr vpwr 0 {VPWR}"]
    lines += [l for l in clocks.source_lines(SYSTEM, t, VDH, VDL, n + 1)
              if l[1:5].lower() in ("pch1", "pcl1")]
    nodes = {}
    for k, name in enumerate(spec.inputs):
        bits = [v[k] for v in seq]
        for rail, b in ((name, bits), (f"{name}_N", [not x for x in bits])):
            net = f"in_{rail.lower()}"
            lines.append(f"V{net} {net} 0 {clocks.data_pwl(SYSTEM, 1, t, VDL, b)}")
            nodes[rail] = net
    nodes.update(X="x", X_N="xn", PCH="pch1", PCL="pcl1", VPWR="vpwr", VGND="0", VPB="vpwr", VNB="0")
    lines += [instance(spec, "dut", nodes), f"Cx x 0 {cls[0]:g}p", f"Cxn xn 0 {cls[0]:g}p"]
    meas = []
    for kind in ("pch1", "pcl1"):
        lines.append(f"Bp_{kind} p_{kind} 0 V=-v({kind})*i(V{kind})")
        meas.append(f"meas tran e_{kind} integ v(p_{kind}) from={t_a:.6g} to={t_b:.6g}")
    # output swing: plateau max of X in the measured X = 1 cycle, of X_N in the X = 0 cycle
    for net, c in (("x", SETTLE + off), ("xn", SETTLE + off + 1)):
        w = clocks.evaluation_window(SYSTEM, 1, t, c)
        meas.append(f"meas tran h_{net} max v({net}) from={w[1]:.6g} to={w[2]:.6g}")
    return "\n".join(lines + _loop(["cx", "cxn"], cls, t, t_b, meas, "SWEEP")) + "\n"


def static_deck(our_inv: Path, t: float, cls=CL_PF) -> str:
    period = clocks.get_system(SYSTEM).period(t)
    t_a = SETTLE * period
    t_b = t_a + 2 * period
    edge = 100e-12
    ours = f"{LIB}__inv_1"
    lines = [f"* CL sweep static inverters T={t:g}", ngspice.model_line("tt", "inv_1"),
             f".include {our_inv.resolve()}", f".include {pdk_file(HD_SPICE, HD_INV, 'ngspice')}",
             f".temp {TEMP:g}", f"Vin in 0 pulse(0 {VDD} {period / 4:.6g} {edge:g} {edge:g} "
             f"{period / 2 - edge:.6g} {period:.6g})",
             f"Vdd_o vdd_o 0 {VDD}", f"Vdd_h vdd_h 0 {VDD}"]
    for tag, sub, path, vdd in (("o", ours, our_inv, "vdd_o"),
                                ("h", HD_INV, pdk_file(HD_SPICE, HD_INV, "ngspice"), "vdd_h")):
        ports = subckt_ports(Path(path), sub)
        m = {"A": "in", "Y": f"y_{tag}", "VPWR": vdd, "VPB": vdd, "VGND": "0", "VNB": "0"}
        lines += [f"X{tag} " + " ".join(m[p.upper()] for p in ports) + f" {sub}",
                  f"C{tag} y_{tag} 0 {cls[0]:g}p",
                  f"Bp_{tag} p_{tag} 0 V=-v({vdd})*i(Vdd_{tag})"]
    meas = [f"meas tran e_{tag} integ v(p_{tag}) from={t_a:.6g} to={t_b:.6g}" for tag in ("o", "h")]
    return "\n".join(lines + _loop(["co", "ch"], cls, t, t_b, meas, "SWEEP")) + "\n"


def _parse(out: str, n: int, what: str, log, width: int = 2) -> dict[float, list[float]]:
    """{CL: values}: the energies (two periods measured) halved, any swing values as printed."""
    got = {}
    for m in re.finditer(r"^SWEEP[ \t]+(\S+)p((?:[ \t]+\S+)+)[ \t]*$", out, re.M):
        try:
            v = [float(x) for x in m.group(2).split()]
            got[round(float(m.group(1)), 6)] = [x / 2 for x in v[:2]] + v[2:]
        except ValueError:
            raise CellAuditError(f"{what}: ngspice: a sweep measure failed at CL={m.group(1)}p "
                                 f"(log: {log})") from None
    if len(got) != n or any(len(v) != width for v in got.values()):
        raise CellAuditError(f"{what}: ngspice: {len(got)} of {n} sweep points (log: {log})")
    return got


def _job(args):
    kind, short, netlist, t, work = args
    os.environ["OMP_NUM_THREADS"] = "1"
    if kind == "dscrl":
        spec = gate_spec(library.discover(short)[0], netlist)
        text, cell = dscrl_deck(spec, t), spec.cell
    else:
        text, cell = static_deck(netlist, t), "inv_1"
    res = ngspice.run(text, work, f"sweep_{short}_T{t * 1e9:g}ns", cell=cell, timeout=3600)
    width = 4 if kind == "dscrl" else 2
    return kind, short, t, _parse(res.stdout, len(CL_PF), cell, res.log_path, width), res.seconds


def run(build: Path, out: Path, reports: Path, jobs: int, pattern: str | None = None) -> int:
    from .liberty_run import extract_rc
    t0 = time.monotonic()
    cells = [c for c in library.discover(pattern or "dscrl_*")]
    inv = library.discover("inv_1")[0]
    jobs_list = [("static", "inv_1", extract_rc(inv, build), t, out) for t in T_VALUES]
    for c in cells:
        nl = extract_rc(c, build)
        gate_spec(c, nl)
        jobs_list += [("dscrl", c.name, nl, t, out) for t in T_VALUES]
    names = {c.name: c.full_name.split("__", 1)[1] for c in cells}
    rows, failed, cpu = [], 0, 0.0
    from .liberty_run import _retryable
    with cf.ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futs = {pool.submit(_job, j): j for j in jobs_list}
        pending, retried = set(futs), set()
        results = []
        while pending:
            done, pending = cf.wait(pending, return_when=cf.FIRST_COMPLETED)
            for fut in done:
                try:
                    results.append(fut.result())
                except CellAuditError as exc:
                    j = futs[fut]
                    if _retryable(exc) and id(j) not in retried:   # timed out / killed: once more
                        retried.add(id(j))
                        print(f"warning: sweep: {exc}; running it again", file=sys.stderr)
                        nf = pool.submit(_job, j)
                        futs[nf] = j
                        pending.add(nf)
                        continue
                    print(f"error: sweep: {exc}", file=sys.stderr)
                    failed += 1
        for kind, short, t, got, secs in results:
            cpu += secs
            for cl, v in got.items():
                if kind == "dscrl":
                    e1, e2, hx, hxn = v
                    rows.append((names[short], "dscrl", t, cl, e1, e2, e1 + e2, min(hx, hxn) / VDL))
                else:
                    rows.append(("inv_1", "static RC", t, cl, "", "", v[0], ""))
                    rows.append((HD_INV, "static kit spice", t, cl, "", "", v[1], ""))
    if failed:
        return 1
    wall = time.monotonic() - t0
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)     # the pool's workers and their ngspice runs
    cpu_total = ru.ru_utime + ru.ru_stime
    rows.sort(key=lambda r: (r[1] != "dscrl", r[0], -r[2], r[3]))
    reports.mkdir(parents=True, exist_ok=True)
    path = reports / "cl_sweep.csv"
    with path.open("w", newline="") as fh:
        fh.write(f"# make sweep: {len(jobs_list)} ngspice runs, --jobs {jobs}{TASKSET_NOTE}, wall time "
                 f"{wall:.0f} s, CPU time {cpu_total:.0f} s, ngspice wall time summed over runs {cpu:.0f} s, load average at the "
                 f"end {os.getloadavg()[0]:.1f} (tt 25 C, VDD = VDH = 1.8 V, VDL = {VDL} V; "
                 f"DSCRL CL on X and on X_N)\n")
        w = csv.writer(fh)
        w.writerow(["cell", "kind", "T_ns", "period_ns", "f_MHz", "CL_pF", "E_PCH_fJ", "E_PCL_fJ",
                    "E_total_fJ", "swing_frac_VDL"])
        for name, kind, t, cl, e1, e2, tot, sw in rows:
            per = 8 * t
            w.writerow([name, kind, f"{t * 1e9:g}", f"{per * 1e9:g}", f"{1e-6 / per:.4f}", f"{cl:g}",
                        f"{e1 * 1e15:.4g}" if e1 != "" else "", f"{e2 * 1e15:.4g}" if e2 != "" else "",
                        f"{tot * 1e15:.4g}", f"{sw:.4f}" if sw != "" else ""])
    _plot(reports / "cl_sweep.png", rows)
    print(f"sweep: {path} ({len(rows)} rows), wall {wall:.0f} s")
    return 0


def read(path: Path) -> tuple[str, list[dict]]:
    """(comment line, rows) of reports/cl_sweep.csv."""
    lines = Path(path).read_text().splitlines()
    head = lines[0][2:] if lines and lines[0].startswith("#") else ""
    return head, list(csv.DictReader([l for l in lines if not l.startswith("#")]))


def _plot(path: Path, rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.6), dpi=80, sharey=True)
    for ax, t in zip(axes, T_VALUES):
        sel = [r for r in rows if r[2] == t]
        for name in sorted({r[0] for r in sel}):
            pts = sorted((r[3], r[6] * 1e12) for r in sel if r[0] == name)
            dscrl = name.startswith("dscrl")
            ax.plot([p[0] for p in pts], [p[1] for p in pts],
                    lw=0.8 if dscrl else 2.0, color=None if not dscrl else "0.6",
                    label=name if not dscrl else None, ls="-" if not dscrl else "--")
        ax.plot([], [], color="0.6", ls="--", lw=0.8, label="DSCRL cells (E_PCH + E_PCL)")
        ax.set_yscale("log")
        ax.set_title(f"T = {t * 1e9:g} ns (period {8 * t * 1e9:g} ns)", fontsize=9)
        ax.set_xlabel("CL (pF)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("energy per cycle (pJ)")
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="cellaudit.char.sweep", description=__doc__.splitlines()[0])
    ap.add_argument("--build", default="build")
    ap.add_argument("--out", default="build/sweep")
    ap.add_argument("--reports", default="reports")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--cells", default=None, help="glob over DSCRL cell folders (default dscrl_*)")
    ap.add_argument("--taskset-note", default="", help="how the run was pinned, for the CSV comment")
    a = ap.parse_args(argv)
    global TASKSET_NOTE
    TASKSET_NOTE = f", {a.taskset_note}" if a.taskset_note else ""
    try:
        return run(Path(a.build), Path(a.out).resolve(), Path(a.reports), a.jobs, a.cells)
    except CellAuditError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
