"""The static characteriser: any cell given as a SPICE netlist and the Boolean function of each
output (so kit cells as well as ours), at one corner, into NLDM tables.

Arcs: one per input pin, output and sensitisation (the values of the output's other inputs under
which the output follows the pin). A pin with one sensitisation gets one arc; a pin with several
(xor, mux, maj, fa, and the OR side of an and-or-invert) gets one arc per sensitisation, each with
its `when` condition. The sense of each arc comes from the function.

Deck (one ngspice run for a batch of cells at one corner; the models are loaded once): every arc
of every cell in the batch is its own test bench (own supply source, input sources and load), all
simulated side by side in each transient, so one transient gives one (slew, load) point of every
arc. In the .control block:
  1. leakage: for each input state, every cell's first bench is set to that state and one `op`
     gives its supply current (DC, no transient sampling);
  2. max_capacitance: two probe transients at the middle slew find, per output, the load where the
     output transition reaches MAX_TRANSITION_NS (a secant through two loads, the second at the
     first estimate); the output's load axis is LOAD_FRACTIONS of it;
  3. the grid: per (slew, load index) one transient with the input rising then falling: 50 %
     delays, 20-80 % transitions, supply charge of each half (internal energy = supply energy
     minus the energy the load takes from the supply), input charge of each ramp (pin
     capacitance).
Measure names encode the bench and point, so a measure with no crossing is reported with its
cell, corner, arc and point."""
from __future__ import annotations

import hashlib
import itertools
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import CellAuditError
from ..tools import ngspice
from . import boolexpr, engine
from .corners import (DELAY_TH, LIBERTY_CORNERS, LOAD_FRACTIONS, MAX_TRANSITION_NS, SLEW_HI,
                      SLEW_LO, SLEWS_NS)

SUPPLY = {"VPWR": "p", "VPB": "p", "VGND": "0", "VNB": "0"}   # p: the bench's own supply node
RAMP = 1.0 / (SLEW_HI - SLEW_LO)      # 0-100 % ramp per unit of 20-80 % slew
T0 = 50e-12                           # the input starts to rise here
PROBE_LOADS_PF = (0.02, 0.1)          # first probe: two loads, secant to MAX_TRANSITION_NS
PROBE_SLEW = SLEWS_NS[len(SLEWS_NS) // 2]
PROBE_HOLD_X = 30                      # probe hold after each input edge, in max_transitions
EDGE_MIN = 15e-12
STEPS_PER_EDGE = 10                   # largest time step = fastest expected edge / this
OPTIONS = "* default solver options"
# hold after a ramp: 0.5 ramp + the batch's settling time at the point's load (_settle_lines:
# HOLD_SETTLE x (delay + 2 transitions), at least HOLD_BASE); the output settles to the rail after
# the first ramp (it starts the second edge) and after the second (the energy windows end there)
HOLD_BASE, HOLD_SETTLE = 20e-12, 1.5
# every grid point (slew index i, load index j), in the order the decks run them
GRID = tuple(itertools.product(range(len(SLEWS_NS)), range(len(LOAD_FRACTIONS))))


class CellPins:
    """Output and input pins of a characterised cell from its `ports` and output `functions`
    (combinational CharCell and sequential static_seq.SeqCell alike)."""
    ports: tuple[str, ...]
    functions: tuple[tuple[str, str], ...]

    @property
    def outputs(self) -> list[str]:
        return [o for o, _ in self.functions]

    @property
    def inputs(self) -> list[str]:
        return [p for p in self.ports if p not in SUPPLY and p not in self.outputs]


@dataclass(frozen=True)
class CharCell(CellPins):
    """A cell to characterise: its .subckt text (and the subckts it uses), port order and
    output functions (Verilog or Liberty expressions)."""
    name: str
    netlist: str
    ports: tuple[str, ...]
    functions: tuple[tuple[str, str], ...]     # (output pin, expression)
    source: str = "-"                          # where it came from, for errors

    def digest(self) -> str:
        return hashlib.sha256(repr((self.name, self.netlist, self.ports, self.functions)).encode()).hexdigest()


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:]
        else:
            out.append(raw)
    return out


