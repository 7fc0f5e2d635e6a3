"""The one ngspice bench of the dual-rail DSCRL gates, on ANY netlist file + subckt name.

Every DSCRL figure of the kit comes from `run()` here: the sign-off function test
(char/dscrl_rc.py), the VDL sweep (char/dscrl_sim.py), the CL sweep (char/sweep.py), the
Liberty characterisation (char/dscrl_lib.py), phase 2 (char/phase2*.py); the routed blocks
(block/adder_spice.py) take its operating point and pass mark. A bench is

  * a gate (`GateSpec`: netlist, subckt, true-rail inputs, truth function of X),
  * an operating point (`oppoints.DscrlPoint`, from tech/sky130/operating_points.yaml: the
    corner's models and temperature, VDH, VDL, VPWR = VPB, the part length T, the clock system),
  * a stimulus with a named input policy (`stimulus()`, POLICIES),
  * the loads (pF on X and on X_N; one transient each in the deck's .control loop, so the model
    load is paid once per deck and a load's result does not depend on the others),
  * the measures (MEASURES).

Conventions: the cell under test is a phase-1 cell of the clock system (PCH1/PCL1); its inputs
are driven as a previous-phase cell's outputs would be: previous-phase PCL pulses of amplitude
VDL gated by the data (clocks.data_pwl). VGND = VNB = 0. Time step T / STEPS_PER_PART.

Energy: E_PCH and E_PCL = the net energy taken from the cell's own PCH1 / PCL1 source (integral
of -v*i; charge returned to the source counts negative) over two steady-state periods (cycles
SETTLE+off and SETTLE+off+1: one evaluation with X = 1, one with X = 0) / 2, under the
"alternate" policy. Every figure of energy per cycle in the reports and the Liberty is this one.
"""
from __future__ import annotations

import itertools
import re
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Sequence

from .. import oppoints
from ..errors import CellAuditError
from ..oppoints import DscrlPoint
from ..tools import ngspice
from . import clocks

# Stated output swing (the pass mark of every function test): see reports/dscrl_buf_sim.md.
SWING_HIGH_FRAC = 0.90     # an output that should be 1 reaches >= 90 % of VDL on the PCL plateau
SWING_LOW_V = 0.10         # an output that should be 0 stays <= 100 mV over the whole PCL pulse
TRACK_FRAC = 0.95          # VDL-sweep criterion: >= 95 % of VDL on the PCL plateau
CL_PAPER = [0.01] + [round(0.05 * k, 2) for k in range(1, 20)]   # 0.01, 0.05 .. 0.95 pF
REQUIRED_PORTS = ("X", "X_N", "PCH", "PCL", "VPWR", "VGND", "VPB", "VNB")
SETTLE = 2                 # periods before the two measured ones (energy, swing, timing)
STEPS_PER_PART = 200       # largest time step T / 200
RELTOL = 1e-4              # the energy/characterisation decks; the function test takes 1e-3
# Input policies (`stimulus`): the sequence of input values, one per evaluation.
POLICIES = {
    "alternate": "the first input value (binary order, first input most significant) with X = 1, "
                 "then the first with X = 0, alternating (energy, swing, timing)",
    "all_pairs": "every value follows every value once (de Bruijn order; function tests)",
    "both_histories": "every value entered once after X = 0 and once after X = 1 (3-input "
                      "function tests)",
    "all_values": "every input value once in binary order: every rail pulses (pin capacitance)",
}
MEASURES = ("energy", "swing", "timing", "pincap", "function", "nodes")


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


