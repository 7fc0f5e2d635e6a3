"""DSCRL characterisation for the Liberty views, on the RC-extracted netlists.

A DSCRL cell is a pipeline stage powered by two power clocks (cells/dscrl_buf/README.md):
PCH (amplitude VDH) evaluates the dual-rail inputs when it rises, PCL (amplitude VDL) carries
the result to the load. An output that evaluates to 1 follows PCL: it rises with PCL's rising
ramp and returns to zero with PCL's falling ramp; the other rail is clamped at 0 throughout.
So each output has two clocked arcs, both measured here:

  * rising_edge PCL -> X (X_N): cell_rise / rise_transition (the output evaluates to 1);
  * falling_edge PCL -> X (X_N): cell_fall / fall_transition (return to zero).

Delay thresholds are 50 % of VDL on both PCL and the output (both swing 0..VDL), transitions
20-80 % of VDL. Tables are over the output load, one PCL transition per table: the PCL ramp of
the T = 4 ns clock (a ramp of T, 20-80 % transition 0.6 T = 2.4 ns). The cell is a phase-1 cell
of the asymmetric 4-phase clock (src/cellaudit/char/clocks.py), VDH = 1.8 V at every corner
(the power clocks are generated, not the corner's rail), VDL = 0.95 V (reports/dscrl_buf_sim.md);
the corner sets the models and the temperature. VPWR = VPB = 1.8 V (the row rail and n-well).

One ngspice run per cell and corner: every load point is one transient inside the .control
block (model load is paid once). Input pin capacitance: the charge each input rail takes on its
first rising ramp / VDL; PCH: the charge on PCH's rising ramp / VDH; PCL: the charge on PCL's
rising ramp at the smallest load / VDL minus that load.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from ..errors import CellAuditError
from ..tools import ngspice
from . import clocks
from .dscrl_bench import GateSpec, instance

VDH = 1.8
VDL = 0.95                      # chosen in reports/dscrl_buf_sim.md (make dscrl-sim)
VPWR = 1.8
SYSTEM = "4phase"
T_CHAR = 4e-9                   # part length of the characterisation clock (ramp = T)
SLEW_FRAC = 0.6                 # 20-80 % of a linear ramp of length T
LOADS_PF = (0.005, 0.02, 0.05, 0.1, 0.2)
TEMPS = {"tt": 25.0, "ss": 100.0, "ff": -40.0}
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def pcl_slew_ns(t: float = T_CHAR) -> float:
    return SLEW_FRAC * t * 1e9


def func_of(expr: str) -> Callable[..., bool]:
    """A Python truth function from the Verilog expression of a `logic:` key (&, |, ^, ~, ?:,
    parentheses, pin names)."""
    names = sorted(set(re.findall(r"[A-Za-z_]\w*", expr)))
    py = expr
    m = re.fullmatch(r"\s*(.+?)\s*\?\s*(.+?)\s*:\s*(.+?)\s*", py)
    if m:
        py = f"(({m.group(2)}) if ({m.group(1)}) else ({m.group(3)}))"
    py = py.replace("~", "1^")

    def f(*bits):
        env = dict(zip(names, (int(bool(b)) for b in bits)))
        return bool(eval(py, {"__builtins__": {}}, env))   # noqa: S307 - our own yaml key
    f.names = names
    return f


def gate_spec(cell, netlist: Path) -> GateSpec:
    """GateSpec of a DSCRL cell: true-rail inputs (pins without _N) in pin order, X's logic."""
    pins = cell.spec.get("pins") or {}
    inputs = [p for p, d in pins.items() if d == "INPUT" and not p.endswith("_N")]
    expr = (cell.spec.get("logic") or {}).get("X")
    if not expr:
        raise CellAuditError(f"{cell.full_name}: layout.yaml has no logic for X")
    f = func_of(expr)
    unknown = [n for n in f.names if n not in inputs]
    if unknown:
        raise CellAuditError(f"{cell.full_name}: logic of X names {unknown}, not true-rail inputs")
    order = [inputs.index(n) for n in f.names]

    def func(*bits):
        return f(*(bits[k] for k in order))
    return GateSpec(netlist, cell.full_name, inputs, func)