def subckt_text(text: str, name: str, where: str) -> tuple[str, list[str]]:
    """(.subckt block of `name` plus the blocks it instantiates, its ports) from a SPICE file."""
    blocks: dict[str, tuple[list[str], list[str]]] = {}
    cur = None
    for line in _logical_lines(text):
        w = line.split()
        if w and w[0].lower() == ".subckt" and len(w) > 1:
            cur = w[1]
            blocks[cur] = ([p for p in w[2:] if "=" not in p], [line])
        elif cur is not None:
            blocks[cur][1].append(line)
            if w and w[0].lower() == ".ends":
                cur = None
    if name not in blocks:
        raise CellAuditError(f"{where}: no .subckt {name}")
    keep, todo = [], [name]
    while todo:
        n = todo.pop()
        if n in keep:
            continue
        keep.append(n)
        for line in blocks[n][1][1:]:
            w = [x for x in line.split() if "=" not in x]
            if w and w[0][0] in "xX" and w[-1] in blocks:
                todo.append(w[-1])
    return "\n".join(l for n in keep for l in blocks[n][1]) + "\n", blocks[name][0]


def from_netlist(path: Path | str, subckt: str, functions: dict[str, str],
                 netlist_text: str | None = None) -> CharCell:
    """A CharCell from a SPICE file holding `.subckt subckt` (ports in any order, supplies named
    VPWR VGND VPB VNB). Every function pin must be a port."""
    path = Path(path)
    where = f"{subckt} ({path.name})"
    try:
        text = netlist_text if netlist_text is not None else path.read_text()
    except OSError as exc:
        raise CellAuditError(f"{where}: cannot read netlist ({exc.strerror})") from None
    body, ports = subckt_text(text, subckt, where)
    cell = CharCell(subckt, body, tuple(ports), tuple(functions.items()), str(path))
    for out, expr in cell.functions:
        if out not in ports:
            raise CellAuditError(f"{where}: function output {out} is not a port of the netlist")
        names = boolexpr.parse(expr, f"{subckt} pin {out}").names()
        missing = sorted(n for n in names if n not in cell.inputs)
        if missing:
            raise CellAuditError(f"{where}: function of {out} ('{expr}') names {', '.join(missing)}, "
                                 f"not an input port of the netlist")
    return cell


@dataclass(frozen=True)
class Arc:
    pin: str
    out: str
    positive: bool                          # the output follows the pin (else inverts it)
    side: tuple[tuple[str, int], ...]       # the other inputs' values during the arc
    when: str | None                        # Liberty `when` when the pin has several sensitisations

    @property
    def label(self) -> str:
        return f"{self.pin}->{self.out}" + (f" when {self.when}" if self.when else "")


def arcs_of(cell: CharCell) -> list[Arc]:
    out = []
    for o, expr in cell.functions:
        f = boolexpr.parse(expr, f"{cell.name} pin {o}")
        support = [p for p in cell.inputs if p in f.names()]
        for pin in support:
            side_pins = [p for p in support if p != pin]
            sens = []
            for env, _ in boolexpr.truth(boolexpr.Node("const", name="0"), side_pins):
                lo, hi = f.eval({**env, pin: 0}), f.eval({**env, pin: 1})
                if lo != hi:
                    sens.append((env, bool(hi)))
            for env, positive in sens:
                side = tuple((p, env[p]) for p in side_pins)
                when = boolexpr.condition(env, side_pins) if len(sens) > 1 and side_pins else None
                out.append(Arc(pin, o, positive, side, when))
    return out


def leakage_states(cell: CharCell) -> list[tuple[dict, str]]:
    """Every input vector with its Liberty `when` ('' for a cell without inputs)."""
    ins = cell.inputs
    return [(env, boolexpr.condition(env, ins)) for env, _ in
            boolexpr.truth(boolexpr.Node("const", name="0"), ins)]


@dataclass
class Bench:
    """One test bench in a batch deck: a cell instance with its own sources and load."""
    k: int
    cell: CharCell
    arc: Arc | None                   # None: leakage-only bench (a cell without arcs)


@dataclass
class Plan:
    """What the deck measures, to turn measures back into tables."""
    corner: str
    cells: list[CharCell]
    benches: list[Bench] = field(default_factory=list)
    leak: dict = field(default_factory=dict)     # cell name -> (bench k, [(state env, when)])
    # (cell name, output) -> max_capacitance (pF) the load axis is scaled to; an output not
    # named here takes this corner's own probe (the typical corner, which sets the axes)
    axes: dict = field(default_factory=dict)
    points: tuple = GRID                         # the grid points (i, j) the deck runs


