"""Pre-layout sizing bench: each static cell's worst arc delay on its hand-written schematic
beside its sky130_fd_sc_hd peer's Liberty value, at the typical corner.

The common point: input slew SLEW_NS (20-80 %, an ideal ramp as the kit's `driver_waveform:
ramp`) and two loads per cell:
  fo4:   4 x the peer's largest input pin capacitance (its Liberty `capacitance`);
  drive: DRIVE_LOAD_PF x the drive strength in the cell name (_1 -> 10 fF, _8 -> 80 fF).
The hd value is its NLDM table (cell_rise / cell_fall) interpolated bilinearly at that point.

The arcs are found, not listed: the function test's steps (char/static_func.py: the input
hypercube walk of a combinational cell, the clock/data cycles of a sequential one) run through
the Verilog model; every step that changes one input and flips an output is an event of arc
(input, output, output edge). Our delay of an arc is the worst of its events (every sensitising
side-input vector); the hd delay of that arc is the worst of the peer's timing groups with that
related pin (every `when`, rising_edge, clear, preset). A cell's figure is its worst arc against
the peer's worst over the same arcs; ratio = ours / hd, goal within +-TOLERANCE.
Input capacitance: the charge the input source delivers over INTEG_NS after the pin's first
rising edge, / VDD (Miller effect included), beside the peer's `capacitance`."""
from __future__ import annotations

import argparse
import bisect
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import library, oppoints, unmet
from ..errors import CellAuditError
from ..tech import ROOT
from ..tools import ngspice
from ..views import liberty_read
from . import static_func as sf

SLEW_NS = 0.06
SLEW_LO, SLEW_HI = 0.2, 0.8          # the kit's slew thresholds (its Liberty header)
DRIVE_LOAD_PF = 0.010
TOLERANCE = 0.15
INTEG_NS = 0.5
HD_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
HD_PREFIX = "sky130_fd_sc_hd__"
HD_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


@dataclass
class HdCell:
    caps: dict[str, float]                      # input pin -> capacitance (pF)
    arcs: dict[tuple[str, str, str], list[dict]] = field(default_factory=dict)
    # (related pin, output pin, 'rise'|'fall') -> NLDM tables (index_1 slew ns, index_2 load pF)