def _one_zero(spec: GateSpec):
    import itertools
    vals = [tuple(bool(b) for b in v) for v in itertools.product((0, 1), repeat=len(spec.inputs))]
    ones = [v for v in vals if spec.func(*v)]
    zeros = [v for v in vals if not spec.func(*v)]
    if not ones or not zeros:
        raise CellAuditError(f"{spec.cell}: truth function is constant")
    return ones[-1], zeros[0]


def deck(spec: GateSpec, corner: str, loads=LOADS_PF, t: float = T_CHAR, vdl: float = VDL
         ) -> tuple[str, dict]:
    """The characterisation deck and its plan {measure name: (kind, out, load index)}."""
    one, zero = _one_zero(spec)
    # X evaluates to 1 in the first cycle, X_N in the second; the third value (the complement of
    # the first) only makes every rail pulse once, for its pin capacitance
    seq = [one, zero, tuple(not x for x in one)]
    off = clocks.sample_offset(SYSTEM, 1)
    cycles = len(seq) + off
    lines = [f"* DSCRL Liberty characterisation: {spec.cell}, corner {corner}, T={t:g}, VDL={vdl:g}",
             ngspice.model_line(corner, spec.cell), f".include {spec.netlist.resolve()}",
             f".temp {TEMPS[corner]:g}", ".option method=gear reltol=1e-4",
             f"Vvpwr vpwr 0 {VPWR}"]
    lines += [l for l in clocks.source_lines(SYSTEM, t, VDH, vdl, cycles + 1)
              if l[1:5].lower() in ("pch1", "pcl1")]
    in_nodes, first_rise = {}, {}
    for k, name in enumerate(spec.inputs):
        bits = [v[k] for v in seq]
        for rail, b in ((name, bits), (f"{name}_N", [not x for x in bits])):
            net = f"in_{rail.lower()}"
            lines.append(f"V{net} {net} 0 {clocks.data_pwl(SYSTEM, 1, t, vdl, b)}")
            in_nodes[rail] = net
            c = b.index(True)
            prev = clocks.get_system(SYSTEM).pcl[clocks.get_system(SYSTEM).prev_phase(1) - 1]
            t0 = (c * 8 + prev.up - 1) * t
            first_rise[net] = (t0, t0 + t)
    nodes = dict(in_nodes, X="x", X_N="xn", PCH="pch1", PCL="pcl1", VPWR="vpwr", VGND="0",
                 VPB="vpwr", VNB="0")
    lines += [instance(spec, "dut", nodes), f"Cx x 0 {loads[0]:g}p", f"Cxn xn 0 {loads[0]:g}p"]
    lines += [".control", "set noaskquit"]
    wins = {"x": clocks.evaluation_window(SYSTEM, 1, t, off),
            "xn": clocks.evaluation_window(SYSTEM, 1, t, off + 1)}
    last_ramp = max(b for _, b in first_rise.values())
    stop = max(wins["xn"][3] + 0.5 * t, last_ramp + 0.1 * t)
    h, lo, hi = 0.5 * vdl, 0.2 * vdl, 0.8 * vdl
    plan = {}
    for j, c in enumerate(loads):
        lines += [f"alter cx {c:g}p", f"alter cxn {c:g}p", f"tran {t / 200:.4g} {stop:.6g}"]
        for net, out in (("x", "X"), ("xn", "X_N")):
            td = wins[net][0] - 0.5 * t
            k = f"{net}_{j}"
            lines += [
                f"meas tran dr_{k} trig v(pcl1) val={h:g} td={td:.6g} rise=1 targ v({net}) val={h:g} td={td:.6g} rise=1",
                f"meas tran tr_{k} trig v({net}) val={lo:g} td={td:.6g} rise=1 targ v({net}) val={hi:g} td={td:.6g} rise=1",
                f"meas tran df_{k} trig v(pcl1) val={h:g} td={td:.6g} fall=1 targ v({net}) val={h:g} td={td:.6g} fall=1",
                f"meas tran tf_{k} trig v({net}) val={hi:g} td={td:.6g} fall=1 targ v({net}) val={lo:g} td={td:.6g} fall=1"]
            for kind, pre in (("cell_rise", "dr"), ("rise_transition", "tr"), ("cell_fall", "df"),
                              ("fall_transition", "tf")):
                plan[f"{pre}_{k}"] = (kind, out, j)
        if j == 0:
            w = wins["x"]
            pch_up = clocks.get_system(SYSTEM).pch[0].up
            tp = (off * 8 + pch_up - 1) * t
            lines += [f"meas tran qpch integ i(vpch1) from={tp:.6g} to={tp + t:.6g}",
                      f"meas tran qpcl integ i(vpcl1) from={w[0]:.6g} to={w[1]:.6g}"]
            for net, (a, b) in first_rise.items():
                lines.append(f"meas tran q_{net} integ i(v{net}) from={a:.6g} to={b:.6g}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", {"plan": plan, "inputs": list(in_nodes.items())}


@dataclass
class DscrlTables:
    cell: str
    corner: str
    loads: tuple
    slew_ns: float
    tables: dict            # {out: {kind: [values per load] (ns)}}
    capacitance: dict       # {pin: pF}
    seconds: float


def characterise(spec: GateSpec, corner: str, work: Path, loads=LOADS_PF, t: float = T_CHAR,
                 vdl: float = VDL, name: str | None = None) -> DscrlTables:
    text, info = deck(spec, corner, loads, t, vdl)
    res = ngspice.run(text, work, name or f"{spec.cell}_dscrl_{corner}", cell=spec.cell,
                      timeout=900)
    m = res.measures
    tabs = {o: {k: [0.0] * len(loads) for k in KINDS} for o in ("X", "X_N")}
    for meas, (kind, out, j) in info["plan"].items():
        if meas not in m:
            raise CellAuditError(f"{spec.cell}: ngspice: measure {meas} missing at {corner} "
                                 f"(load {loads[j]} pF; log: {res.log_path})")
        tabs[out][kind][j] = m[meas] * 1e9
    try:
        cap = {rail: abs(m[f"q_{net}"]) / vdl * 1e12 for rail, net in info["inputs"]}
        cap["PCH"] = abs(m["qpch"]) / VDH * 1e12
        cap["PCL"] = max(abs(m["qpcl"]) / vdl * 1e12 - loads[0], 0.0)
    except KeyError as exc:
        raise CellAuditError(f"{spec.cell}: ngspice: measure {exc.args[0]} missing at {corner} "
                             f"(log: {res.log_path})") from None
    return DscrlTables(spec.cell, corner, tuple(loads), pcl_slew_ns(t), tabs, cap, res.seconds)


def resim_point(lib_path: Path, cell_short: str, build: Path, corner: str = "tt", j: int = 2,
                out: str = "X", tol: float = 0.10) -> dict:
    """Table value vs a fresh simulation (a new deck with that one load) of the PCL -> `out`
    arcs of a DSCRL cell at load index j: {kind: (table, simulated, rel_error, ok)}."""
    from .. import library
    from ..views.liberty_read import tables
    from .liberty_run import extract_rc
    cell = library.discover(cell_short)[0]
    lib = tables(lib_path)[cell.full_name][(out, "PCL")]
    load = lib["cell_rise"]["index_2"][j]
    spec = gate_spec(cell, extract_rc(cell, build))
    fresh = characterise(spec, corner, build / "char" / "resim" / cell.full_name, loads=(load,),
                         name=f"{cell.full_name}_resim_{corner}")
    res = {}
    for kind in ("cell_rise", "cell_fall"):
        want, got = lib[kind]["values"][0][j], fresh.tables[out][kind][0]
        err = abs(want - got) / abs(got)
        res[kind] = (want, got, err, err <= tol)
    return res