def _timing(i: int, j: int) -> tuple[float, float, float]:
    """(ramp, expected output transition, tmax) of grid point (slew i, load fraction j), in s.
    The output transition at load fraction f is about f * MAX_TRANSITION_NS for every cell at the
    corner whose max_capacitance set the load axis, so the largest time step (a tenth of the
    fastest edge expected) is the same for every bench."""
    ramp = SLEWS_NS[i] * RAMP * 1e-9
    tr = LOAD_FRACTIONS[j] * MAX_TRANSITION_NS * 1e-9
    # the fastest output edge expected: set by the load (the fall is about half the rise) or,
    # at small loads, by the input ramp; never below EDGE_MIN
    edge = max(EDGE_MIN, 0.4 * tr, 0.06 * ramp)
    tmax = min(edge / STEPS_PER_EDGE, 50e-12)
    return ramp, tr, tmax


def _node(k: int, pin: str) -> str:
    return f"b{k}_{pin.lower()}"


def _pulse(v1: float, v2: float, ramp: float, hold: float) -> str:
    return f"[ {v1:g} {v2:g} {T0:g} {ramp:g} {ramp:g} {hold:g} 1 ]"


def deck(cells: list[CharCell], corner: str, only: list[Arc] | None = None,
         axes: dict | None = None, points=GRID) -> tuple[str, Plan]:
    """The batch deck (model line left as {MODEL_LIB}, filled in by the worker that runs it).
    `only`: simulate these arcs (of a one-cell batch) alone, to pin down a failure. `axes`:
    {(cell, output): max_capacitance pF} of the typical corner, so every corner's tables share
    one load axis (index_2); this corner's own max_capacitance is still probed. `points`: the
    grid points (i, j) to run (every one for a table; one to re-simulate a table's point)."""
    model, temp, vdd = LIBERTY_CORNERS[corner]
    plan = Plan(corner, cells, axes=dict(axes or {}), points=tuple(points))
    lines = [f"* static characterisation, corner {corner}: {', '.join(c.name for c in cells)}",
             "{MODEL_LIB}", f".temp {temp:g}", OPTIONS]
    for c in cells:
        lines.append(c.netlist)
    k = 0
    for c in cells:
        arcs = only if only is not None else arcs_of(c)
        first = k
        for a in arcs or [None]:
            plan.benches.append(Bench(k, c, a))
            k += 1
        plan.leak[c.name] = (first, leakage_states(c))
    saves = []
    for b in plan.benches:
        nodes = [("b%d_p" % b.k) if SUPPLY.get(p) == "p" else "0" if p in SUPPLY else _node(b.k, p)
                 for p in b.cell.ports]
        lines.append(f"vp{b.k} b{b.k}_p 0 {vdd:g}")
        side = dict(b.arc.side) if b.arc else {}
        for p in b.cell.inputs:
            lvl = vdd * side.get(p, 0)
            lines.append(f"vi{b.k}_{p.lower()} {_node(b.k, p)} 0 pulse({lvl:g} {lvl:g} 0 1n 1n 1n 1)")
        lines.append(f"x{b.k} {' '.join(nodes)} {b.cell.name}")
        saves.append(f"i(vp{b.k})")
        if b.arc:
            # the load hangs from a 0 V source: its charge is measured by the same solver as the
            # supply's, so supply minus load charge (internal energy) keeps no solver error of
            # the (much larger) load charge
            lines += [f"vl{b.k} {_node(b.k, b.arc.out)} {_node(b.k, b.arc.out)}_l 0",
                      f"cl{b.k} {_node(b.k, b.arc.out)}_l 0 {PROBE_LOADS_PF[0]}p"]
            saves += [f"v({_node(b.k, b.arc.pin)})", f"v({_node(b.k, b.arc.out)})",
                      f"i(vi{b.k}_{b.arc.pin.lower()})", f"i(vl{b.k})"]
    lines += [".control", "set noaskquit", "save " + " ".join(saves)]
    lines += _leakage_lines(plan, vdd)
    lines += _probe_lines(plan, vdd)
    lines += _grid_lines(plan, vdd)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", plan


