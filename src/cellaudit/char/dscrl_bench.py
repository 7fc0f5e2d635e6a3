"""ngspice benches for dual-rail DSCRL gates, on ANY netlist file + subckt name.

A gate is described by `GateSpec`: the netlist (hand-written schematic now, the RC-extracted
netlist later: same ports), the subckt name, the true-rail input names (each has a complement
`<name>_N`), and the truth function of X (X_N is its complement). Ports are matched by name
from the `.subckt` line, so port order in the file does not matter. The bench is generic over
N inputs: AND2/OR2/XOR2/MUX2/MAJ3 reuse it unchanged.

Benches (each batches all its points into one ngspice run where it can):
  * measure_vtn():   Vtn of the N3/N4 pass device with body effect, at given source voltages.
  * vdl_sweep():     highest VDL at which the outputs still track PCL, over CL.
  * function_test(): every input value (all ordered pairs of consecutive values), several
                     cycles, outputs checked against the truth function and the stated swing.
  * energy():        E_PCH and E_PCL per cycle (integral of v*i of each clock source).

Conventions: the cell under test is a phase-1 cell of the chosen clock system (PCH1/PCL1);
its inputs are driven as a previous-phase (PCL2 in the 4-phase clock) cell's outputs would be:
PCL2-shaped pulses of amplitude VDL gated by the data. VPWR = VPB = 1.8 V, VGND = VNB = 0.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Sequence

from ..errors import CellAuditError
from ..tools import ngspice
from . import clocks

VDH = 1.8
VPWR = 1.8
# Stated output swing (the pass mark of every function test): see reports/dscrl_buf_sim.md.
SWING_HIGH_FRAC = 0.90     # an output that should be 1 reaches >= 90 % of VDL on the PCL plateau
SWING_LOW_V = 0.10         # an output that should be 0 stays <= 100 mV over the whole PCL pulse
TRACK_FRAC = 0.95          # VDL-sweep criterion: >= 95 % of VDL on the PCL plateau
CL_PAPER = [0.01] + [round(0.05 * k, 2) for k in range(1, 20)]   # 0.01, 0.05 .. 0.95 pF
TEMPS = {"tt": 27.0, "ss": 100.0, "ff": -40.0, "sf": 27.0, "fs": 27.0}
REQUIRED_PORTS = ("X", "X_N", "PCH", "PCL", "VPWR", "VGND", "VPB", "VNB")


@dataclass
class GateSpec:
    netlist: Path
    subckt: str
    inputs: Sequence[str]                 # true rails; complements are <name>_N
    func: Callable[..., bool]             # X = func(*input_bits)
    ports: list[str] = field(default_factory=list)

    def __post_init__(self):
        self.netlist = Path(self.netlist)
        self.ports = subckt_ports(self.netlist, self.subckt)
        want = set(REQUIRED_PORTS) | set(self.inputs) | {f"{i}_N" for i in self.inputs}
        have = {p.upper() for p in self.ports}
        missing = sorted(p for p in want if p.upper() not in have)
        extra = sorted(p for p in self.ports if p.upper() not in {w.upper() for w in want})
        if missing or extra:
            raise CellAuditError(f"{self.subckt}: {self.netlist}: ports do not match the gate spec "
                                 f"(missing {missing}, unexpected {extra})")

    @property
    def cell(self) -> str:
        return self.subckt


def subckt_ports(netlist: Path, subckt: str) -> list[str]:
    try:
        text = Path(netlist).read_text()
    except OSError as exc:
        raise CellAuditError(f"{subckt}: cannot read netlist {netlist}: {exc.strerror}") from None
    text = re.sub(r"\n\+", " ", text)          # join continuation lines
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == subckt.lower():
            return [t for t in tok[2:] if "=" not in t]
    raise CellAuditError(f"{subckt}: no .subckt {subckt} in {netlist}")


def instance(spec: GateSpec, name: str, nodes: dict[str, str]) -> str:
    """`X<name> <nodes in the subckt's port order> <subckt>`; nodes maps port name -> net."""
    up = {k.upper(): v for k, v in nodes.items()}
    return f"X{name} " + " ".join(up[p.upper()] for p in spec.ports) + f" {spec.subckt}"


def _header(spec: GateSpec, corner: str, title: str, reltol: float = 1e-3) -> list[str]:
    return [f"* {title}: {spec.subckt} from {spec.netlist.name}, corner {corner}",
            ngspice.model_line(corner, spec.cell),
            f".include {spec.netlist.resolve()}",
            f".temp {TEMPS[corner]:g}",
            f".option method=gear reltol={reltol:g}",
            ".option rshunt=1e12",   # a cut (floating) node simulates, and fails, not aborts
            f"Vvpwr vpwr 0 {VPWR}"]


def _combos(n: int) -> list[tuple[bool, ...]]:
    return [tuple(bool(b) for b in c) for c in itertools.product((0, 1), repeat=n)]


def sequence_all_pairs(n: int) -> list[tuple[bool, ...]]:
    """Input values so that every value follows every value (incl. itself) once: a de Bruijn
    sequence of order 2 over the 2^n values (plus the first value again to close it)."""
    vals = _combos(n)
    k = len(vals)
    # de Bruijn B(k, 2) by the standard Lyndon-word construction
    a = [0] * (k * 2)
    seq: list[int] = []

    def db(t, p):
        if t > 2:
            if 2 % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    seq.append(seq[0])
    return [vals[i] for i in seq]


def _input_sources(spec: GateSpec, system: str, t: float, vdl: float,
                   seq: Sequence[tuple[bool, ...]], suffix: str = "") -> tuple[list[str], dict]:
    lines, nodes = [], {}
    for k, name in enumerate(spec.inputs):
        bits = [v[k] for v in seq]
        for rail, b in ((name, bits), (f"{name}_N", [not x for x in bits])):
            net = f"in_{rail.lower()}{suffix}"
            lines.append(f"V{net} {net} 0 {clocks.data_pwl(system, 1, t, vdl, b)}")
            nodes[rail] = net
    return lines, nodes


# ---------------------------------------------------------------------------------- Vtn
def measure_vtn(work_dir: Path, vsb: Sequence[float], corner: str = "tt", w: float = 1.0,
                l: float = 0.15, icc_per_sq: float = 100e-9, vds: float = 0.05,
                cell: str = "dscrl") -> dict[float, float]:
    """Constant-current threshold of sky130_fd_pr__nfet_01v8 (W/L of N3/N4) with body effect:
    source at Vsb, body at 0, drain at Vsb + vds; Vtn = the Vgs at which Id = icc*W/L.
    One DC sweep of Vgs, every Vsb point a separate device in the same run."""
    lines = [f"* Vtn by constant current {icc_per_sq:g} A*W/L, Vds={vds} V",
             ngspice.model_line(corner, cell), f".temp {TEMPS[corner]:g}", "Vgs vgs 0 0"]
    icc = icc_per_sq * w / l
    for i, vs in enumerate(vsb):
        lines += [f"Vs{i} s{i} 0 {vs:g}", f"Vd{i} d{i} 0 {vs + vds:g}",
                  f"Eg{i} g{i} s{i} vgs 0 1",
                  f"XM{i} d{i} g{i} s{i} 0 sky130_fd_pr__nfet_01v8 w={w:g} l={l:g}",
                  f".measure dc vt{i} find v(vgs) when i(Vd{i})=-{icc:g} cross=1"]
    lines += [".dc Vgs 0 1.8 0.002", ".end"]
    res = ngspice.run("\n".join(lines) + "\n", work_dir, f"vtn_{corner}", cell=cell,
                      required=[f"vt{i}" for i in range(len(vsb))], timeout=120)
    return {vs: res.measures[f"vt{i}"] for i, vs in enumerate(vsb)}


# ---------------------------------------------------------------------------- VDL sweep
@dataclass
class SweepPoint:
    vdl: float
    cl_pf: float
    x_high: float      # plateau max of X in a cycle where X = 1
    xn_high: float     # plateau max of X_N in a cycle where X_N = 1

    @property
    def reach(self) -> float:
        return min(self.x_high, self.xn_high) / self.vdl


def _one_and_zero(spec: GateSpec) -> tuple[tuple[bool, ...], tuple[bool, ...]]:
    vals = _combos(len(spec.inputs))
    ones = [v for v in vals if spec.func(*v)]
    zeros = [v for v in vals if not spec.func(*v)]
    if not ones or not zeros:
        raise CellAuditError(f"{spec.cell}: truth function is constant")
    return ones[0], zeros[0]


def _sweep_deck(spec: GateSpec, vdls: Sequence[float], cls_pf: Sequence[float], t: float,
                corner: str, system: str) -> tuple[str, float]:
    """One deck, one cell copy; a .control loop alters VDL (a DC source scaling unit-amplitude
    PCL and input waveforms through B sources) and CL, one transient per point, and echoes
    `SWEEP <vdl> <cl> <x_high> <xn_high>`. Model load is paid once per deck."""
    one, zero = _one_and_zero(spec)
    seq = [one, zero, one, zero]
    off = clocks.sample_offset(system, 1)
    cycles = len(seq) + off
    lines = _header(spec, corner, f"VDL sweep T={t:g}")
    for l in clocks.source_lines(system, t, VDH, 1.0, cycles):
        if l.startswith("Vpch1 "):
            lines.append(l)
        elif l.startswith("Vpcl1 "):
            lines += ["Vupcl1 u_pcl1 " + l.split(" ", 2)[2], "Bpcl1 pcl1 0 V=v(vdl)*v(u_pcl1)"]
    src, innodes = _input_sources(spec, system, t, 1.0, seq)
    for l in src:
        name, net, rest = l.split(" ", 2)
        lines += [f"Vu{net} u_{net} {rest}", f"B{net} {net} 0 V=v(vdl)*v(u_{net})"]
    lines.append(f"Vvdl vdl 0 {vdls[0]:g}")
    nodes = dict(innodes, X="x", X_N="xn", PCH="pch1", PCL="pcl1", VPWR="vpwr", VGND="0",
                 VPB="vpwr", VNB="0")
    lines += [instance(spec, "dut", nodes), f"Cx x 0 {cls_pf[0]:g}p", f"Cxn xn 0 {cls_pf[0]:g}p"]
    w1 = clocks.evaluation_window(system, 1, t, 2 + off)   # last X=1 cycle (steady state)
    w0 = clocks.evaluation_window(system, 1, t, 3 + off)   # last X=0 cycle
    lines += [".control", "set noaskquit",
              "foreach v " + " ".join(f"{v:g}" for v in vdls),
              "alter vvdl dc = $v",
              "foreach c " + " ".join(f"{c:g}p" for c in cls_pf),
              "alter cx = $c", "alter cxn = $c",
              f"tran {t / 200:.4g} {w0[3]:.6g}",
              f"meas tran xh max v(x) from={w1[1]:.6g} to={w1[2]:.6g}",
              f"meas tran xnh max v(xn) from={w0[1]:.6g} to={w0[2]:.6g}",
              "echo SWEEP $v $c $&xh $&xnh",
              "destroy all", "end", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n", w0[3]


def vdl_sweep(spec: GateSpec, work_dir: Path, vdls: Sequence[float], cls_pf: Sequence[float],
              t: float, corner: str = "tt", system: str = "4phase", jobs: int = 4,
              name: str | None = None) -> tuple[list[SweepPoint], float]:
    """All (VDL, CL) points, one transient each inside .control loops; the VDL list is split
    over `jobs` ngspice runs in parallel. Returns the points and the wall time."""
    import time
    from concurrent.futures import ThreadPoolExecutor
    name = name or f"vdl_sweep_{spec.cell}_{corner}_T{t * 1e9:g}ns"
    jobs = max(1, min(jobs, len(vdls)))
    chunks = [list(vdls[i::jobs]) for i in range(jobs)]

    def one(k):
        deck, _ = _sweep_deck(spec, chunks[k], cls_pf, t, corner, system)
        res = ngspice.run(deck, work_dir, f"{name}_{k}", cell=spec.cell, timeout=1800)
        got = {}
        for m in re.finditer(r"^SWEEP\s+(\S+)\s+(\S+)p\s+(\S+)\s+(\S+)\s*$", res.stdout, re.M):
            try:
                got[(round(float(m.group(1)), 6), round(float(m.group(2)), 6))] = (
                    float(m.group(3)), float(m.group(4)))
            except ValueError:
                raise CellAuditError(f"{spec.cell}: ngspice: sweep measure failed at VDL={m.group(1)} "
                                     f"CL={m.group(2)}p (log: {res.log_path})") from None
        want = [(round(v, 6), round(c, 6)) for v in chunks[k] for c in cls_pf]
        if any(w not in got for w in want):
            raise CellAuditError(f"{spec.cell}: ngspice: sweep results missing (log: {res.log_path})")
        return got

    t0 = time.monotonic()
    with ThreadPoolExecutor(jobs) as ex:
        parts = list(ex.map(one, range(jobs)))
    secs = time.monotonic() - t0
    got = {k: v for part in parts for k, v in part.items()}
    pts = [SweepPoint(v, c, *got[(round(v, 6), round(c, 6))]) for v in vdls for c in cls_pf]
    return pts, secs


def choose_vdl(points: Sequence[SweepPoint], vtn: dict[float, float], vdh: float = VDH,
               frac: float = TRACK_FRAC) -> float | None:
    """Highest VDL whose every CL point reaches frac*VDL and with VDH > VDL + Vtn(VDL), taken
    from the first contiguous run of passing VDLs counted from the lowest passing one (VDL that
    is too low fails too: the inputs, which swing to VDL, must turn N1/N2 on)."""
    by_vdl: dict[float, list[SweepPoint]] = {}
    for p in points:
        by_vdl.setdefault(p.vdl, []).append(p)
    best = None
    for vdl in sorted(by_vdl):
        ok = all(p.reach >= frac for p in by_vdl[vdl])
        vt = vtn.get(vdl)
        if vt is not None and not vdh > vdl + vt:
            ok = False
        if ok:
            best = vdl
        elif best is not None:
            break
    return best


# ----------------------------------------------------------------------- function test
@dataclass
class CycleCheck:
    cycle: int
    inputs: tuple[bool, ...]
    output: str
    expect: bool
    value: float        # plateau max (expect 1) or pulse-window max (expect 0)
    ok: bool


@dataclass
class FunctionResult:
    cell: str
    corner: str
    vdl: float
    checks: list[CycleCheck]
    seconds: float

    @property
    def passed(self) -> bool:
        return bool(self.checks) and all(c.ok for c in self.checks)

    def failures(self) -> list[CycleCheck]:
        return [c for c in self.checks if not c.ok]

    def summary(self) -> str:
        hi = [c.value for c in self.checks if c.expect]
        lo = [c.value for c in self.checks if not c.expect]
        return (f"{self.cell} {self.corner} VDL={self.vdl:g}: {'PASS' if self.passed else 'FAIL'} "
                f"({len(self.checks) - len(self.failures())}/{len(self.checks)} checks; "
                f"min high {min(hi) / self.vdl * 100:.1f}% VDL, max low {max(lo) * 1e3:.1f} mV)")


def function_test(spec: GateSpec, work_dir: Path, vdl: float, t: float, cl_pf: float = 0.1,
                  corner: str = "tt", system: str = "4phase", repeat: int = 1,
                  high_frac: float = SWING_HIGH_FRAC, low_v: float = SWING_LOW_V,
                  name: str | None = None,
                  seq: Sequence[tuple[bool, ...]] | None = None) -> FunctionResult:
    """Drive every ordered pair of input values (de Bruijn order), `repeat` times, and check
    X = func(inputs), X_N = not X in every evaluation cycle against the stated swing.
    `seq` replaces the de Bruijn order by a given input sequence (then `repeat` times)."""
    seq = list(seq or sequence_all_pairs(len(spec.inputs))) * repeat
    off = clocks.sample_offset(system, 1)
    cycles = len(seq) + off
    lines = _header(spec, corner, f"function test T={t:g} VDL={vdl:g}")
    lines += [l for l in clocks.source_lines(system, t, VDH, vdl, cycles) if l[1:5].lower() in ("pch1", "pcl1")]
    src, innodes = _input_sources(spec, system, t, vdl, seq)
    lines += src
    nodes = dict(innodes, X="x", X_N="xn", PCH="pch1", PCL="pcl1", VPWR="vpwr", VGND="0",
                 VPB="vpwr", VNB="0")
    lines += [instance(spec, "dut", nodes), f"Cx x 0 {cl_pf:g}p", f"Cxn xn 0 {cl_pf:g}p"]
    plan = []
    for c, v in enumerate(seq):
        w = clocks.evaluation_window(system, 1, t, c + off)
        exp = bool(spec.func(*v))
        for out, net, e in (("X", "x", exp), ("X_N", "xn", not exp)):
            m = f"{net}_{c}"
            if e:
                lines.append(f".measure tran {m} max v({net}) from={w[1]:.6g} to={w[2]:.6g}")
            else:
                lines.append(f".measure tran {m} max v({net}) from={w[0]:.6g} to={w[3]:.6g}")
            plan.append((c, v, out, e, m))
    stop = clocks.evaluation_window(system, 1, t, len(seq) - 1 + off)[3]
    lines += [f".tran {t / 200:.4g} {stop:.6g}", ".end"]
    res = ngspice.run("\n".join(lines) + "\n", work_dir,
                      name or f"func_{spec.cell}_{corner}", cell=spec.cell,
                      required=[p[4] for p in plan], timeout=600)
    checks = []
    for c, v, out, e, m in plan:
        val = res.measures[m]
        ok = val >= high_frac * vdl if e else val <= low_v
        checks.append(CycleCheck(c, v, out, e, val, ok))
    return FunctionResult(spec.cell, corner, vdl, checks, res.seconds)


# ------------------------------------------------------------------------------ energy
@dataclass
class EnergyResult:
    cell: str
    t: float
    cl_pf: float
    vdl: float
    corner: str
    e_pch: float     # J per cycle, net energy taken from the PCH source
    e_pcl: float


def energy(specs: Sequence[GateSpec], work_dir: Path, vdl: float, t: float, cl_pf: float = 0.1,
           corner: str = "tt", system: str = "4phase", cycles_settle: int = 3,
           name: str | None = None) -> list[EnergyResult]:
    """E_PCH and E_PCL per cycle of each cell (own PCH/PCL sources per cell, same run).
    Inputs alternate between a value with X=1 and one with X=0 every cycle (each cycle
    discharges the node left at |Vtp|): energy = integral of v*i of the source over two
    steady-state periods (one of each value) / 2."""
    sys_ = clocks.get_system(system)
    period = sys_.period(t)
    off = clocks.sample_offset(system, 1)
    lines = [f"* energy T={t:g} VDL={vdl:g} CL={cl_pf:g}p", ngspice.model_line(corner, specs[0].cell),
             f".temp {TEMPS[corner]:g}", ".option method=gear reltol=1e-4", f"Vvpwr vpwr 0 {VPWR}"]
    t_a = (cycles_settle + off) * period
    t_b = t_a + 2 * period
    n_cycles = cycles_settle + off + 3
    seen = set()
    meas = []
    for i, spec in enumerate(specs):
        if spec.netlist.resolve() not in seen:
            lines.append(f".include {spec.netlist.resolve()}")
            seen.add(spec.netlist.resolve())
        one, zero = _one_and_zero(spec)
        seq = [one, zero] * ((n_cycles + 1) // 2 + 1)
        sfx = f"_u{i}"
        lines += [l for l in clocks.source_lines(system, t, VDH, vdl, n_cycles + 1, suffix=sfx)
                  if l[1:5].lower() in ("pch1", "pcl1")]
        src, innodes = _input_sources(spec, system, t, vdl, seq, suffix=sfx)
        lines += src
        nodes = dict(innodes, X=f"x{sfx}", X_N=f"xn{sfx}", PCH=f"pch1{sfx}", PCL=f"pcl1{sfx}",
                     VPWR="vpwr", VGND="0", VPB="vpwr", VNB="0")
        lines += [instance(spec, f"u{i}", nodes), f"Cx{sfx} x{sfx} 0 {cl_pf:g}p",
                  f"Cxn{sfx} xn{sfx} 0 {cl_pf:g}p"]
        for kind in ("pch1", "pcl1"):
            # power delivered by the source = -v*i (ngspice: i flows into the + terminal)
            lines += [f"Bp_{kind}{sfx} p_{kind}{sfx} 0 V=-v({kind}{sfx})*i(V{kind}{sfx})",
                      f".measure tran e_{kind}{sfx} integ v(p_{kind}{sfx}) from={t_a:.6g} to={t_b:.6g}"]
            meas.append(f"e_{kind}{sfx}")
    lines += [f".tran {t / 400:.4g} {t_b:.6g}", ".end"]
    res = ngspice.run("\n".join(lines) + "\n", work_dir,
                      name or f"energy_{corner}_T{t * 1e9:g}ns", cell=specs[0].cell,
                      required=meas, timeout=600)
    return [EnergyResult(s.cell, t, cl_pf, vdl, corner, res.measures[f"e_pch1_u{i}"] / 2,
                         res.measures[f"e_pcl1_u{i}"] / 2) for i, s in enumerate(specs)]