def cell_spec(cell, netlist: Path) -> GateSpec:
    """GateSpec of a library DSCRL cell: true-rail inputs (pins without _N) in pin order, X from
    the cell's logic key (char/boolexpr.py)."""
    from . import boolexpr
    pins = cell.spec.get("pins") or {}
    inputs = [p for p, d in pins.items() if str(d).upper() == "INPUT" and not p.endswith("_N")]
    expr = (cell.spec.get("logic") or {}).get("X")
    if not expr:
        raise CellAuditError(f"{cell.full_name}: layout.yaml has no logic for X")
    node = boolexpr.parse(str(expr), f"{cell.full_name} logic X")
    unknown = sorted(node.names() - set(inputs))
    if unknown:
        raise CellAuditError(f"{cell.full_name}: logic of X names {unknown}, not true-rail inputs")

    def func(*bits):
        return bool(node.eval({n: int(bool(b)) for n, b in zip(inputs, bits)}))
    return GateSpec(netlist, cell.full_name, inputs, func)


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


# ------------------------------------------------------------------------------ stimulus
def _combos(n: int) -> list[tuple[bool, ...]]:
    return [tuple(bool(b) for b in c) for c in itertools.product((0, 1), repeat=n)]


def sequence_all_pairs(n: int) -> list[tuple[bool, ...]]:
    """Input values so that every value follows every value (incl. itself) once: a de Bruijn
    sequence of order 2 over the 2^n values (plus the first value again to close it)."""
    vals = _combos(n)
    k = len(vals)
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


def sequence_both_histories(vals: list[tuple[bool, ...]], func) -> list[tuple[bool, ...]]:
    """Every value entered once from a value with X = 0 and once from one with X = 1 (where
    both exist), greedy: short (about 2 x 2^n + a few cycles)."""
    need = {(v, h) for v in vals for h in (False, True)
            if any(bool(func(*u)) == h for u in vals)}
    seq = [vals[0]]
    while need:
        h = bool(func(*seq[-1]))
        nxt = next((v for v in vals if (v, h) in need), None)
        if nxt is None:   # no value still needs history h: move to one with the other output
            nxt = next(v for v in vals if bool(func(*v)) != h and any((u, not h) in need for u in vals))
        need.discard((nxt, h))
        seq.append(nxt)
    return seq


def one_and_zero(spec: GateSpec) -> tuple[tuple[bool, ...], tuple[bool, ...]]:
    """The first input value (binary order) with X = 1 and the first with X = 0."""
    vals = _combos(len(spec.inputs))
    ones = [v for v in vals if spec.func(*v)]
    zeros = [v for v in vals if not spec.func(*v)]
    if not ones or not zeros:
        raise CellAuditError(f"{spec.cell}: truth function is constant")
    return ones[0], zeros[0]


@dataclass(frozen=True)
class Stimulus:
    policy: str                          # a key of POLICIES (or a test's own name)
    values: tuple[tuple[bool, ...], ...]


def stimulus(spec: GateSpec, policy: str, system: str = "4phase") -> Stimulus:
    """The input sequence of a named policy (POLICIES) for `spec`."""
    if policy == "alternate":
        one, zero = one_and_zero(spec)
        n = SETTLE + clocks.sample_offset(system, 1) + 2   # through the ramp after the window
        return Stimulus(policy, tuple(one if k % 2 == 0 else zero for k in range(n)))
    if policy == "all_pairs":
        return Stimulus(policy, tuple(sequence_all_pairs(len(spec.inputs))))
    if policy == "both_histories":
        return Stimulus(policy, tuple(sequence_both_histories(_combos(len(spec.inputs)), spec.func)))
    if policy == "all_values":
        return Stimulus(policy, tuple(_combos(len(spec.inputs))))
    raise CellAuditError(f"{spec.cell}: unknown input policy '{policy}' (known: {', '.join(POLICIES)})")