def _src(b: Bench, p: str) -> str:
    return f"@vi{b.k}_{p.lower()}[pulse]"


def _leakage_lines(plan: Plan, vdd: float) -> list[str]:
    out = []
    n_states = max(len(s) for _, s in plan.leak.values())
    for s in range(n_states):
        for name, (k, states) in plan.leak.items():
            if s < len(states):
                b = plan.benches[k]
                for p, v in states[s][0].items():
                    out.append(f"alter {_src(b, p)} = [ {vdd * v:g} {vdd * v:g} 0 1n 1n 1n 1 ]")
        out.append("op")
        for name, (k, states) in plan.leak.items():
            if s < len(states):
                out += [f"let lk{k}_{s} = i(vp{k})", f"print lk{k}_{s}"]
    # back to each bench's side values
    for b in plan.benches:
        side = dict(b.arc.side) if b.arc else {}
        for p in b.cell.inputs:
            lvl = vdd * side.get(p, 0)
            out.append(f"alter {_src(b, p)} = [ {lvl:g} {lvl:g} 0 1n 1n 1n 1 ]")
    return out


def _edge_meas(name: str, b: Bench, vdd: float, td: float = 0.0) -> list[str]:
    """20-80 % output transitions of bench b (rise and fall)."""
    o = f"v({_node(b.k, b.arc.out)})"
    lo, hi = SLEW_LO * vdd, SLEW_HI * vdd
    return [f"meas tran {name}r{b.k} trig {o} val={lo:g} rise=1 targ {o} val={hi:g} rise=1",
            f"meas tran {name}f{b.k} trig {o} val={hi:g} fall=1 targ {o} val={lo:g} fall=1"]


def _arc_benches(plan: Plan) -> list[Bench]:
    return [b for b in plan.benches if b.arc]


def _outputs(plan: Plan) -> dict[tuple[str, str], list[Bench]]:
    outs: dict[tuple[str, str], list[Bench]] = {}
    for b in _arc_benches(plan):
        outs.setdefault((b.cell.name, b.arc.out), []).append(b)
    return outs


def out_id(plan: Plan, cell: str, out: str) -> int:
    return list(_outputs(plan)).index((cell, out))