def _table(body: str) -> dict:
    nums = liberty_read._NUMS
    i1 = [float(v) for v in nums.findall(re.search(r"index_1\s*\(([^)]*)\)", body).group(1))]
    i2 = [float(v) for v in nums.findall(re.search(r"index_2\s*\(([^)]*)\)", body).group(1))]
    vals = [float(v) for v in nums.findall(re.search(r"values\s*\((.*)\)", body, re.S).group(1))]
    return {"index_1": i1, "index_2": i2, "values": [vals[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]}


class HdLibrary:
    """The peer cells of the kit's Liberty, read on demand (the file is 12 MB)."""

    def __init__(self, path: Path):
        try:
            self.text = Path(path).read_text()
        except OSError as exc:
            raise CellAuditError(f"{path}: cannot read the kit's Liberty ({exc.strerror})") from None
        self.path = path
        self.starts = {m.group(1): m.start() for m in re.finditer(r'\bcell\s*\(\s*"([^"]+)"\s*\)', self.text)}

    def cell(self, name: str) -> HdCell | None:
        if name not in self.starts:
            return None
        try:
            body, _ = liberty_read._block(self.text, self.starts[name])
            hd = HdCell({})
            for pin, pbody in liberty_read._groups(body, "pin"):
                if re.search(r'direction\s*:\s*"?input', pbody):
                    m = re.search(r"\bcapacitance\s*:\s*([-+.\deE]+)", pbody)
                    hd.caps[pin] = float(m.group(1)) if m else 0.0
                for _, tbody in liberty_read._groups(pbody, "timing"):
                    rel = re.search(r'related_pin\s*:\s*"([^"]+)"', tbody).group(1)
                    for kind, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
                        for _, kb in liberty_read._groups(tbody, kind):
                            hd.arcs.setdefault((rel, pin, edge), []).append(_table(kb))
        except (AttributeError, ValueError) as exc:
            raise CellAuditError(f"{self.path}: cell {name}: cannot read its tables ({exc})") from None
        return hd


def _interp1(xs: list[float], x: float) -> tuple[int, float]:
    k = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    return k, (x - xs[k]) / (xs[k + 1] - xs[k])


def interpolate(table: dict, slew: float, load: float) -> float:
    """Bilinear interpolation (linear extrapolation past the table's edges)."""
    i, a = _interp1(table["index_1"], slew)
    j, b = _interp1(table["index_2"], load)
    v = table["values"]
    return ((1 - a) * (1 - b) * v[i][j] + a * (1 - b) * v[i + 1][j]
            + (1 - a) * b * v[i][j + 1] + a * b * v[i + 1][j + 1])


def drive_of(cell: library.CellSpec) -> int:
    m = re.search(r"_(\d+)$", cell.spec.get("cell", cell.name))
    if not m:
        raise CellAuditError(f"{cell.folder}: no drive strength (_N) in the cell name")
    return int(m.group(1))


@dataclass
class Event:
    step: int
    pin: str
    pin_rises: bool
    out: str
    out_rises: bool


def events(cell: library.CellSpec, steps, expect) -> list[Event]:
    """Steps that change one input and flip an output (both levels known in the model)."""
    out = []
    for k in range(1, len(steps)):
        changed = [p for p in steps[k] if steps[k][p] != steps[k - 1][p]]
        if len(changed) != 1:
            continue
        for o, v in expect[k].items():
            was = expect[k - 1][o]
            if {was, v} == {"0", "1"}:
                out.append(Event(k, changed[0], bool(steps[k][changed[0]]), o, v == "1"))
    return out


@dataclass
class Sized:
    cell: str
    peer: str
    cin: dict[str, tuple[float, float]]               # pin -> (ours fF, hd fF)
    points: dict[str, tuple[float, float, float, str]]  # point -> (load fF, hd ps, ours ps, worst arc)
    seconds: float
    kit: dict[str, float] | None = None   # point -> the kit's netlist in this bench (ps), worst same arcs

    def ratio(self, point: str) -> float:
        _, hd, ours, _ = self.points[point]
        return ours / hd

    @property
    def ok(self) -> bool:
        return all(abs(self.ratio(p) - 1) <= TOLERANCE for p in self.points)

    @property
    def kit_ok(self) -> bool:
        return bool(self.kit) and all(abs(self.points[p][2] / self.kit[p] - 1) <= TOLERANCE for p in self.points)


def kit_wrapper(cell: library.CellSpec, work: Path) -> Path:
    """A netlist holding `.subckt <our cell>` with our port order around the kit's own pre-layout
    netlist of the peer (same pin names): runs the peer through the very same bench."""
    from ..tools import netgen
    peer = HD_PREFIX + cell.spec.get("cell", cell.name)
    kit = ngspice.pdk_file(HD_SPICE, cell.full_name, "sizing")
    kit_ports, _ = netgen.subckt_body(kit, peer)
    ours = library.pin_order(cell)
    if set(kit_ports) != set(ours):
        raise CellAuditError(f"{cell.full_name}: sizing: kit netlist {peer} ports {kit_ports} are not ours {ours}")
    work.mkdir(parents=True, exist_ok=True)
    path = work / "kit_peer.spice"
    path.write_text(f".include {kit}\n.subckt {cell.full_name} {' '.join(ours)}\n"
                    f"xpeer {' '.join(kit_ports)} {peer}\n.ends\n")
    return path


def size_cell(cell: library.CellSpec, hd: HdCell, corner: oppoints.Corner, work: Path,
              netlist: Path | None = None) -> Sized:
    """The cell's schematic (or `netlist`) against the peer's Liberty tables."""
    t0 = time.monotonic()
    steps = sf.steps_of(cell)
    expect = sf.verilog_expect(cell, steps, work / "verilog")
    evs = events(cell, steps, expect)
    if not evs:
        raise CellAuditError(f"{cell.full_name}: sizing: no input change flips an output")
    loads = {"fo4": 4 * max(hd.caps.values()), "drive": DRIVE_LOAD_PF * drive_of(cell)}
    edge = SLEW_NS * 1e-9 / (SLEW_HI - SLEW_LO)
    lines = sf.stimulus_deck(cell, netlist or cell.schematic, corner, steps, edge, [v * 1e-12 for v in loads.values()])
    lines.append(f".tran 2p {len(steps) * sf.HOLD:.6g}")
    half = corner.vdd / 2
    names = []
    for n, e in enumerate(evs):
        td = e.step * sf.HOLD - 1e-12
        for li in range(len(loads)):
            name = f"d_{n}_{li}"
            names.append(name)
            lines.append(f".meas tran {name} trig v(in_{e.pin.lower()}) val={half} td={td:.6g} "
                         f"{'rise' if e.pin_rises else 'fall'}=1 targ v(out_{e.out.lower()}_{li}) val={half} "
                         f"td={td:.6g} {'rise' if e.out_rises else 'fall'}=1")
    cin_meas = {}
    for p in hd.caps:
        first = next((k for k in range(1, len(steps)) if steps[k].get(p) == 1 and steps[k - 1].get(p) == 0), None)
        if first is not None:
            t = first * sf.HOLD
            cin_meas[p] = f"q_{p.lower()}"
            lines.append(f".meas tran q_{p.lower()} integ i(v{p.lower()}) from={t:.6g} to={t + INTEG_NS * 1e-9:.6g}")
    lines.append(".end")
    res = ngspice.run("\n".join(lines) + "\n", work, "sizing", cell=cell.full_name,
                      required=names + list(cin_meas.values()), timeout=600)
    points = {}
    for li, (point, load) in enumerate(loads.items()):
        ours: dict[tuple, float] = {}
        for n, e in enumerate(evs):
            key = (e.pin, e.out, "rise" if e.out_rises else "fall")
            ours[key] = max(ours.get(key, 0.0), res.measures[f"d_{n}_{li}"] * 1e12)
        common = [k for k in ours if k in hd.arcs]
        if not common:
            raise CellAuditError(f"{cell.full_name}: sizing: no arc shared with the hd peer "
                                 f"(ours: {sorted(ours)})")
        hd_ps = {k: max(interpolate(t, SLEW_NS, load) for t in hd.arcs[k]) * 1e3 for k in common}
        worst = max(common, key=lambda k: ours[k])
        points[point] = (load * 1e3, max(hd_ps.values()), ours[worst], f"{worst[0]}->{worst[1]} {worst[2]}")
    cin = {p: (abs(res.measures[q]) / corner.vdd / len(loads) * 1e15, hd.caps[p] * 1e3)
           for p, q in cin_meas.items()}
    return Sized(cell.full_name, HD_PREFIX + cell.spec.get("cell", cell.name), cin, points,
                 time.monotonic() - t0)


def sizable_cells(pattern: str | None = None) -> list[library.CellSpec]:
    """Static cells with logic: cells/*/cell.yaml (kind static) and the layout.yaml cells."""
    import fnmatch
    out = {}
    for c in library.discover(pattern):
        if not c.name.startswith("dscrl") and sf.has_logic(c) and sf.signal_pins(c)[0]:
            out[c.name] = c
    for path in sorted((ROOT / "cells").glob("*/cell.yaml")):
        if pattern and not fnmatch.fnmatch(path.parent.name, pattern):
            continue
        c = library.read_cell(path.parent)
        if c.spec.get("kind") == "static" and sf.has_logic(c):
            out[c.name] = c
    return [out[k] for k in sorted(out)]


def report(rows: list[Sized], failed: list[str], corner: oppoints.Corner, seconds: float, jobs: int) -> str:
    n_ok = sum(r.ok for r in rows)
    lines = ["# Pre-layout sizing against sky130_fd_sc_hd", "",
             f"Written by `make sizing` (char/sizing.py): every static cell's hand-written schematic in "
             f"ngspice at {corner.name}, beside its hd peer. Input slew {SLEW_NS} ns (20-80 %, ramp); "
             f"loads: fo4 = 4 x the peer's largest input capacitance, drive = {DRIVE_LOAD_PF * 1e3:g} fF "
             f"x drive strength. Delay = the worst arc (every sensitising vector, both output edges).",
             "", "- hd: the peer's Liberty ($PDK_ROOT/" + HD_LIB.format(corner=corner.name) + "), "
             "interpolated; ours/hd is the goal figure (+-" + f"{TOLERANCE:.0%}" + ", column `within`).",
             f"- kit: the peer's own pre-layout netlist ($PDK_ROOT/{HD_SPICE}) in this same bench: "
             "kit/hd is the bench's offset from the kit's tables (their layout parasitics, their "
             "characteriser), ours/kit compares schematics like for like.",
             f"- C_in: ours (charge over {INTEG_NS} ns after a rising edge / VDD) / hd `capacitance`, "
             "at the peer's largest input pin.", "",
             f"{n_ok} of {len(rows)} cells within +-{TOLERANCE:.0%} of hd at both loads; "
             f"{sum(r.kit_ok for r in rows)} of {len(rows)} within +-{TOLERANCE:.0%} of the kit's netlist "
             f"in this bench; {len(failed)} failed to simulate. {seconds:.0f} s wall on {jobs} jobs.", "",
             "| cell | C_in fF ours / hd | load fF fo4 / drive | hd ps fo4 / drive | kit ps | ours ps | "
             "ours/hd | ours/kit | worst arc (drive) | within |",
             "|---|---|---|---|---|---|---|---|---|---|"]

    def pair(vals, fmt):
        return " / ".join(format(v, fmt) for v in vals)
    for r in rows:
        pin = max(r.cin, key=lambda p: r.cin[p][1]) if r.cin else None
        cin = f"{r.cin[pin][0]:.2f} / {r.cin[pin][1]:.2f}" if pin else "-"
        pts = ("fo4", "drive")
        kit = pair([r.kit[p] for p in pts], ".0f") if r.kit else "-"
        vs_kit = pair([r.points[p][2] / r.kit[p] for p in pts], ".2f") if r.kit else "-"
        lines.append(f"| {r.cell.split('__')[1]} | {cin} | {pair([r.points[p][0] for p in pts], '.1f')} | "
                     f"{pair([r.points[p][1] for p in pts], '.0f')} | {kit} | "
                     f"{pair([r.points[p][2] for p in pts], '.0f')} | {pair([r.ratio(p) for p in pts], '.2f')} | "
                     f"{vs_kit} | {r.points['drive'][3]} | {'yes' if r.ok else '**no**'} |")
    for f in failed:
        lines.append(f"\nFailed: {f}")
    return "\n".join(lines) + "\n"


UNMET_SOURCE = "make sizing"


def unmet_rows(rows: list[Sized], report: Path) -> list[unmet.Row]:
    """The goal of docs/spec.md section 9 (prelayout delay): every cell within TOLERANCE of hd at
    both loads; one row naming the cells that miss it."""
    miss = [r.cell.split("__")[1] for r in rows if not r.ok]
    if not miss:
        return []
    return [unmet.Row("static cells: pre-layout worst-arc delay against the hd peer at fo4 and drive "
                      "loads", f"within +-{TOLERANCE:.0%}", f"{len(miss)} of {len(rows)} cells miss: "
                      + ", ".join(miss), report.as_posix())]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Pre-layout sizing bench: worst arc delay of each static "
                                 "cell's schematic beside its sky130_fd_sc_hd peer (tt Liberty).")
    ap.add_argument("--cells", default=None, help="glob over cell folder names (default: every static cell with logic)")
    ap.add_argument("--out", type=Path, default=Path("build/sizing"), help="work directory (default: build/sizing)")
    ap.add_argument("--report", type=Path, default=None,
                    help="markdown report to write (default: none, print the table)")
    ap.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs (default: 2)")
    ap.add_argument("--no-kit", action="store_true",
                    help="skip the kit netlist column (default: run each peer's kit netlist in the same bench)")
    args = ap.parse_args(argv)
    try:
        corner = oppoints.typical()
        hd_lib = HdLibrary(ngspice.pdk_file(HD_LIB.format(corner=corner.name), "-", "sizing"))
        cells = sizable_cells(args.cells)
    except CellAuditError as exc:
        print(f"error: sizing: {exc}", file=sys.stderr)
        return 2
    t0 = time.monotonic()
    rows, failed = [], []

    def one(cell):
        hd = hd_lib.cell(HD_PREFIX + cell.spec.get("cell", cell.name))
        if hd is None:
            return None
        r = size_cell(cell, hd, corner, args.out / cell.name)
        if not args.no_kit:
            kw = args.out / cell.name / "kit"
            k = size_cell(cell, hd, corner, kw, kit_wrapper(cell, kw))
            r.kit = {p: v[2] for p, v in k.points.items()}
        return r
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {c.name: pool.submit(one, c) for c in cells}
        for name, fut in futures.items():
            try:
                r = fut.result()
            except CellAuditError as exc:
                failed.append(str(exc))
                print(f"error: {exc}", file=sys.stderr)
                continue
            if r is not None:
                rows.append(r)
                print(f"{name}: " + ", ".join(f"{p} {r.ratio(p):.2f} ({v[2]:.1f}/{v[1]:.1f} ps, kit "
                                             f"{r.kit[p] / v[1] if r.kit else 0:.2f})"
                                             for p, v in r.points.items()) + f" {r.points['drive'][3]} {r.seconds:.0f} s", flush=True)
    text = report(rows, failed, corner, time.monotonic() - t0, args.jobs)
    if args.report:
        tmp = args.report.with_suffix(".tmp")
        tmp.write_text(text)
        os.replace(tmp, args.report)
        if not args.cells:          # the whole set measured: its misses are UNMET.md's rows
            unmet.record(UNMET_SOURCE, unmet_rows(rows, args.report))
    else:
        print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