def _input_sources(spec: GateSpec, op: DscrlPoint, seq: Sequence[tuple[bool, ...]],
                   shift: tuple[float, float] = (0.0, 0.0)) -> tuple[list[str], dict, dict]:
    """Sources of every input rail, {rail: net}, {net: (start, end) of its first rising ramp};
    `shift` (s) moves the rails' rising / falling ramps (the setup / hold search)."""
    sys_ = clocks.get_system(op.system)
    prev = sys_.pcl[sys_.prev_phase(1) - 1]
    lines, nodes, first = [], {}, {}
    for k, name in enumerate(spec.inputs):
        bits = [v[k] for v in seq]
        for rail, b in ((name, bits), (f"{name}_N", [not x for x in bits])):
            net = f"in_{rail.lower()}"
            lines.append(f"V{net} {net} 0 {clocks.data_pwl(op.system, 1, op.t, op.vdl, b, *shift)}")
            nodes[rail] = net
            if any(b):
                t0 = (b.index(True) * sys_.n_parts + prev.up - 1) * op.t
                first[net] = (t0, t0 + op.t)
    return lines, nodes, first


# ---------------------------------------------------------------------------------- bench
@dataclass(frozen=True)
class Bench:
    spec: GateSpec
    op: DscrlPoint
    stim: Stimulus
    loads: tuple[float, ...]           # pF on X and on X_N, one transient each
    measures: tuple[str, ...]          # of MEASURES
    reltol: float = RELTOL
    shift: tuple[float, float] = (0.0, 0.0)   # s, input rails' rising / falling ramps moved
    probe: tuple[str, ...] = ()        # "nodes": the subckt's internal node A and node B


@dataclass
class BenchResult:
    bench: Bench
    values: dict                       # {load: {measure name: value}}
    seconds: float
    log_path: Path

    def energy(self, load: float) -> tuple[float, float]:
        v = self.values[load]
        return v["e_pch"], v["e_pcl"]


def _windows(op: DscrlPoint) -> dict:
    sys_ = clocks.get_system(op.system)
    off = clocks.sample_offset(op.system, 1)
    t_a = (SETTLE + off) * sys_.period(op.t)
    return {"off": off, "t_a": t_a, "t_b": t_a + 2 * sys_.period(op.t),
            "x": clocks.evaluation_window(op.system, 1, op.t, SETTLE + off),
            "xn": clocks.evaluation_window(op.system, 1, op.t, SETTLE + off + 1)}