def _probe_lines(plan: Plan, vdd: float) -> list[str]:
    """Probe transients at PROBE_SLEW; per output the load where the transition reaches
    MAX_TRANSITION_NS: a secant through PROBE_LOADS_PF gives c1 per bench, a third transient at
    each bench's c1 and a secant through (cb, c1) gives c2; the output's max_capacitance cm<o> is
    the smallest c2 of its benches and edges. Control variables carry values across transients
    (a measure vector lives in its own plot only)."""
    benches = _arc_benches(plan)
    if not benches:
        return []
    ramp = PROBE_SLEW * RAMP * 1e-9
    mt = MAX_TRANSITION_NS * 1e-9
    # the probe loads sit up to several times past a weak cell's max_capacitance at a slow corner
    # (buf_1, hvt PMOS, ss_n40C_1v28: 0.1 pF is about 2x it, and 4 max_transitions were too short;
    # o22ai_1, mux2i_1, o211ai_1 there did not reach 80 % within 12; a longer hold moves no
    # measure of a cell that settled before: nand2_1 at tt gave the same tables to every digit)
    hold = 0.5e-9 + PROBE_HOLD_X * mt
    stop = T0 + 2 * (ramp + hold)
    tran = f"tran {mt / 200:g} {stop:g} 0 {mt / 50:g}"
    out = [f"alter {_src(b, b.arc.pin)} = {_pulse(0, vdd, ramp, hold)}" for b in benches]
    ca, cb = (c * 1e-12 for c in PROBE_LOADS_PF)
    th = DELAY_TH * vdd
    for n, c in (("pa", ca), ("pb", cb)):
        out += [f"alter cl{b.k} = {c:g}" for b in benches]
        out.append(tran)
        for b in benches:
            out += _edge_meas(n, b, vdd)
            out += [f"set v{n}{e}{b.k} = \"$&{n}{e}{b.k}\"" for e in "rf"]
            # delay after each input edge at both probe loads: with the transitions they give
            # each grid point's settling time (_settle_lines)
            vin, vout = f"v({_node(b.k, b.arc.pin)})", f"v({_node(b.k, b.arc.out)})"
            up, down = ("rise", "fall") if b.arc.positive else ("fall", "rise")
            d = "ps" if n == "pa" else "pt"
            for edge, oedge in (("rise", up), ("fall", down)):
                out += [f"meas tran {d}{edge[0]}{b.k} trig {vin} val={th:g} {edge}=1 "
                        f"targ {vout} val={th:g} {oedge}=1",
                        f"set v{d}{edge[0]}{b.k} = \"$&{d}{edge[0]}{b.k}\""]
    for b in benches:
        for e in "rf":
            out += [f"let c1{e}{b.k} = {cb:g} + ({mt:g} - $vpb{e}{b.k}) * {cb - ca:g} "
                    f"/ ($vpb{e}{b.k} - $vpa{e}{b.k})"]
        out += [f"let c1_{b.k} = c1r{b.k}", f"if c1f{b.k} < c1_{b.k}", f" let c1_{b.k} = c1f{b.k}",
                "end", f"set vc1_{b.k} = \"$&c1_{b.k}\""]
    out += [f"alter cl{b.k} = $vc1_{b.k}" for b in benches]
    out.append(tran)
    for b in benches:
        out += _edge_meas("pc", b, vdd)
        out += [f"let c2{e}{b.k} = $vc1_{b.k} + ({mt:g} - pc{e}{b.k}) * ($vc1_{b.k} - {cb:g}) "
                f"/ (pc{e}{b.k} - $vpb{e}{b.k})" for e in "rf"]
    for o, (key, bs) in enumerate(_outputs(plan).items()):
        cands = [f"c2{e}{b.k}" for b in bs for e in "rf"]
        out.append(f"let cm{o} = {cands[0]}")
        for c in cands[1:]:
            out += [f"if {c} < cm{o}", f" let cm{o} = {c}", "end"]
        out += [f"print cm{o}", f"set vcm{o} = \"$&cm{o}\""]
        axis = plan.axes.get(key)
        for j, f in enumerate(LOAD_FRACTIONS):
            if axis is None:
                out += [f"let ldv = cm{o} * {f:g}", f"set ld{o}_{j} = \"$&ldv\""]
            else:
                out.append(f"set ld{o}_{j} = \"{axis * f * 1e-12:.6g}\"")
    return out


def _settle_lines(plan: Plan, j: int) -> list[str]:
    """Control lines setting vector s: the settling time after an input edge at load point j,
    the largest over the batch's benches and edges of delay + 2 output transitions, each
    interpolated in load between the two probes (measured at this corner, so a load axis taken
    from another corner is covered), times HOLD_SETTLE, at least HOLD_BASE. The small loads'
    fast edges set the time step of the whole transient: their windows are kept short."""
    ca, cb = (c * 1e-12 for c in PROBE_LOADS_PF)
    outs = _outputs(plan)
    out = [f"let s = {HOLD_BASE / HOLD_SETTLE:g}"]
    for b in _arc_benches(plan):
        o = list(outs).index((b.cell.name, b.arc.out))
        f = f"($ld{o}_{j} - {ca:g}) / {cb - ca:g}"
        up, down = ("r", "f") if b.arc.positive else ("f", "r")
        for edge, oe in (("r", up), ("f", down)):
            out += [f"let dd = $vps{edge}{b.k} + {f} * ($vpt{edge}{b.k} - $vps{edge}{b.k})",
                    f"let tt = $vpa{oe}{b.k} + {f} * ($vpb{oe}{b.k} - $vpa{oe}{b.k})",
                    "if dd < 0", " let dd = 0", "end", "if tt < 0", " let tt = 0", "end",
                    "let x = dd + 2 * tt", "if x > s", " let s = x", "end"]
    return out + [f"let s = {HOLD_SETTLE:g} * s"]


