"""`make sweep`: energy per cycle against load, DSCRL cells beside static inverters.

CL = the paper's 20 steps 0.01, 0.05 .. 0.95 pF, at the typical operating point of
tech/sky130/operating_points.yaml (oppoints.dscrl_point), at every part length T of its
dscrl.t_values (the 4-phase period 8T; T = 30 ns: 240 ns, T = 4 ns: 32 ns):

  * every DSCRL cell (RC-extracted netlist, the build's one extraction) in the one DSCRL bench
    (dscrl_bench.characterise: phase-1 cell, CL on X and on X_N, inputs under the 'alternate'
    policy, E_PCH and E_PCL = net energy from the cell's own PCH / PCL source over two
    steady-state periods / 2, the output swing): the same deck as the Liberty's and phase 2's;
  * our static inv_1 (RC-extracted) and sky130_fd_sc_hd__inv_1 (the kit's spice netlist, read
    from $PDK_ROOT at run time), each on its own supply, driving CL at the same period: a square
    wave input (100 ps edges, half a period high: two output transitions a period), E = energy
    from the supply over two steady periods / 2. Two supplies: full swing (the typical corner's
    VDD) and equal swing (VDL, the DSCRL outputs' swing).

One ngspice run per (cell, T): the 20 loads are 20 transients in its .control block. Runs go in
a pool of `--jobs` processes. Writes reports/cl_sweep.csv (first line: a comment with the wall
time; swing_frac: a DSCRL cell's lower plateau maximum of X, X_N / VDL, a static inverter's
output excursion over the measured periods / its supply; swing_V: VDL or that supply) and
reports/cl_sweep.png.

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

from .. import library, oppoints
from ..errors import CellAuditError
from ..tools import ngspice
from ..tools.common import pdk_file
from . import clocks
from . import dscrl_bench as bench
from .dscrl_bench import subckt_ports

CL_PF = list(bench.CL_PAPER)
SETTLE = 2                      # periods before the two measured ones (static inverters)
HD_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
HD_INV = "sky130_fd_sc_hd__inv_1"
LIB = "splitclock_sc12t"
TASKSET_NOTE = ""               # set from --taskset-note (the Makefile's taskset)


def t_values() -> list[float]:
    return oppoints.dscrl_t_values()


def static_supplies() -> dict[str, float]:
    """{tag: V}: full swing (the typical corner's VDD) and equal swing (VDL)."""
    return {"full": oppoints.typical().vdd, "equal": oppoints.dscrl_point().vdl}


def static_deck(our_inv: Path, t: float, cls=CL_PF) -> str:
    """Both inverters at both supplies in one deck (each its own input and supply source)."""
    op = oppoints.dscrl_point(t=t)
    period = clocks.get_system(op.system).period(t)
    t_a = SETTLE * period
    t_b = t_a + 2 * period
    edge = 100e-12
    ours = f"{LIB}__inv_1"
    hd = pdk_file(HD_SPICE, HD_INV, "ngspice")
    lines = [f"* CL sweep static inverters T={t:g}", ngspice.model_line(op.model, "inv_1"),
             f".include {our_inv.resolve()}", f".include {hd}", f".temp {op.temp:g}"]
    caps, meas = [], []
    for sup, vdd in static_supplies().items():
        lines += [f"Vin_{sup} in_{sup} 0 pulse(0 {vdd:g} {period / 4:.6g} {edge:g} {edge:g} "
                  f"{period / 2 - edge:.6g} {period:.6g})"]
        for who, sub, path in (("o", ours, our_inv), ("h", HD_INV, hd)):
            tag = f"{who}_{sup}"
            lines.append(f"Vdd_{tag} vdd_{tag} 0 {vdd:g}")
            ports = subckt_ports(Path(path), sub)
            m = {"A": f"in_{sup}", "Y": f"y_{tag}", "VPWR": f"vdd_{tag}", "VPB": f"vdd_{tag}",
                 "VGND": "0", "VNB": "0"}
            lines += [f"X{tag} " + " ".join(m[p.upper()] for p in ports) + f" {sub}",
                      f"C{tag} y_{tag} 0 {cls[0]:g}p",
                      f"Bp_{tag} p_{tag} 0 V=-v(vdd_{tag})*i(Vdd_{tag})"]
            caps.append(f"c{tag}")
            meas += [f"meas tran e_{tag} integ v(p_{tag}) from={t_a:.6g} to={t_b:.6g}",
                     f"meas tran hi_{tag} max v(y_{tag}) from={t_a:.6g} to={t_b:.6g}",
                     f"meas tran lo_{tag} min v(y_{tag}) from={t_a:.6g} to={t_b:.6g}"]
    ctl = [".control", "set noaskquit", "foreach c " + " ".join(f"{c:g}p" for c in cls)]
    ctl += [f"alter {c} = $c" for c in caps]
    ctl += [f"tran {t / bench.STEPS_PER_PART:.4g} {t_b:.6g}"] + meas
    ctl += ["echo SWEEP $c " + " ".join(f"$&{m.split()[2]}" for m in meas), "destroy all",
            "end", "quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def _parse(out: str, n: int, what: str, log, width: int) -> dict[float, list[float]]:
    """{CL: [energy per period, output max, output min] per inverter}: the static deck's
    energies (two periods measured) halved."""
    got = {}
    for m in re.finditer(r"^SWEEP[ \t]+(\S+)p((?:[ \t]+\S+)+)[ \t]*$", out, re.M):
        try:
            v = [float(x) for x in m.group(2).split()]
            got[round(float(m.group(1)), 6)] = [x / 2 if k % 3 == 0 else x for k, x in enumerate(v)]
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
        spec = bench.cell_spec(library.discover(short)[0], netlist)
        t0 = time.monotonic()
        pts = bench.characterise(spec, work, oppoints.dscrl_point(t=t), CL_PF,
                                 name=f"sweep_{short}_T{t * 1e9:g}ns", timeout=3600,
                                 measures=("energy", "swing"))
        return kind, short, t, {p.cl_pf: p for p in pts}, time.monotonic() - t0
    text = static_deck(netlist, t)
    res = ngspice.run(text, work, f"sweep_{short}_T{t * 1e9:g}ns", cell="inv_1", timeout=3600)
    width = 3 * 2 * len(static_supplies())
    return kind, short, t, _parse(res.stdout, len(CL_PF), "inv_1", res.log_path, width), res.seconds


def run(build: Path, out: Path, reports: Path, jobs: int, pattern: str | None = None) -> int:
    from .liberty_run import extract_rc
    t0 = time.monotonic()
    cells = [c for c in library.discover(pattern or "dscrl_*")]
    inv = library.discover("inv_1")[0]
    jobs_list = [("static", "inv_1", extract_rc(inv, build), t, out) for t in t_values()]
    for c in cells:
        nl = extract_rc(c, build)
        bench.cell_spec(c, nl)           # ports and logic checked before any run
        jobs_list += [("dscrl", c.name, nl, t, out) for t in t_values()]
    op = oppoints.dscrl_point()
    sups = static_supplies()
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
                    rows.append((names[short], "dscrl", t, cl, v.e_pch, v.e_pcl, v.e_tot, v.reach, op.vdl))
                    continue
                k = 0
                for vdd in sups.values():        # the deck's order: per supply, ours then hd
                    for name, kind in (("inv_1", "static RC"), (HD_INV, "static kit spice")):
                        e, hi, lo = v[k:k + 3]   # swing: the output's excursion / its supply
                        rows.append((name, kind, t, cl, "", "", e, (hi - lo) / vdd, vdd))
                        k += 3
    if failed:
        return 1
    wall = time.monotonic() - t0
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)     # the pool's workers and their ngspice runs
    cpu_total = ru.ru_utime + ru.ru_stime
    rows.sort(key=lambda r: (r[1] != "dscrl", r[0], -r[8], -r[2], r[3]))
    reports.mkdir(parents=True, exist_ok=True)
    path = reports / "cl_sweep.csv"
    with path.open("w", newline="") as fh:
        fh.write(f"# make sweep: {len(jobs_list)} ngspice runs, --jobs {jobs}{TASKSET_NOTE}, wall time "
                 f"{wall:.0f} s, CPU time {cpu_total:.0f} s, ngspice wall time summed over runs {cpu:.0f} s, load average at the "
                 f"end {os.getloadavg()[0]:.1f} ({op.corner}, {op.temp:g} C, VDH = {op.vdh:g} V, "
                 f"VDL = {op.vdl:g} V, DSCRL VPWR = VPB = {op.vpwr:g} V; DSCRL CL on X and on X_N; "
                 f"static inverters at {', '.join(f'{v:g} V' for v in sups.values())})\n")
        w = csv.writer(fh)
        w.writerow(COLUMNS)
        for name, kind, t, cl, e1, e2, tot, sw, vsw in rows:
            per = clocks.get_system(op.system).period(t)
            w.writerow([name, kind, f"{t * 1e9:g}", f"{per * 1e9:g}", f"{1e-6 / per:.4f}", f"{cl:g}",
                        f"{e1 * 1e15:.4g}" if e1 != "" else "", f"{e2 * 1e15:.4g}" if e2 != "" else "",
                        f"{tot * 1e15:.4g}", f"{sw:.4f}" if sw != "" else "", f"{vsw:g}"])
    _plot(reports / "cl_sweep.png", rows)
    print(f"sweep: {path} ({len(rows)} rows), wall {wall:.0f} s")
    return 0


COLUMNS = ["cell", "kind", "T_ns", "period_ns", "f_MHz", "CL_pF", "E_PCH_fJ", "E_PCL_fJ",
           "E_total_fJ", "swing_frac", "swing_V"]


def read(path: Path) -> tuple[str, list[dict]]:
    """(comment line, rows) of reports/cl_sweep.csv."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise CellAuditError(f"{path}: cannot read ({exc.strerror}): run `make sweep`") from None
    head = lines[0][2:] if lines and lines[0].startswith("#") else ""
    body = [l for l in lines if not l.startswith("#")]
    have = next(csv.reader(body[:1]), [])
    if have != COLUMNS:
        missing = [c for c in COLUMNS if c not in have]
        raise CellAuditError(f"{path}: columns {have} are not those `make sweep` writes "
                             f"(missing {missing}): run `make sweep`")
    return head, list(csv.DictReader(body))


def _plot(path: Path, rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ts = t_values()
    fig, axes = plt.subplots(1, len(ts), figsize=(9, 3.6), dpi=80, sharey=True)
    for ax, t in zip(axes, ts):
        sel = [r for r in rows if r[2] == t]
        for name, vsw in sorted({(r[0], r[8]) for r in sel}):
            pts = sorted((r[3], r[6] * 1e12) for r in sel if (r[0], r[8]) == (name, vsw))
            dscrl = name.startswith("dscrl")
            ax.plot([p[0] for p in pts], [p[1] for p in pts],
                    lw=0.8 if dscrl else 2.0, color=None if not dscrl else "0.6",
                    label=f"{name} {vsw:g} V" if not dscrl else None, ls="-" if not dscrl else "--")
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