def deck(b: Bench) -> tuple[str, list[str]]:
    """The deck of a bench and the measure names echoed for every load."""
    spec, op, seq = b.spec, b.op, list(b.stim.values)
    bad = [m for m in b.measures if m not in MEASURES]
    if bad or not b.loads:
        raise CellAuditError(f"{spec.cell}: bench: unknown measures {bad} or no loads")
    w = _windows(op)
    off, t = w["off"], op.t
    if {"energy", "swing", "timing"} & set(b.measures):
        if b.stim.policy != "alternate" and len(seq) < SETTLE + off + 2:
            raise CellAuditError(f"{spec.cell}: bench: {len(seq)} input values, the measured "
                                 f"window needs {SETTLE + off + 2}")
        want = one_and_zero(spec)
        if b.stim.policy == "alternate" and (seq[SETTLE], seq[SETTLE + 1]) != want:
            raise CellAuditError(f"{spec.cell}: bench: policy 'alternate' with other values")
    cycles = len(seq) + off
    lines = [f"* DSCRL bench: {spec.cell} from {spec.netlist.name}, {op.label()}, inputs "
             f"'{b.stim.policy}' ({len(seq)} values), loads {', '.join(f'{c:g}' for c in b.loads)} pF",
             ngspice.model_line(op.model, spec.cell),
             f".include {spec.netlist.resolve()}",
             f".temp {op.temp:g}",
             f".option method=gear reltol={b.reltol:g}",
             ".option rshunt=1e12",   # a cut (floating) node simulates, and fails, not aborts
             f"Vvpwr vpwr 0 {op.vpwr:g}"]
    lines += [l for l in clocks.source_lines(op.system, t, op.vdh, op.vdl, cycles + 1)
              if l[1:5].lower() in ("pch1", "pcl1")]
    src, innodes, first_rise = _input_sources(spec, op, seq, b.shift)
    lines += src
    nodes = dict(innodes, X="x", X_N="xn", PCH="pch1", PCL="pcl1", VPWR="vpwr", VGND="0",
                 VPB="vpwr", VNB="0")
    lines += [instance(spec, "dut", nodes), f"Cx x 0 {b.loads[0]:g}p", f"Cxn xn 0 {b.loads[0]:g}p"]
    meas: list[tuple[str, str]] = []
    stop = 0.0
    if "energy" in b.measures:
        for kind in ("pch1", "pcl1"):
            # power delivered by the source = -v*i (ngspice: i flows into the + terminal)
            lines.append(f"Bp_{kind} p_{kind} 0 V=-v({kind})*i(V{kind})")
            meas.append((f"e_{kind[:3]}", f"integ v(p_{kind}) from={w['t_a']:.6g} to={w['t_b']:.6g}"))
        stop = max(stop, w["t_b"])
    if "swing" in b.measures:     # plateau max of X in the X = 1 cycle, of X_N in the X = 0 cycle
        for net in ("x", "xn"):
            meas.append((f"h_{net}", f"max v({net}) from={w[net][1]:.6g} to={w[net][2]:.6g}"))
        stop = max(stop, w["xn"][3])
    if "timing" in b.measures:    # PCL -> output, 50 % of VDL; transitions 20-80 % of VDL
        h, lo, hi = 0.5 * op.vdl, 0.2 * op.vdl, 0.8 * op.vdl
        for net in ("x", "xn"):
            td = w[net][0] - 0.5 * t
            meas += [
                (f"dr_{net}", f"trig v(pcl1) val={h:g} td={td:.6g} rise=1 targ v({net}) val={h:g} td={td:.6g} rise=1"),
                (f"tr_{net}", f"trig v({net}) val={lo:g} td={td:.6g} rise=1 targ v({net}) val={hi:g} td={td:.6g} rise=1"),
                (f"df_{net}", f"trig v(pcl1) val={h:g} td={td:.6g} fall=1 targ v({net}) val={h:g} td={td:.6g} fall=1"),
                (f"tf_{net}", f"trig v({net}) val={hi:g} td={td:.6g} fall=1 targ v({net}) val={lo:g} td={td:.6g} fall=1")]
        stop = max(stop, w["xn"][3] + 0.5 * t)
    if "pincap" in b.measures:    # charge on each rail's first rising ramp, on PCH's and PCL's
        sys_ = clocks.get_system(op.system)
        tp = (off * sys_.n_parts + sys_.pch[0].up - 1) * t
        w0 = clocks.evaluation_window(op.system, 1, t, off)
        meas += [("q_pch", f"integ i(vpch1) from={tp:.6g} to={tp + t:.6g}"),
                 ("q_pcl", f"integ i(vpcl1) from={w0[0]:.6g} to={w0[1]:.6g}")]
        for rail, net in innodes.items():
            if net not in first_rise:
                raise CellAuditError(f"{spec.cell}: bench: rail {rail} never rises under "
                                     f"'{b.stim.policy}' (pin capacitance needs 'all_values')")
            a, z = first_rise[net]
            meas.append((f"q_{rail.lower()}", f"integ i(v{net}) from={a:.6g} to={z:.6g}"))
        stop = max(stop, w0[1], max(z for _, z in first_rise.values()) + 0.1 * t)
    if "nodes" in b.measures:     # node A (B) when PCH has fallen in the first (second) measured
        # cycle, and the charge PCH takes back on that falling ramp
        if len(b.probe) != 2:
            raise CellAuditError(f"{spec.cell}: bench: 'nodes' needs node A and node B (got {b.probe})")
        sys_ = clocks.get_system(op.system)
        tr, per = sys_.pch[0], sys_.period(t)
        for k, (tag, node) in enumerate(zip(("na", "nb"), b.probe)):
            fall = w["t_a"] + k * per + (tr.up + tr.high) * t
            meas += [(f"v_{tag}", f"find v(xdut.{node.lower()}) at={fall + t:.6g}"),
                     (f"q_{tag}", f"integ i(vpch1) from={fall:.6g} to={fall + t:.6g}")]
        stop = max(stop, w["t_b"])
    if "function" in b.measures:  # every cycle: the 1 output's plateau max, the 0 output's pulse max
        for c, v in enumerate(seq):
            win = clocks.evaluation_window(op.system, 1, t, c + off)
            exp = bool(spec.func(*v))
            for net, e in (("x", exp), ("xn", not exp)):
                a, z = (win[1], win[2]) if e else (win[0], win[3])
                meas.append((f"f{c}_{net}", f"max v({net}) from={a:.6g} to={z:.6g}"))
            stop = max(stop, win[3])
    ctl = [".control", "set noaskquit", "foreach c " + " ".join(f"{c:g}p" for c in b.loads),
           "alter cx = $c", "alter cxn = $c", f"tran {t / STEPS_PER_PART:.4g} {stop:.6g}"]
    for name, m in meas:
        ctl += [f"meas tran {name} {m}", f"echo BENCH $c {name} $&{name}"]
    ctl += ["destroy all", "end", "quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", [n for n, _ in meas]


def run(b: Bench, work: Path, name: str, timeout: float = 1800) -> BenchResult:
    """Simulate a bench; every measure of every load must come back."""
    text, names = deck(b)
    res = ngspice.run(text, work, name, cell=b.spec.cell, timeout=timeout)
    got: dict = {}
    for m in re.finditer(r"^BENCH\s+(\S+)p\s+(\w+)\s+(\S+)\s*$", res.stdout, re.M):
        try:
            got.setdefault(round(float(m.group(1)), 9), {})[m.group(2)] = float(m.group(3))
        except ValueError:
            raise CellAuditError(f"{b.spec.cell}: ngspice: measure {m.group(2)} failed at "
                                 f"CL={m.group(1)}p (log: {res.log_path})") from None
    values = {}
    for c in b.loads:
        v = got.get(round(c, 9), {})
        miss = [n for n in names if n not in v]
        if miss:
            raise CellAuditError(f"{b.spec.cell}: ngspice: measures {miss[:3]} missing at CL={c:g}p "
                                 f"(log: {res.log_path})")
        if "e_pch" in v:   # two periods measured
            v["e_pch"], v["e_pcl"] = v["e_pch"] / 2, v["e_pcl"] / 2
        values[c] = v
    return BenchResult(b, values, res.seconds, res.log_path)


# ----------------------------------------------------------------------- characterisation
@dataclass
class CharPoint:
    """Energy, swing and timing of one cell at one load: the `characterise` bench."""
    cell: str
    op: DscrlPoint
    cl_pf: float
    e_pch: float       # J per cycle, net energy from the PCH source
    e_pcl: float
    x_high: float      # V, plateau max of X in its X = 1 evaluation
    xn_high: float
    timing: dict       # {'X'|'X_N': {cell_rise, rise_transition, cell_fall, fall_transition} s}

    @property
    def e_tot(self) -> float:
        return self.e_pch + self.e_pcl

    @property
    def reach(self) -> float:
        return min(self.x_high, self.xn_high) / self.op.vdl


CHAR_MEASURES = ("energy", "swing", "timing")


def characterise(spec: GateSpec, work: Path, op: DscrlPoint, loads: Sequence[float],
                 name: str | None = None, stim: Stimulus | None = None,
                 timeout: float = 1800, measures: tuple[str, ...] = CHAR_MEASURES) -> list[CharPoint]:
    """Energy per cycle, output swing and PCL -> output timing at every load, one deck: the bench
    of the CL sweep, the Liberty, phase 2 and the energy tables. `measures` may leave out
    timing (a clock too abrupt for the outputs to cross their thresholds): the same transient."""
    stim = stim or stimulus(spec, "alternate", op.system)
    if not {"energy", "swing"} <= set(measures) <= set(CHAR_MEASURES):
        raise CellAuditError(f"{spec.cell}: characterise measures {measures}: energy and swing, "
                             f"and timing or not")
    b = Bench(spec, op, stim, tuple(loads), tuple(measures))
    r = run(b, work, name or f"char_{spec.cell}_{op.corner}_{op.system}_T{op.t * 1e9:g}ns", timeout)
    out = []
    for c in loads:
        v = r.values[c]
        tim = {o: {"cell_rise": v[f"dr_{n}"], "rise_transition": v[f"tr_{n}"],
                   "cell_fall": v[f"df_{n}"], "fall_transition": v[f"tf_{n}"]}
               for o, n in (("X", "x"), ("X_N", "xn"))} if "timing" in measures else {}
        out.append(CharPoint(spec.cell, op, c, v["e_pch"], v["e_pcl"], v["h_x"], v["h_xn"], tim))
    return out


def pin_capacitance(spec: GateSpec, work: Path, op: DscrlPoint, load: float,
                    name: str | None = None) -> tuple[dict, float]:
    """{pin: pF}: each input rail's charge on its first rising ramp / VDL (policy all_values);
    PCH: its charge on its rising ramp / VDH; PCL: on its rising ramp / VDL minus the load."""
    b = Bench(spec, op, stimulus(spec, "all_values", op.system), (load,), ("pincap",))
    r = run(b, work, name or f"pincap_{spec.cell}_{op.corner}")
    v = r.values[load]
    cap = {rail: abs(v[f"q_{rail.lower()}"]) / op.vdl * 1e12
           for k in spec.inputs for rail in (k, f"{k}_N")}
    cap["PCH"] = abs(v["q_pch"]) / op.vdh * 1e12
    cap["PCL"] = max(abs(v["q_pcl"]) / op.vdl * 1e12 - load, 0.0)
    return cap, r.seconds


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


def function_test(spec: GateSpec, work_dir: Path, op: DscrlPoint, cl_pf: float = 0.1,
                  repeat: int = 1, high_frac: float = SWING_HIGH_FRAC, low_v: float = SWING_LOW_V,
                  name: str | None = None, policy: str = "all_pairs",
                  seq: Sequence[tuple[bool, ...]] | None = None,
                  shift: tuple[float, float] = (0.0, 0.0)) -> FunctionResult:
    """Drive the policy's input sequence (default every ordered pair of values), `repeat` times,
    and check X = func(inputs), X_N = not X in every evaluation cycle against the stated swing.
    `seq` replaces the policy by a given input sequence; `shift` moves the input ramps."""
    base = list(seq) if seq is not None else list(stimulus(spec, policy, op.system).values)
    stim = Stimulus(policy if seq is None else "given", tuple(base * repeat))
    b = Bench(spec, op, stim, (cl_pf,), ("function",), reltol=1e-3, shift=tuple(shift))
    r = run(b, work_dir, name or f"func_{spec.cell}_{op.corner}", timeout=600)
    v = r.values[cl_pf]
    checks = []
    for c, val in enumerate(stim.values):
        exp = bool(spec.func(*val))
        for out, net, e in (("X", "x", exp), ("X_N", "xn", not exp)):
            x = v[f"f{c}_{net}"]
            checks.append(CycleCheck(c, val, out, e, x, x >= high_frac * op.vdl if e else x <= low_v))
    return FunctionResult(spec.cell, op.corner, op.vdl, checks, r.seconds)


# ---------------------------------------------------------------------------------- Vtn
VTN_METHODS = {
    "current": "the Vgs at which Id = 100 nA x W/L (constant current)",
    "extrapolated": "the Vgs axis intercept of the tangent to Id(Vgs) at its largest slope, "
                    "minus Vds / 2 (linear extrapolation)",
}


def measure_vtn(work_dir: Path, vsb: Sequence[float], corner: str | None = None, w: float = 1.0,
                l: float = 0.15, icc_per_sq: float = 100e-9, vds: float = 0.05,
                cell: str = "dscrl", method: str = "current") -> dict[float, float]:
    """Threshold of sky130_fd_pr__nfet_01v8 (W/L of N3/N4) with body effect, by `method`
    (VTN_METHODS): source at Vsb, body at 0, drain at Vsb + vds. One DC sweep of Vgs, every Vsb
    point a separate device in the same run."""
    if method not in VTN_METHODS:
        raise CellAuditError(f"{cell}: Vtn method '{method}' unknown (known: {', '.join(VTN_METHODS)})")
    import numpy as np
    c = oppoints.corner_of(corner)
    lines = [f"* Vtn, Vds={vds} V, {c.name}", ngspice.model_line(c.model, cell), f".temp {c.temp:g}",
             "Vgs vgs 0 0"]
    for i, vs in enumerate(vsb):
        lines += [f"Vs{i} s{i} 0 {vs:g}", f"Vd{i} d{i} 0 {vs + vds:g}",
                  f"Eg{i} g{i} s{i} vgs 0 1",
                  f"XM{i} d{i} g{i} s{i} 0 sky130_fd_pr__nfet_01v8 w={w:g} l={l:g}"]
    name = f"vtn_{c.name}"
    lines += [".control", "set noaskquit", "set wr_singlescale", "dc Vgs 0 1.8 0.002",
              f"wrdata {name}.txt " + " ".join(f"i(Vd{i})" for i in range(len(vsb))), ".endc", ".end"]
    res = ngspice.run("\n".join(lines) + "\n", work_dir, name, cell=cell, timeout=120)
    dat = ngspice.read_wrdata(Path(work_dir) / f"{name}.txt", cell)
    vgs = dat[:, 0]
    out = {}
    for i, vs in enumerate(vsb):
        idd = np.abs(dat[:, 1 + i])
        if method == "current":
            icc = icc_per_sq * w / l
            k = int(np.argmax(idd >= icc))
            if idd[k] < icc or k == 0:
                raise CellAuditError(f"{cell}: ngspice: Id never crosses {icc:g} A at Vsb={vs:g} "
                                     f"(log: {res.log_path})")
            out[vs] = float(np.interp(icc, idd[k - 1:k + 1], vgs[k - 1:k + 1]))
        else:
            gm = np.gradient(idd, vgs)
            k = int(np.argmax(gm))
            out[vs] = float(vgs[k] - idd[k] / gm[k] - vds / 2)
    return out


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


def vdl_sweep(spec: GateSpec, work_dir: Path, vdls: Sequence[float], cls_pf: Sequence[float],
              op: DscrlPoint, jobs: int = 3, name: str | None = None) -> tuple[list[SweepPoint], float]:
    """Every (VDL, CL) point: one `characterise` bench per VDL (its loads in the deck's loop),
    `jobs` ngspice runs in parallel. Returns the points and the wall time."""
    from concurrent.futures import ThreadPoolExecutor
    from dataclasses import replace
    name = name or f"vdl_sweep_{spec.cell}_{op.corner}_T{op.t * 1e9:g}ns"

    def one(vdl):
        pts = characterise(spec, work_dir, replace(op, vdl=vdl), cls_pf, name=f"{name}_{vdl:g}",
                           measures=("energy", "swing"))   # a VDL that fails has no timing
        return [SweepPoint(vdl, p.cl_pf, p.x_high, p.xn_high) for p in pts]
    t0 = time.monotonic()
    with ThreadPoolExecutor(max(1, min(jobs, len(vdls)))) as ex:
        parts = list(ex.map(one, vdls))
    return [p for part in parts for p in part], time.monotonic() - t0


def choose_vdl(points: Sequence[SweepPoint], vtn: dict[float, float], vdh: float,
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