def _grid_lines(plan: Plan, vdd: float) -> list[str]:
    """Per grid point one transient. The hold after each input ramp is half the ramp + the
    batch's settling time at that load (_settle_lines); the stop time and integration windows
    follow from it."""
    benches = _arc_benches(plan)
    if not benches:
        return []
    outs = _outputs(plan)
    oid = {b.k: list(outs).index((b.cell.name, b.arc.out)) for b in benches}
    th = DELAY_TH * vdd
    out = []
    for i, j in plan.points:
        ramp, tr, tmax = _timing(i, j)
        out += [f"echo CA_POINT {i} {j}"] + _settle_lines(plan, j) + [
                f"let h = s + {0.5 * ramp:g}", "set vh = \"$&h\"",
                f"let x = {T0 + ramp:g} + h", "set vtf = \"$&x\"",
                f"let x = {T0 + 2 * ramp:g} + h", "set vtfe = \"$&x\"",
                f"let x = {T0 + 2 * ramp:g} + 2 * h", "set vst = \"$&x\""]
        for b in benches:
            out += [f"alter {_src(b, b.arc.pin)} = [ 0 {vdd:g} {T0:g} {ramp:g} {ramp:g} $vh 1 ]",
                    f"alter cl{b.k} = $ld{oid[b.k]}_{j}"]
        out.append(f"tran {tmax / 2:g} $vst 0 {tmax:g}")
        for b in benches:
            n = f"_{i}_{j}"
            vin, vout = f"v({_node(b.k, b.arc.pin)})", f"v({_node(b.k, b.arc.out)})"
            up, down = ("rise", "fall") if b.arc.positive else ("fall", "rise")
            pin_src = f"vi{b.k}_{b.arc.pin.lower()}"
            out += [
                f"meas tran du{b.k}{n} trig {vin} val={th:g} rise=1 targ {vout} val={th:g} {up}=1",
                f"meas tran dd{b.k}{n} trig {vin} val={th:g} fall=1 targ {vout} val={th:g} {down}=1",
                f"meas tran tr{b.k}{n} trig {vout} val={SLEW_LO * vdd:g} rise=1 targ {vout} val={SLEW_HI * vdd:g} rise=1",
                f"meas tran tf{b.k}{n} trig {vout} val={SLEW_HI * vdd:g} fall=1 targ {vout} val={SLEW_LO * vdd:g} fall=1",
                f"meas tran qa{b.k}{n} integ i(vp{b.k}) from={T0:g} to=$vtf",
                f"meas tran qb{b.k}{n} integ i(vp{b.k}) from=$vtf to=$vst",
                (f"meas tran ql{b.k}{n} integ i(vl{b.k}) from={T0:g} to=$vtf" if b.arc.positive
                 else f"meas tran ql{b.k}{n} integ i(vl{b.k}) from=$vtf to=$vst"),
                f"meas tran qr{b.k}{n} integ i({pin_src}) from={T0:g} to={T0 + ramp:g}",
                f"meas tran qf{b.k}{n} integ i({pin_src}) from=$vtf to=$vtfe"]
    return out


GRID_KEYS = ("du", "dd", "tr", "tf", "qa", "qb", "ql", "qr", "qf")


def measure_names(plan: Plan) -> dict[str, tuple[Bench, str]]:
    """Every measure the deck must produce -> (bench, what/point) for error messages."""
    names: dict[str, tuple[Bench, str]] = {}
    for b in _arc_benches(plan):
        for n in ("pa", "pb", "pc"):
            for e in "rf":
                names[f"{n}{e}{b.k}"] = (b, f"max_capacitance probe {n}")
                names[f"ps{e}{b.k}"] = (b, "settling probe")
                names[f"pt{e}{b.k}"] = (b, "settling probe")
        for i, j in plan.points:
            for key in GRID_KEYS:
                names[f"{key}{b.k}_{i}_{j}"] = (b, f"point slew {SLEWS_NS[i]:g} ns, load "
                                                   f"{LOAD_FRACTIONS[j]:g} x max_capacitance")
    for name, (k, states) in plan.leak.items():
        for s, (_, when) in enumerate(states):
            names[f"lk{k}_{s}"] = (plan.benches[k], f"leakage state {when or '(no inputs)'}")
    for o in range(len(_outputs(plan))):
        names[f"cm{o}"] = (_outputs(plan)[list(_outputs(plan))[o]][0], "max_capacitance")
    return names


def check_measures(plan: Plan, m: dict, log: str, failed: list[str] = ()) -> None:
    """A missing measure (no crossing, failed probe) -> error naming cell, corner, arc, point;
    `failed`: the measures ngspice said failed, in log order (the first is the cause)."""
    names = measure_names(plan)
    for name in [f for f in failed if f in names] + list(names):
        b, what = names[name]
        if name not in m:
            arc = b.arc.label if b.arc else "leakage"
            raise CellAuditError(f"{b.cell.name}: corner {plan.corner}: arc {arc}: {what}: measure "
                                 f"{name} found no value (log: {log})")


def timing_at(b: Bench, m: dict, i: int, j: int) -> dict[str, float]:
    """Delays and output transitions (ns) of bench b's arc at grid point (i, j), by the output's
    edge: du is the output edge after the input rise, the output's rise for a positive arc."""
    n = f"{b.k}_{i}_{j}"
    rise_d, fall_d = (m[f"du{n}"], m[f"dd{n}"]) if b.arc.positive else (m[f"dd{n}"], m[f"du{n}"])
    return {"cell_rise": rise_d * 1e9, "cell_fall": fall_d * 1e9,
            "rise_transition": m[f"tr{n}"] * 1e9, "fall_transition": m[f"tf{n}"] * 1e9}


def tables(plan: Plan, m: dict) -> dict[str, dict]:
    """Per cell (name -> result): index_1 (slews, ns), outputs {out: {max_capacitance, index_2}},
    arcs [{pin, out, positive, when, tables}], capacitance {pin: {rise, fall}} (pF), leakage
    [[when, nW]]. Delays/transitions in ns, energies in pJ. The plan runs every grid point."""
    if plan.points != GRID:
        raise CellAuditError(f"corner {plan.corner}: tables need every grid point, the deck ran "
                             f"{len(plan.points)}")
    vdd = LIBERTY_CORNERS[plan.corner][2]
    outs = _outputs(plan)
    res: dict[str, dict] = {}
    for c in plan.cells:
        k0, states = plan.leak[c.name]
        leak = [[when, abs(m[f"lk{k0}_{s}"]) * vdd * 1e9] for s, (_, when) in enumerate(states)]
        res[c.name] = {"index_1": list(SLEWS_NS), "outputs": {}, "arcs": [], "leakage": leak,
                       "capacitance": {}}
    qin: dict[tuple[str, str], tuple[list, list]] = {}
    for o, ((cname, out), bs) in enumerate(outs.items()):
        cm = m[f"cm{o}"] * 1e12
        axis = plan.axes.get((cname, out), cm)
        res[cname]["outputs"][out] = {"max_capacitance": cm,
                                      "index_2": [float(f"{axis * f * 1e-12:.6g}") * 1e12
                                                  for f in LOAD_FRACTIONS]}
    n_s, n_l = len(SLEWS_NS), len(LOAD_FRACTIONS)
    for b in _arc_benches(plan):
        a = b.arc
        loads = res[b.cell.name]["outputs"][a.out]["index_2"]
        tab = {k: [[0.0] * n_l for _ in range(n_s)] for k in
               ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        qr, qf = qin.setdefault((b.cell.name, a.pin), ([], []))
        for i in range(n_s):
            for j in range(n_l):
                g = {key: m[f"{key}{b.k}_{i}_{j}"] for key in GRID_KEYS}
                for kind, v in timing_at(b, m, i, j).items():
                    tab[kind][i][j] = v
                q_rise, q_fall = (g["qa"], g["qb"]) if a.positive else (g["qb"], g["qa"])
                e_load = g["ql"] * vdd        # supply energy that went into the load
                tab["rise_power"][i][j] = (-q_rise * vdd - e_load) * 1e12
                tab["fall_power"][i][j] = -q_fall * vdd * 1e12
                qr.append(abs(g["qr"]))
                qf.append(abs(g["qf"]))
        res[b.cell.name]["arcs"].append({"pin": a.pin, "out": a.out, "positive": a.positive,
                                         "when": a.when, "tables": tab})
    for (cname, pin), (qr, qf) in qin.items():
        res[cname]["capacitance"][pin] = {"rise": statistics.median(qr) / vdd * 1e12,
                                          "fall": statistics.median(qf) / vdd * 1e12}
    return res


def point_of_log(log_text: str) -> str:
    """The grid point whose transient was running when ngspice failed (from the CA_POINT echo)."""
    pts = re.findall(r"^CA_POINT (\d+) (\d+)", log_text, re.M)
    if not pts:
        return "before the grid (leakage or max_capacitance probes)"
    i, j = map(int, pts[-1])
    return f"point slew {SLEWS_NS[i]:g} ns, load {LOAD_FRACTIONS[j]:g} x max_capacitance"


class SolverError(CellAuditError):
    """ngspice stopped (no convergence, singular matrix, timeout) rather than a measure failing."""


_SOLVER = re.compile(r"singular matrix|timestep too small|simulation\(s\) aborted|"
                     r"could not be simulated|stepping failed", re.I)
_FAILED_MEAS = re.compile(r"^\s*meas\s+\w+\s+(\S+)\s.*failed!", re.M | re.I)


def run_deck(text: str, plan: Plan, work: Path, name: str) -> dict:
    """The measures of a deck; an error names the cells, corner, arc(s) and point."""
    model = LIBERTY_CORNERS[plan.corner][0]
    who = plan.cells[0].name if len(plan.cells) == 1 else f"batch {name}"
    text = text.replace("{MODEL_LIB}", ngspice.model_line(model, who))
    n_points = len(_arc_benches(plan)) * len(plan.points)
    log = work / f"{name}.log"
    try:
        res = ngspice.run(text, work, name, cell=who, timeout=300 + 2.0 * n_points,
                          allow_failed_measures=True)
        out, m = res.stdout, res.measures
    except CellAuditError as exc:
        out = log.read_text(errors="replace") if log.exists() else ""
        failed = _FAILED_MEAS.findall(out)
        if failed and not _SOLVER.search(out):
            m = {k.lower(): float(v) for k, v in ngspice._MEAS.findall(out)}
            check_measures(plan, m, str(log), failed)
        arcs = "; ".join(b.arc.label for b in _arc_benches(plan)) or "leakage"
        raise SolverError(f"{', '.join(c.name for c in plan.cells)}: corner {plan.corner}: arc(s) "
                          f"{arcs}: {point_of_log(out)}: {exc}") from None
    check_measures(plan, m, str(log), _FAILED_MEAS.findall(out))
    return m


def simulate(cells: list[CharCell], corner: str, work: Path, name: str,
             only: list[Arc] | None = None, axes: dict | None = None) -> tuple[dict, int]:
    """Tables of every cell of the batch ({cell name: result}, ngspice runs). When ngspice
    stops, the batch is split (each cell alone, then each arc alone) so the error names the
    cell, the arc and the point."""
    text, plan = deck(cells, corner, only, axes)
    try:
        return tables(plan, run_deck(text, plan, work, name)), 1
    except SolverError:
        if len(cells) > 1:
            for c in cells:
                simulate([c], corner, work, f"{name}_{c.name}", axes=axes)
        elif only is None and len(arcs_of(cells[0])) > 1:
            for n, a in enumerate(arcs_of(cells[0])):
                simulate(cells, corner, work, f"{name}_arc{n}", only=[a], axes=axes)
        raise


def run_batch(cells: list[CharCell], keys: list[str], corner: str, work: str, name: str,
              axes: dict | None = None) -> dict:
    """Engine job: one ngspice run over a batch of cells at one corner."""
    t = engine.child_cpu()
    res, runs = simulate(cells, corner, Path(work), name, axes=axes)
    return {"results": {k: res[c.name] for k, c in zip(keys, cells)},
            "cpu": engine.child_cpu() - t, "runs": runs}


def points_per_arc() -> int:
    return len(SLEWS_NS) * len(LOAD_FRACTIONS)


def n_benches(cell: CharCell) -> int:
    return max(len(arcs_of(cell)), 1)


def axes_of(cell: CharCell, result: dict) -> dict:
    """{(cell, output): max_capacitance pF} of one cell's typical-corner result: the load axes
    every other corner's tables are put on."""
    return {(cell.name, o): v["max_capacitance"] for o, v in result["outputs"].items()}


def cache_key(cell: CharCell, corner: str, axes: dict | None = None) -> str:
    """Everything the tables depend on: the netlist and functions, the corner, the point set
    and thresholds, the characteriser's source, ngspice's version and the model library."""
    import sys as _sys
    from . import corners as _corners
    from ..tools import common
    lib = common.pdk_file(ngspice.MODEL_LIB, cell.name, "ngspice")
    return engine.digest("static", cell.digest(), corner, LIBERTY_CORNERS[corner],
                         sorted((axes or {}).items()),
                         engine.source_digest(_sys.modules[__name__], _corners, boolexpr),
                         engine.tool_version(["ngspice", "-v"]), lib.read_bytes())
