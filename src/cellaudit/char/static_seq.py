"""The sequential characteriser: flip-flops (`ff`), latches (`latch`) and integrated clock gates
(`icg`) given as a SPICE netlist, their cell.yaml `sequential:` mapping (clock, next_state, clear,
preset) and output functions of the state IQ, at one corner, into Liberty data.

Every measurement is its own test bench (a cell instance with its own supply, input sources and
loads); the benches of one run are simulated side by side in each transient (models loaded once a
run). Runs of a cell at a corner: the timing deck (arcs over slew x load), the pin-energy deck,
the leakage deck, the pulse-width deck and one constraint deck per point of the constraint grid
(groups()): the benches of a bisection share the time steps of every moving edge, so a run's cost
grows with the square of its benches. An input waveform is a DC level plus steps (one pulse
source each, in series), so the one step a bisection moves is one `alter`.

Time frame of every bench: the state is set by an init event at T_INIT (a clock pulse with the
data at its init vector, or an asynchronous pin held active), the data move to their pre-test
values at T_PRE, and the test event (clock edge, asynchronous edge) has its 50 % point at T_TEST.
These times, the bisection brackets and the settling windows were dimensioned at FRAME_CORNER
(ss_100C_1v60); at another corner every one of them is stretched by the cell's frame scale
(frame_scale): the largest ratio of its arc delays there to those at FRAME_CORNER, both probed in
a frame PROBE_SCALE x as long, rounded up to SCALE_STEP, at least 1 (so the decks of a corner
where the cell is no slower are those of the fixed frames). frame_check proves the stretched frame
at the corner: every arc switches with its delay of the long frame (within FRAME_TOL), i.e. the
init event stored its value and the data settled before the test event. Input slews, loads and
the criteria below do not scale.

  1. leakage per state (inputs x stored state, the consistent ones): the supply current averaged
     over the last LEAK_AVG of a quiet window, LEAK_SETTLE after the last input moved;
  2. max_capacitance per output: clock-to-output benches at two loads, the secant to
     MAX_TRANSITION_NS; the load axis is LOAD_FRACTIONS of it (the typical corner's axis at the
     other corners, as for the combinational cells);
  3. arcs over (related-pin slew, load): clock to output (ff: rising_edge, latch: its enable's
     rising_edge, icg: CLK to GCLK combinational), clear/preset to output, latch D to output while
     transparent; their internal energy; the clock (and data) pin energy with the output idle;
  4. constraints by bisection over (constrained-pin slew, clock slew): setup/hold of every data
     pin against the capture edge, recovery/removal of clear and preset, min_pulse_width of the
     clock and of clear/preset. CRITERION: a capture passes when the output shows the captured
     value within 1.1 x the nominal clock-to-output delay (10 % push-out, the nominal delay taken
     with the data far from the edge) and still holds it at the end of the window; a hold,
     removal or a capture that leaves the output unchanged passes when the output keeps its value
     at those two times. Every bracket is checked before the bisection: a constraint that never
     or always passes is an error naming the cell, corner and constraint."""
from __future__ import annotations

import dataclasses
import hashlib
import itertools
import math
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from .. import oppoints
from ..errors import CellAuditError
from ..tools import ngspice
from ..views.verilog import SEQ_TYPES
from . import boolexpr
from .corners import (DELAY_TH, LOAD_FRACTIONS, MAX_TRANSITION_NS, SLEW_HI,
                      SLEW_LO, SLEWS_NS)
from .static_char import (CellPins, EDGE_MIN, GRID, PROBE_LOADS_PF, RAMP, STEPS_PER_EDGE, SUPPLY,
                          subckt_text)

CONS_SLEWS_NS = (0.01, 0.5, 1.5)      # constrained pin and clock slews of the constraint tables
MPW_SLEW_NS = SLEWS_NS[0]             # pulse-width benches: the fastest edges
CONS_LOAD_PF = 0.005                  # output load of the constraint benches
PUSHOUT = 1.1                         # capture criterion: 10 % push-out of clock-to-output


def _conditions(corner: str) -> tuple[str, float, float]:
    """(model section, temperature C, VDD) of any corner of operating_points.yaml, shipped or not
    (the frame probes also run at kit corners the Liberty does not ship)."""
    c = oppoints.corner(corner)
    return c.model, c.temp, c.vdd


BISECT_STEPS = 11                     # 5 ns bracket / 2^11: 2.4 ps
@dataclass(frozen=True)
class Frame:
    """Times of a bench (s): init clock pulse at t_init, width init_w; data to their pre-test
    values at t_pre; the test event's 50 % point at t_test. `scale`: the corner's frame scale
    (frame_scale) these times were stretched by; every other time of a bench (brackets, settling
    windows, holds) is its nominal value times `scale` (Frame.t)."""
    t_init: float
    init_w: float
    t_pre: float
    t_test: float
    t_back: float = 0.0     # timing frame: the pin-power benches toggle back here
    scale: float = 1.0

    def scaled(self, s: float) -> "Frame":
        return Frame(self.t_init * s, self.init_w * s, self.t_pre * s, self.t_test * s,
                     self.t_back * s, self.scale * s)

    def t(self, nominal: float) -> float:
        """A nominal duration (s) of the frames dimensioned at FRAME_CORNER, at this frame's scale."""
        return nominal * self.scale

    def bracket(self, kind: str) -> tuple[float, float]:
        return tuple(x * self.scale for x in BRACKET[kind])


# init clock pulse (fast edges): not before 0.3 ns (the DC operating point of a register can sit
# near its metastable point), and wide: dfrtp_2 did not capture with a 0.3 ns pulse at tt
T_INIT, INIT_W = 0.3e-9, 0.8e-9
INIT_SLEW = SLEWS_NS[0]               # ns, every edge that is not measured
T_PRE = 1.5e-9                        # data to their pre-test values (50 % point)
T_TEST = 5.5e-9                       # test edge (50 % point)
SETTLE = 1.5e-9                       # window after the last moving edge
FRAME_CONS = Frame(T_INIT, INIT_W, T_PRE, T_TEST)
# the timing grid moves no edge by bisection: a short frame, the test ramp starting at t_test
# (the fast edges of small loads set a time step of a few ps for the whole transient)
FRAME_TIMING = Frame(0.3e-9, 0.8e-9, 1.3e-9, 1.6e-9, t_back=2.6e-9)
LEAK_SETTLE, LEAK_AVG = 3e-9, 0.5e-9
# bisection brackets: offset x of the moving edge's 50 % point from T_TEST (s), pass side first
# (the latch of dlclkp_1 at ss_100C_1v60 with 1.5 ns slews still captured GATE moving 1.2 ns
# before the clock's 50 % point: the brackets reach 2.5 ns)
BRACKET = {"setup": (-2.5e-9, 1.5e-9), "hold": (2.5e-9, -2.5e-9),
           "recovery": (-2.5e-9, 1.5e-9), "removal": (2.5e-9, -2.5e-9),
           "mpw_high": (1.5e-9, 0.0), "mpw_low": (-1.5e-9, 0.0)}


@dataclass(frozen=True)
class SeqCell(CellPins):
    """A sequential cell: netlist, ports, type, clock pin, next_state / clear / preset (Verilog
    or Liberty expressions over pins and IQ), output functions of IQ (and pins)."""
    name: str
    netlist: str
    ports: tuple[str, ...]
    kind: str
    clock: str
    next_state: str
    clear: str | None
    preset: str | None
    functions: tuple[tuple[str, str], ...]
    source: str = "-"

    def expr(self, text: str, what: str) -> boolexpr.Node:
        return boolexpr.parse(text, f"{self.name} {what}")

    @property
    def data_pins(self) -> list[str]:
        return [p for p in self.inputs if p in self.expr(self.next_state, "next_state").names()]

    @property
    def async_pins(self) -> list[tuple[str, str, int]]:
        """(pin, 'clear'|'preset', active level)."""
        out = []
        for role in ("clear", "preset"):
            text = getattr(self, role)
            if text:
                f = self.expr(text, role)
                for p in sorted(f.names()):
                    out.append((p, role, next(v for v in (0, 1) if f.eval({p: v}))))
        return out

    def digest(self) -> str:
        return hashlib.sha256(repr(dataclasses.astuple(self)).encode()).hexdigest()


def from_netlist(path: Path | str, subckt: str, seq: dict, functions: dict[str, str],
                 netlist_text: str | None = None) -> SeqCell:
    path = Path(path)
    where = f"{subckt} ({path.name})"
    try:
        text = netlist_text if netlist_text is not None else path.read_text()
    except OSError as exc:
        raise CellAuditError(f"{where}: cannot read netlist ({exc.strerror})") from None
    body, ports = subckt_text(text, subckt, where)
    kind = seq.get("type")
    if kind not in SEQ_TYPES:
        raise CellAuditError(f"{where}: sequential.type '{kind}' is not one of {', '.join(SEQ_TYPES)}")
    cell = SeqCell(subckt, body, tuple(ports), kind, seq.get("clock", ""), seq.get("next_state", ""),
                   seq.get("clear"), seq.get("preset"), tuple(functions.items()), str(path))
    if cell.clock not in cell.inputs:
        raise CellAuditError(f"{where}: sequential.clock '{cell.clock}' is not an input port of the netlist")
    names = {"IQ"} | set(cell.inputs)
    for what, text in [("next_state", cell.next_state), ("clear", cell.clear),
                       ("preset", cell.preset)] + [(f"function of {o}", e) for o, e in cell.functions]:
        if text is None:
            continue
        missing = sorted(cell.expr(text, what).names() - names)
        if missing:
            raise CellAuditError(f"{where}: {what} ('{text}') names {', '.join(missing)}, not an "
                                 f"input port of the netlist nor IQ")
    for o in cell.outputs:
        if o not in ports:
            raise CellAuditError(f"{where}: output {o} is not a port of the netlist")
    if not cell.data_pins:
        raise CellAuditError(f"{where}: next_state ('{cell.next_state}') names no input pin")
    return cell


# ---------------------------------------------------------------- benches

@dataclass
class Wave:
    """An input: DC level (0/1) plus steps [[t50 s, to level, slew ns]]; a constraint bench's
    info["moving"] = (pin, step index) names the step a bisection moves (t50 = T_TEST + x)."""
    level: int
    steps: list = field(default_factory=list)

    def step(self, t50: float, to: int, slew: float) -> "Wave":
        self.steps.append([t50, to, slew])
        return self


@dataclass
class Bench:
    k: int
    role: str                       # arc | cons | leak | pinpow
    waves: dict                     # pin -> Wave
    load: float = CONS_LOAD_PF      # pF (arcs: altered per point)
    info: dict = field(default_factory=dict)


def _ramp(slew_ns: float) -> float:
    return slew_ns * RAMP * 1e-9


def _capture_env(cell: SeqCell, q: int) -> dict[str, int]:
    """Data and async pins such that the capture event stores q (async inactive)."""
    f = cell.expr(cell.next_state, "next_state")
    base = {p: 1 - lvl for p, _, lvl in cell.async_pins}
    data = cell.data_pins
    for bits in itertools.product((0, 1), repeat=len(data)):
        env = dict(zip(data, bits))
        if all(f.eval({**env, "IQ": iq}) == q for iq in (0, 1)):
            return {**base, **env}
    raise CellAuditError(f"{cell.name}: no data vector makes next_state ('{cell.next_state}') {q}")


def _init_waves(cell: SeqCell, q: int, fr: "Frame") -> dict[str, Wave]:
    """Waves that store q by fr.t_init + fr.init_w and leave the clock idle (ff: low after a pulse;
    latch: low (closed) after a pulse; icg: CLK low, transparent, so IQ follows the data)."""
    env = _capture_env(cell, q)
    w = {p: Wave(env.get(p, 0)) for p in cell.inputs}
    clk = w[cell.clock]
    if cell.kind in ("ff", "latch"):
        clk.step(fr.t_init, 1, INIT_SLEW).step(fr.t_init + fr.init_w, 0, INIT_SLEW)
    return w


def _move(w: Wave, t50: float, to: int, slew: float) -> None:
    """Move a wave to level `to` at t50 (no step when it is there already)."""
    cur = w.steps[-1][1] if w.steps else w.level
    if cur != to:
        w.step(t50, to, slew)


def _out_value(cell: SeqCell, out: str, iq: int, pins: dict[str, int]) -> int:
    return cell.expr(dict(cell.functions)[out], f"function of {out}").eval({**pins, "IQ": iq})


def _final_levels(waves: dict[str, Wave]) -> dict[str, int]:
    return {p: (w.steps[-1][1] if w.steps else w.level) for p, w in waves.items()}


def _settle(cell: SeqCell, w: dict[str, Wave], env: dict[str, int], t50: float) -> None:
    for p, v in env.items():
        _move(w[p], t50, v, INIT_SLEW)


def _before_after(cell: SeqCell, w: dict[str, Wave], iq: tuple[int, int], out: str, fr: "Frame") -> tuple[int, int]:
    """The output's value before and after the test event of a bench (pins at their final
    levels after; the moving pin at its level before the last step, before)."""
    after = _final_levels(w)
    before = {p: (x.steps[-2][1] if len(x.steps) > 1 else x.level) if x.steps and
              x.steps[-1][0] >= fr.t_test - 1e-12 else after[p] for p, x in w.items()}
    return _out_value(cell, out, iq[0], before), _out_value(cell, out, iq[1], after)


def arc_benches(cell: SeqCell, fr: "Frame" = None) -> list[Bench]:
    """Benches whose tables run over (related-pin slew, load): every related pin and stored-state
    change; the related pin's last step (at fr.t_test) takes the slew of the grid point."""
    fr = fr or FRAME_CONS
    out: list[Bench] = []
    for q in (0, 1):
        if cell.kind == "icg":
            # CLK low: the latch follows GATE. q = 1: GATE = 1, CLK rises, GCLK rises; q = 0: CLK
            # high with GATE = 1 stored, CLK falls, GCLK falls (a combinational arc CLK -> GCLK)
            w = _init_waves(cell, 1, fr)
            if q == 0:
                w[cell.clock].step(fr.t_pre, 1, INIT_SLEW)
            w[cell.clock].step(fr.t_test, q, INIT_SLEW)
            out.append(Bench(0, "arc", w, info={"related": cell.clock, "iq": (1, 1),
                                                "type": "combinational"}))
            continue
        # clock (latch: enable) rises with the data set to store q over 1 - q
        w = _init_waves(cell, 1 - q, fr)
        _settle(cell, w, _capture_env(cell, q), fr.t_pre)
        w[cell.clock].step(fr.t_test, 1, INIT_SLEW)
        out.append(Bench(0, "arc", w, info={"related": cell.clock, "iq": (1 - q, q),
                                            "type": "rising_edge"}))
    for pin, role, act in cell.async_pins:
        forced = 0 if role == "clear" else 1
        w = _init_waves(cell, 1 - forced, fr)
        w[pin].step(fr.t_test, act, INIT_SLEW)
        out.append(Bench(0, "arc", w, info={"related": pin, "iq": (1 - forced, forced), "type": role}))
    if cell.kind == "latch":
        # transparent: the enable high from fr.t_pre, the first data pin moves at fr.t_test
        d = cell.data_pins[0]
        for q in (0, 1):
            w = _init_waves(cell, 1 - q, fr)
            w[cell.clock].step(fr.t_pre, 1, INIT_SLEW)
            w[d].step(fr.t_test, _capture_env(cell, q)[d], INIT_SLEW)
            out.append(Bench(0, "arc", w, info={"related": d, "iq": (1 - q, q), "type": "combinational"}))
    for b in out:
        b.info["step"] = (b.info["related"], len(b.waves[b.info["related"]].steps) - 1)
        b.info["changes"] = {o: _before_after(cell, b.waves, b.info["iq"], o, fr) for o in cell.outputs}
    return out


def pin_power_benches(cell: SeqCell, fr: "Frame" = None) -> list[Bench]:
    """The clock pin and each data pin toggling (up at fr.t_test, down at T_BACK) with the output
    idle: the stored state 0 and the data at the vector that stores 0."""
    fr = fr or FRAME_CONS
    out = []
    for pin in [cell.clock] + [p for p in cell.data_pins if p != cell.clock]:
        w = _init_waves(cell, 0, fr)
        lvl = _final_levels(w)[pin]
        w[pin].step(fr.t_test, 1 - lvl, INIT_SLEW).step(fr.t_back, lvl, INIT_SLEW)
        if any(a != b for a, b in (_before_after(cell, w, (0, 0), o, fr) for o in cell.outputs)):
            continue
        out.append(Bench(0, "pinpow", w, info={"pin": pin, "first_up": lvl == 0}))
    return out


def _constraint_sides(cell: SeqCell, pin: str, a: int, b: int, kind: str):
    """(env of the other data pins and IQ, captured value X) for pin moving a -> b near the
    closing edge: setup captures f(b), hold f(a); a stored state the capture changes first."""
    f = cell.expr(cell.next_state, "next_state")
    others = [p for p in cell.data_pins if p != pin]
    best = None
    for bits in itertools.product((0, 1), repeat=len(others) + 1):
        env = dict(zip(others + ["IQ"], bits))
        fa, fb = f.eval({**env, pin: a}), f.eval({**env, pin: b})
        if fa == fb:
            continue
        x = fb if kind == "setup" else fa
        if best is None or (env["IQ"] != x and best[0]["IQ"] == best[1]):
            best = (env, x)
    return best


def _cons_bench(cell: SeqCell, w: dict, info: dict, fr: "Frame") -> Bench:
    out0 = cell.outputs[0]
    before, after = _before_after(cell, w, info["iq"], out0, fr)
    info.update(expect=after, pushout=info.get("pushout", True) and before != after and cell.kind != "latch")
    return Bench(0, "cons", w, info=info)


def constraint_benches(cell: SeqCell, fr: "Frame" = None) -> list[Bench]:
    """Setup/hold of every data pin (both edges) and recovery/removal of every clear/preset pin
    over (constrained slew, clock slew); min_pulse_width of the clock and of clear/preset."""
    fr = fr or FRAME_CONS
    out = []
    close = 0 if cell.kind == "latch" else 1      # the clock edge that closes the capture
    cname = "rising" if close else "falling"
    for pin in cell.data_pins:
        for a, b in ((0, 1), (1, 0)):
            for kind in ("setup", "hold"):
                sides = _constraint_sides(cell, pin, a, b, kind)
                if sides is None:
                    continue
                env, x = sides
                for i, ds in enumerate(CONS_SLEWS_NS):
                    for j, cs in enumerate(CONS_SLEWS_NS):
                        w = _init_waves(cell, env["IQ"], fr)
                        _settle(cell, w, {**{p: v for p, v in env.items() if p != "IQ"}, pin: a}, fr.t_pre)
                        if cell.kind == "latch":
                            w[cell.clock].step(fr.t_pre, 1, INIT_SLEW)
                        w[pin].step(fr.t_test + fr.bracket(kind)[0], b, ds)
                        w[cell.clock].step(fr.t_test, close, cs)
                        out.append(_cons_bench(cell, w, {
                            "cons": f"{kind}_{cname}", "pin": pin, "edge": "rise" if b else "fall",
                            "i": i, "j": j, "iq": (env["IQ"], x), "moving": (pin, len(w[pin].steps) - 1),
                            "bracket": fr.bracket(kind), "sign": -1 if kind == "setup" else 1}, fr))
    for pin, role, act in cell.async_pins:
        forced = 0 if role == "clear" else 1
        for kind in ("recovery", "removal"):
            for i, ds in enumerate(CONS_SLEWS_NS):
                for j, cs in enumerate(CONS_SLEWS_NS):
                    w = _init_waves(cell, forced, fr)
                    w[pin].level = act
                    _settle(cell, w, {p: v for p, v in _capture_env(cell, 1 - forced).items()
                                      if p != pin}, fr.t_pre)
                    w[pin].step(fr.t_test + fr.bracket(kind)[0], 1 - act, ds)
                    w[cell.clock].step(fr.t_test, close, cs)
                    x = 1 - forced if kind == "recovery" else forced
                    out.append(_cons_bench(cell, w, {
                        "cons": f"{kind}_{cname}", "pin": pin, "edge": "fall" if act else "rise",
                        "i": i, "j": j, "iq": (forced, x), "moving": (pin, len(w[pin].steps) - 1),
                        "bracket": fr.bracket(kind), "sign": -1 if kind == "recovery" else 1}, fr))
    if cell.kind != "icg":
        # the capture pulse of the clock (high), and for a flip-flop the low pulse before it
        w = _init_waves(cell, 0, fr)
        _settle(cell, w, _capture_env(cell, 1), fr.t_pre)
        c = w[cell.clock]
        c.step(fr.t_test, 1, MPW_SLEW_NS).step(fr.t_test + fr.bracket("mpw_high")[0], 0, MPW_SLEW_NS)
        out.append(_cons_bench(cell, w, {"cons": "mpw_high", "pin": cell.clock, "i": 0, "j": 0,
                                         "iq": (0, 1), "moving": (cell.clock, len(c.steps) - 1),
                                         "bracket": fr.bracket("mpw_high"), "sign": 1, "pushout": False}, fr))
        if cell.kind == "ff":
            w = _init_waves(cell, 0, fr)
            c = w[cell.clock]
            c.step(fr.t_init + fr.init_w + fr.t(0.2e-9), 1, MPW_SLEW_NS)     # high (a capture of 0 again)
            _settle(cell, w, _capture_env(cell, 1), fr.t_pre)
            c.step(fr.t_test + fr.bracket("mpw_low")[0], 0, MPW_SLEW_NS).step(fr.t_test, 1, MPW_SLEW_NS)
            out.append(_cons_bench(cell, w, {"cons": "mpw_low", "pin": cell.clock, "i": 0, "j": 0,
                                             "iq": (0, 1), "moving": (cell.clock, len(c.steps) - 2),
                                             "bracket": fr.bracket("mpw_low"), "sign": -1, "pushout": False}, fr))
        for pin, role, act in cell.async_pins:
            forced = 0 if role == "clear" else 1
            w = _init_waves(cell, 1 - forced, fr)
            w[pin].step(fr.t_test, act, MPW_SLEW_NS).step(fr.t_test + fr.bracket("mpw_high")[0], 1 - act, MPW_SLEW_NS)
            out.append(_cons_bench(cell, w, {
                "cons": f"mpw_{'high' if act else 'low'}", "pin": pin, "i": 0, "j": 0,
                "iq": (1 - forced, forced), "moving": (pin, 1), "bracket": fr.bracket("mpw_high"),
                "sign": 1, "pushout": False}, fr))
    return out


def leak_benches(cell: SeqCell, fr: "Frame" = None) -> list[Bench]:
    """One bench a consistent (inputs, IQ) state: IQ set by the init event, then every input to
    its state value at fr.t_pre (the clock last, so that no capture changes IQ)."""
    fr = fr or FRAME_CONS
    out = []
    f = cell.expr(cell.next_state, "next_state")
    ins = cell.inputs
    for bits in itertools.product((0, 1), repeat=len(ins)):
        env = dict(zip(ins, bits))
        for iq in (0, 1):
            forced = [0 if role == "clear" else 1 for p, role, act in cell.async_pins if env[p] == act]
            if forced and iq != forced[0]:
                continue
            transparent = (cell.kind == "latch" and env[cell.clock] == 1) or \
                          (cell.kind == "icg" and env[cell.clock] == 0)
            if transparent and not forced and f.eval({**env, "IQ": iq}) != iq:
                continue
            w = _init_waves(cell, iq, fr)
            if cell.kind == "icg" and env[cell.clock] == 1:
                w[cell.clock].step(fr.t_pre - fr.t(0.5e-9), 1, INIT_SLEW)      # closes on iq
            elif cell.kind != "icg" and env[cell.clock] == 1 and not transparent:
                # a flip-flop clock high: rise while the data still store iq, then move them
                w[cell.clock].step(fr.t_pre - fr.t(0.5e-9), 1, INIT_SLEW)
            _settle(cell, w, {p: env[p] for p in ins if p != cell.clock}, fr.t_pre)
            if transparent:
                _move(w[cell.clock], fr.t_pre + fr.t(0.5e-9), env[cell.clock], INIT_SLEW)
            outs = {o: _out_value(cell, o, iq, env) for o in cell.outputs}
            when = boolexpr.condition({**env, **outs}, ins + cell.outputs)
            out.append(Bench(0, "leak", w, info={"when": when}))
    return out


# ---------------------------------------------------------------- decks

def _node(k: int, pin: str) -> str:
    return f"b{k}_{pin.lower()}"


def _src(k: int, pin: str, s: int) -> str:
    return f"vs{k}_{pin.lower()}_{s}"


def _step_vec(dv: float, t50: float, slew_ns: float, ramp_var: str | None = None) -> str:
    r = _ramp(slew_ns)
    return f"[ 0 {dv:g} {t50 - r / 2:g} {r:g} {r:g} 1 2 ]"


def _netlist(cell: SeqCell, benches: list[Bench], vdd: float) -> list[str]:
    lines = [cell.netlist]
    for b in benches:
        lines.append(f"vp{b.k} b{b.k}_p 0 {vdd:g}")
        for p, w in b.waves.items():
            n = _node(b.k, p)
            nodes = [f"{n}_0"] + [f"{n}_{s + 1}" for s in range(len(w.steps) - 1)] + [n]
            lines.append(f"vi{b.k}_{p.lower()} {nodes[0]} 0 {w.level * vdd:g}")
            prev = w.level
            for s, (t50, to, slew) in enumerate(w.steps):
                r = _ramp(slew)
                lines.append(f"{_src(b.k, p, s)} {nodes[s + 1]} {nodes[s]} pulse(0 {(to - prev) * vdd:g} "
                             f"{t50 - r / 2:g} {r:g} {r:g} 1 2)")
                prev = to
            if not w.steps:
                lines[-1] = f"vi{b.k}_{p.lower()} {n} 0 {w.level * vdd:g}"
        for o in cell.outputs:
            lines += [f"vl{b.k}_{o.lower()} {_node(b.k, o)} {_node(b.k, o)}_l 0",
                      f"cl{b.k}_{o.lower()} {_node(b.k, o)}_l 0 {b.load:g}p"]
        ports = [f"b{b.k}_p" if SUPPLY.get(p) == "p" else "0" if p in SUPPLY else _node(b.k, p)
                 for p in cell.ports]
        lines.append(f"x{b.k} {' '.join(ports)} {cell.name}")
    return lines


def _number(benches: list[Bench]) -> list[Bench]:
    for k, b in enumerate(benches):
        b.k = k
    return benches


def _header(cell: SeqCell, corner: str, what: str) -> list[str]:
    model, temp, vdd = _conditions(corner)
    return [f"* sequential characterisation ({what}), corner {corner}: {cell.name}", "{MODEL_LIB}",
            f".temp {temp:g}"]


def _changed(b: Bench) -> list[tuple[str, str]]:
    """(output, 'rise'|'fall') the bench's test event moves."""
    return [(o, "rise" if after else "fall") for o, (before, after) in b.info["changes"].items()
            if before != after]


def _schedule(benches: list[Bench], fr: Frame, slew: float | None, vdd: float) -> list[str]:
    """alter lines that put every step of a timing bench on this point's schedule: the steps at
    fr.t_pre at control variable $vtp (50 % point), the steps at fr.t_test starting their ramp at
    $vtt (the measured edge at `slew`; None: keep each step's own slew), those after fr.t_test
    at $vtt plus their offset; init steps stay."""
    out = []
    for b in benches:
        for p, w in b.waves.items():
            for s, (t50, to, sl) in enumerate(w.steps):
                if t50 < fr.t_pre - 1e-12:
                    continue
                r = _ramp(slew if (slew is not None and t50 >= fr.t_test - 1e-12) else sl)
                dv = _dv(b, p, s, vdd)
                if abs(t50 - fr.t_pre) < 1e-12:
                    out += [f"let x = $vtp - {r / 2:g}", "set vx = \"$&x\""]
                else:
                    out += [f"let x = $vtt + {t50 - fr.t_test:g} * $vsh", "set vx = \"$&x\""]
                out.append(f"alter @{_src(b.k, p, s)}[pulse] = [ 0 {dv:g} $vx {r:g} {r:g} 1 2 ]")
    return out


def timing_deck(cell: SeqCell, corner: str, axis: dict | None = None,
                part: str = "arcs", scale: float = 1.0, points=GRID) -> tuple[str, list[Bench]]:
    """Deck A: max_capacitance probes and the (slew, load) grid of every arc and pin-power bench.
    `axis`: {output: max_capacitance pF} of the typical corner (else this corner's own).
    `points`: the grid points (i, j) to run (every one for a table; one to re-simulate a point).

    Each point's schedule is as short as its load allows (the small loads' fast edges set a time
    step of a few ps for the whole transient): the outputs settle within h (_settle_lines) after
    the init capture (pre-test data at the init's end + h) and after the data moves (the test
    ramp starts h later). The init and the probes' holds stretch with `scale` (frame_scale)."""
    fr = FRAME_TIMING.scaled(scale)
    _, _, vdd = _conditions(corner)
    arcs = arc_benches(cell, fr) if part == "arcs" else []
    benches = _number(arcs or pin_power_benches(cell, fr))
    th, lo, hi = DELAY_TH * vdd, SLEW_LO * vdd, SLEW_HI * vdd
    lines = _header(cell, corner, "timing") + _netlist(cell, benches, vdd)
    saves = []
    for b in benches:
        saves.append(f"i(vp{b.k})")
        saves += [f"v({_node(b.k, p)})" for p in cell.inputs]
        saves += [f"v({_node(b.k, o)})" for o in cell.outputs]
        saves += [f"i(vl{b.k}_{o.lower()})" for o in cell.outputs]
        saves += [f"i(vi{b.k}_{p.lower()})" for p in cell.inputs]
    c = [".control", "set noaskquit", "save " + " ".join(saves)]
    mt = MAX_TRANSITION_NS * 1e-9
    init_end = fr.t_init + fr.init_w
    # probes: every arc bench at two loads, the related edge at the middle slew, long holds
    pr = _ramp(SLEWS_NS[2])
    hp = fr.t(0.3e-9 + PROBE_HOLD_X * mt)
    c += [f"set vtp = \"{init_end + hp:g}\"", f"set vtt = \"{init_end + 2 * hp:g}\"", "set vsh = \"1\""]
    c += _schedule(arcs, fr, SLEWS_NS[2], vdd)
    if not arcs:
        return _pin_points(cell, benches, fr, vdd, lines, c)
    stop_p = init_end + 3 * hp + pr
    td_p = init_end + 2 * hp - 1e-12
    for n, load in (("pa", PROBE_LOADS_PF[0]), ("pb", PROBE_LOADS_PF[1])):
        c += [f"alter cl{b.k}_{o.lower()} = {load * 1e-12:g}" for b in arcs for o in cell.outputs]
        c.append(f"tran {mt / 200:g} {stop_p:g} 0 {mt / 50:g}")
        for b in arcs:
            rel = _node(b.k, b.info["related"])
            for o, e in _changed(b):
                v = f"v({_node(b.k, o)})"
                a, z = (lo, hi) if e == "rise" else (hi, lo)
                c += [f"meas tran {n}{b.k}_{o.lower()} trig {v} val={a:g} {e}=1 td={td_p:g} "
                      f"targ {v} val={z:g} {e}=1 td={td_p:g}",
                      f"set v{n}{b.k}_{o.lower()} = \"$&{n}{b.k}_{o.lower()}\""]
                c += [f"meas tran d{n}{b.k}_{o.lower()} trig v({rel}) val={th:g} cross=1 td={td_p:g} "
                      f"targ {v} val={th:g} {e}=1 td={td_p:g}",
                      f"set vd{n}{b.k}_{o.lower()} = \"$&d{n}{b.k}_{o.lower()}\""]
    ca, cb = (x * 1e-12 for x in PROBE_LOADS_PF)
    for oi, o in enumerate(cell.outputs):
        cands = []
        for b in arcs:
            if any(x == o for x, _ in _changed(b)):
                key = f"{b.k}_{o.lower()}"
                c.append(f"let c1_{key} = {cb:g} + ({mt:g} - $vpb{key}) * {cb - ca:g} / ($vpb{key} - $vpa{key})")
                cands.append(f"c1_{key}")
        c.append(f"let cm{oi} = {cands[0]}")
        for x in cands[1:]:
            c += [f"if {x} < cm{oi}", f" let cm{oi} = {x}", "end"]
        c += [f"print cm{oi}", f"set vcm{oi} = \"$&cm{oi}\""]
        for j, f in enumerate(LOAD_FRACTIONS):
            if axis and o in axis:
                c.append(f"set ld{oi}_{j} = \"{axis[o] * f * 1e-12:.6g}\"")
            else:
                c += [f"let ldv = cm{oi} * {f:g}", f"set ld{oi}_{j} = \"$&ldv\""]
    c.append("let sc = 1")
    for oi, o in enumerate(cell.outputs):
        if axis and o in axis:
            c += [f"let r = {axis[o] * 1e-12:.6g} / $vcm{oi}", "if r > sc", " let sc = r", "end"]
    c.append("set vsc = \"$&sc\"")
    from .static_char import _timing
    for i, j in points:
        s = SLEWS_NS[i]
        r = _ramp(s)
        _, tr, tmax = _timing(i, j)
        # h: settling after an event at this load; the pin-power benches toggle back h after
        # their first ramp ($vsh scales the offsets of the steps after t_test)
        c += [f"echo CA_POINT {i} {j}"] + _settle_lines(cell, arcs, j, ca, cb) + [
              "set vh = \"$&h\"",
              f"let x = {init_end:g} + h", "set vtp = \"$&x\"",
              f"let x = {init_end:g} + 2 * h", "set vtt = \"$&x\"",
              f"let x = ({r:g} + h) / {fr.t_back - fr.t_test:g}", "set vsh = \"$&x\"",
              f"let x = {init_end:g} + 3 * h + 2 * {r:g} + h", "set vst = \"$&x\"",
              f"let x = {init_end:g} + 3 * h + {r:g}", "set vtb = \"$&x\""]
        c += _schedule(benches, fr, s, vdd)
        for b in benches:
            if b.role == "arc":
                c += [f"alter cl{b.k}_{o.lower()} = $ld{oi}_{j}" for oi, o in enumerate(cell.outputs)]
        c.append(f"tran {tmax / 2:g} $vst 0 {tmax:g}")
        for b in benches:
            n = f"{b.k}_{i}_{j}"
            if b.role == "arc":
                rel = f"v({_node(b.k, b.info['related'])})"
                for o, e in _changed(b):
                    v, ol = f"v({_node(b.k, o)})", o.lower()
                    a, z = (lo, hi) if e == "rise" else (hi, lo)
                    c += [f"meas tran d{n}_{ol} trig {rel} val={th:g} cross=1 td=$vtt "
                          f"targ {v} val={th:g} {e}=1 td=$vtt",
                          f"meas tran t{n}_{ol} trig {v} val={a:g} {e}=1 td=$vtt "
                          f"targ {v} val={z:g} {e}=1 td=$vtt",
                          f"meas tran ql{n}_{ol} integ i(vl{b.k}_{ol}) from=$vtt to=$vst"]
                c += [f"meas tran q{n} integ i(vp{b.k}) from=$vtt to=$vst",
                      f"let x = $vtt + {r:g}", "set vx = \"$&x\"",
                      f"meas tran qi{n} integ i(vi{b.k}_{b.info['related'].lower()}) from=$vtt to=$vx"]
    c += ["quit", ".endc", ".end"]
    return "\n".join(lines + c) + "\n", benches


PIN_HOLD = 0.5e-9       # the pin-power benches: the output idle, internal nodes settle within it


def _pin_points(cell: SeqCell, benches: list[Bench], fr: Frame, vdd: float, lines: list[str],
                c: list[str]) -> tuple[str, list[Bench]]:
    """The pin-power part of the timing deck: one transient per slew (the output idle, so no
    load axis): each pin toggles up at $vtt and back at $vtb."""
    init_end = fr.t_init + fr.init_w
    h = fr.t(PIN_HOLD)
    for i, s in enumerate(SLEWS_NS):
        r = _ramp(s)
        tmax = min(max(EDGE_MIN, 0.06 * r) / STEPS_PER_EDGE, 50e-12)
        c += [f"echo CA_POINT {i} 0", f"set vtp = \"{init_end + h:g}\"", f"set vtt = \"{init_end + 2 * h:g}\"",
              f"set vsh = \"{(r + h) / (fr.t_back - fr.t_test):g}\"",
              f"set vtb = \"{init_end + 3 * h + r:g}\"", f"set vst = \"{init_end + 4 * h + 2 * r:g}\""]
        c += _schedule(benches, fr, s, vdd)
        c.append(f"tran {tmax / 2:g} $vst 0 {tmax:g}")
        for b in benches:
            n, p = f"{b.k}_{i}_0", b.info["pin"].lower()
            c += [f"meas tran qu{n} integ i(vp{b.k}) from=$vtt to=$vtb",
                  f"meas tran qd{n} integ i(vp{b.k}) from=$vtb to=$vst",
                  f"meas tran qiu{n} integ i(vi{b.k}_{p}) from=$vtt to={init_end + 2 * h + r:g}",
                  f"meas tran qid{n} integ i(vi{b.k}_{p}) from=$vtb to={init_end + 3 * h + 2 * r:g}"]
    c += ["quit", ".endc", ".end"]
    return "\n".join(lines + c) + "\n", benches


PROBE_HOLD_X = 6
SETTLE_X, SETTLE_MIN = 1.3, 20e-12     # h = SETTLE_X x (delay + 2 transitions) + SETTLE_MIN


def _settle_lines(cell: SeqCell, arcs: list[Bench], j: int, ca: float, cb: float) -> list[str]:
    """Control lines setting vector h: the settling time of this load point, the largest over
    the arc benches' moving outputs of delay + 2 transitions, each interpolated in load between
    the two probes (clamped at 0), times SETTLE_X, plus SETTLE_MIN."""
    out = ["let h = 0"]
    for b in arcs:
        for o, _ in _changed(b):
            oi = cell.outputs.index(o)
            key = f"{b.k}_{o.lower()}"
            f = f"($ld{oi}_{j} - {ca:g}) / {cb - ca:g}"
            out += [f"let dd = $vdpa{key} + {f} * ($vdpb{key} - $vdpa{key})",
                    f"let tt = $vpa{key} + {f} * ($vpb{key} - $vpa{key})",
                    "if dd < 0", " let dd = 0", "end", "if tt < 0", " let tt = 0", "end",
                    "let s = dd + 2 * tt", "if s > h", " let h = s", "end"]
    return out + [f"let h = {SETTLE_X:g} * h + {SETTLE_MIN:g}"]
TMAX_CONS = 100e-12


def _dv(b: Bench, pin: str, s: int, vdd: float) -> float:
    w = b.waves[pin]
    prev = w.steps[s - 1][1] if s else w.level
    return (w.steps[s][1] - prev) * vdd


def groups(cell: SeqCell) -> list:
    """The runs of a sequential cell besides the timing deck: 'pins' (pin energies), 'leak' (one
    transient), 'mpw', and one per point (i, j) of the constraint grid and constrained pin. A
    run's cost grows faster than the square of its benches (they share the time steps of every
    moving edge: edfxtp_1, 8 benches a point, 32 s a run against 5.5 s for dfxtp_1's 4), so the
    benches are split by grid point and pin."""
    cons = constraint_benches(cell)
    pts = sorted({(b.info["i"], b.info["j"], b.info["pin"]) for b in cons
                  if not b.info["cons"].startswith("mpw")})
    has_mpw = any(b.info["cons"].startswith("mpw") for b in cons)
    return ["pins", "leak"] + (["mpw"] if has_mpw else []) + [list(p) for p in pts]


def _in_group(b: Bench, group) -> bool:
    if group == "mpw":
        return b.info["cons"].startswith("mpw")
    return not b.info["cons"].startswith("mpw") and [b.info["i"], b.info["j"], b.info["pin"]] == list(group)


def bisect_steps(scale: float) -> int:
    """Bisection steps of a frame scale: the brackets stretch with it, the resolution stays."""
    return BISECT_STEPS + max(0, math.ceil(math.log2(scale) - 1e-9))


def constraint_deck(cell: SeqCell, corner: str, group, scale: float = 1.0) -> tuple[str, list[Bench]]:
    """Deck B of one group (see groups()): the leakage states, or constraints by bisection, in
    FRAME_CONS stretched by `scale` (frame_scale)."""
    _, _, vdd = _conditions(corner)
    fr = FRAME_CONS.scaled(scale)
    cons = [] if group == "leak" else [b for b in constraint_benches(cell, fr) if _in_group(b, group)]
    leak = leak_benches(cell, fr) if group == "leak" else []
    benches = _number(cons + leak)
    th = DELAY_TH * vdd
    lines = _header(cell, corner, "constraints") + _netlist(cell, benches, vdd)
    out0 = cell.outputs[0]
    saves = [f"v({_node(b.k, out0)})" for b in benches] + [f"i(vp{b.k})" for b in leak] + \
            [f"v({_node(b.k, cell.clock)})" for b in cons]
    c = [".control", "set noaskquit", "save " + " ".join(saves)]
    rmax = _ramp(max(CONS_SLEWS_NS))
    stop = fr.t_test + max(fr.bracket("hold")[0], fr.bracket("removal")[0], fr.bracket("mpw_high")[0]) + \
        rmax + fr.t(SETTLE)
    tend = stop - 1e-12
    tran = f"tran {10e-12:g} {stop:g} 0 {TMAX_CONS:g}"

    def alter_all(var: str) -> list[str]:
        out = []
        for b in cons:
            p, s = b.info["moving"]
            slew = b.waves[p].steps[s][2]
            r = _ramp(slew)
            out += [f"let x = {fr.t_test - r / 2:g} + {var.format(k=b.k)}", "set vx = \"$&x\"",
                    f"alter @{_src(b.k, p, s)}[pulse] = [ 0 {_dv(b, p, s, vdd):g} $vx {r:g} {r:g} 1 2 ]"]
        return out

    def checks(b: Bench, with_delay: bool) -> list[str]:
        v = f"v({_node(b.k, out0)})"
        bad = "<" if b.info["expect"] else ">"
        out = [f"meas tran qe{b.k} find {v} at={tend:g}", f"set ok{b.k} = 1",
               f"if qe{b.k} {bad} {th:g}", f" set ok{b.k} = 0", "end"]
        if with_delay and b.info["pushout"]:
            out += [f"meas tran qc{b.k} find {v} at=$vtc{b.k}", f"if qc{b.k} {bad} {th:g}",
                    f" set ok{b.k} = 0", "end"]
        return out

    for b in cons:
        c += [f"set vp{b.k} = \"{b.info['bracket'][0]:g}\"", f"set vf{b.k} = \"{b.info['bracket'][1]:g}\""]
    # 1. every bench at its pass bound: must pass; the nominal delay; leakage
    c += alter_all("$vp{k}") + [tran]
    for b in leak:
        c.append(f"meas tran lk{b.k} avg i(vp{b.k}) from={stop - fr.t(LEAK_AVG):g} to={tend:g}")
    for b in cons:
        c += checks(b, False)
        c += [f"if $ok{b.k} = 0", f" echo SEQ_NOBRACKET {b.k} pass", "end"]
        if b.info["pushout"]:
            e = "rise" if b.info["expect"] else "fall"
            clk = f"v({_node(b.k, cell.clock)})"
            # no output edge at the pass bound (the value was there before): no bracket either
            c += [f"let dn{b.k} = -1",
                  f"meas tran dn{b.k} trig {clk} val={th:g} cross=1 td={fr.t_test - rmax:g} "
                  f"targ v({_node(b.k, out0)}) val={th:g} {e}=1 td={fr.t_test - rmax:g}",
                  f"if dn{b.k} < 0", f" echo SEQ_NOBRACKET {b.k} pass", f" let dn{b.k} = 0", "end",
                  f"let x = {fr.t_test:g} + {PUSHOUT:g} * dn{b.k}", f"set vtc{b.k} = \"$&x\""]
    if not cons:
        return "\n".join(lines + c + ["quit", ".endc", ".end"]) + "\n", benches
    # 2. at the fail bound: must fail
    c += alter_all("$vf{k}") + [tran]
    for b in cons:
        c += checks(b, True) + [f"if $ok{b.k} = 1", f" echo SEQ_NOBRACKET {b.k} fail", "end"]
    # 3. bisection
    c.append(f"repeat {bisect_steps(scale)}")
    for b in cons:
        c += [f"let m = ($vp{b.k} + $vf{b.k}) / 2", f"set vm{b.k} = \"$&m\""]
    c += alter_all("$vm{k}") + [tran]
    for b in cons:
        c += checks(b, True) + [f"if $ok{b.k} = 1", f" set vp{b.k} = \"$vm{b.k}\"", "else",
                                f" set vf{b.k} = \"$vm{b.k}\"", "end"]
    c.append("end")
    c += [f"echo SEQ_RESULT {b.k} $vp{b.k} $vf{b.k}" for b in cons]
    c += ["quit", ".endc", ".end"]
    return "\n".join(lines + c) + "\n", benches


# ---------------------------------------------------------------- frame scale of a corner

# The fixed frames (FRAME_CONS, FRAME_TIMING, BRACKET, SETTLE, ...) were dimensioned and checked
# at this corner, the slowest of the first three shipped (0.8 ns init pulse, 2.5 ns brackets)
FRAME_CORNER = "ss_100C_1v60"
PROBE_SCALE = 8.0       # the probe's own frame: FRAME_CONS stretched 8 x
SCALE_STEP = 0.25       # a scale rounds up to a multiple of this: the decks stay put when a probe
                        # moves in its last digits
FRAME_TOL = 0.02        # frame_check: an arc's delay in a stretched frame against the probe frame
_PROBED: dict = {}      # (cell digest, corner, scale) -> probe delays: one run a worker process


def probe_deck(cell: SeqCell, corner: str, scale: float = PROBE_SCALE) -> tuple[str, list[Bench]]:
    """The frame probe: every arc bench (arc_benches: clock to output from the other stored value,
    clear/preset to output, a latch's data to output) at the constraint load with the fast edges,
    in FRAME_CONS stretched `scale` x; measures p<k>_<out>, the delay of each output the bench
    moves (50 % to 50 %)."""
    _, _, vdd = _conditions(corner)
    fr = FRAME_CONS.scaled(scale)
    benches = _number(arc_benches(cell, fr))
    th = DELAY_TH * vdd
    lines = _header(cell, corner, f"frame probe x{scale:g}") + _netlist(cell, benches, vdd)
    saves = [f"v({_node(b.k, p)})" for b in benches for p in [b.info["related"]] + cell.outputs]
    td = fr.t_test - _ramp(INIT_SLEW)
    c = [".control", "set noaskquit", "save " + " ".join(saves),
         f"tran {10e-12:g} {fr.t_test + fr.t(SETTLE):g} 0 {TMAX_CONS:g}"]
    for b in benches:
        rel = f"v({_node(b.k, b.info['related'])})"
        for o, e in _changed(b):
            c.append(f"meas tran p{b.k}_{o.lower()} trig {rel} val={th:g} cross=1 td={td:g} "
                     f"targ v({_node(b.k, o)}) val={th:g} {e}=1 td={td:g}")
    return "\n".join(lines + c + ["quit", ".endc", ".end"]) + "\n", benches


def probe_delays(cell: SeqCell, corner: str, work: Path, scale: float = PROBE_SCALE,
                 name: str = "frame") -> dict[str, float | None]:
    """{arc: delay s, None where the output does not move} of probe_deck. The run is named
    after the caller's run (`name`): the jobs of one cell run side by side in one directory."""
    key = (cell.digest(), corner, scale)
    if key not in _PROBED:
        text, benches = probe_deck(cell, corner, scale)
        res = _run(cell, corner, text, work, f"{name}__probe_{corner}_x{scale:g}", f"frame x{scale:g}", 1)
        out = {}
        for b in benches:
            for o, e in _changed(b):
                d = res.measures.get(f"p{b.k}_{o.lower()}")
                out[f"{b.info['related']}->{o} ({b.info['type']}, {o} {e})"] = d if d and d > 0 else None
        _PROBED[key] = out
    return _PROBED[key]


def frame_check(cell: SeqCell, corner: str, work: Path, scale: float, name: str = "frame") -> dict[str, float]:
    """The frame stretched `scale` x holds the cell at the corner: every arc that switches in the
    probe frame (PROBE_SCALE x) switches with the same delay, within FRAME_TOL (the init event
    stored its value and the data settled before the test event). Else an error naming the cell,
    corner, scale and arc. Returns {arc: delay s}."""
    long = probe_delays(cell, corner, work, name=name)
    short = probe_delays(cell, corner, work, scale, name)
    for arc, d in long.items():
        if d is None:
            continue
        if short[arc] is None or abs(short[arc] - d) > FRAME_TOL * d:
            took = "does not switch" if short[arc] is None else f"takes {short[arc] * 1e9:.4g} ns"
            raise CellAuditError(f"{cell.name}: corner {corner}: frame x{scale:g} too short: {arc} {took} "
                                 f"against {d * 1e9:.4g} ns in the probe frame (x{PROBE_SCALE:g})")
    return {a: d for a, d in short.items() if long[a] is not None}


def frame_scale(cell: SeqCell, corner: str, work: Path, name: str = "frame") -> float:
    """The factor every time of this cell's frames takes at a corner: the largest ratio of its
    probe delays (probe_delays) at the corner to those at FRAME_CORNER, rounded up to SCALE_STEP,
    at least 1 (a corner where the cell is no slower keeps the fixed frames: decks unchanged);
    checked by frame_check. An arc that does not switch at FRAME_CORNER does not behave as
    declared (the decks name the constraint or arc that fails) and sets no ratio; one that
    switches there but not at the corner within the probe frame is an error."""
    _conditions(FRAME_CORNER)
    ref = probe_delays(cell, FRAME_CORNER, work, name=name)
    here = probe_delays(cell, corner, work, name=name)
    arcs = [a for a, d in ref.items() if d is not None]
    for a in arcs:
        if here[a] is None:
            raise CellAuditError(f"{cell.name}: corner {corner}: {a} does not switch within "
                                 f"{PROBE_SCALE:g} x the frame of {FRAME_CORNER}")
    ratio = max((here[a] / ref[a] for a in arcs), default=1.0)
    scale = max(1.0, math.ceil(ratio / SCALE_STEP - 1e-9) * SCALE_STEP)
    frame_check(cell, corner, work, scale, name)
    return scale


# ---------------------------------------------------------------- runs and results

_RESULT = re.compile(r"^SEQ_RESULT (\d+) (\S+) (\S+)", re.M)
_NOBRACKET = re.compile(r"^SEQ_NOBRACKET (\d+) (pass|fail)", re.M)


def _label(b: Bench) -> str:
    i = b.info
    if i["cons"].startswith("mpw"):
        return f"{i['cons']} of {i['pin']}"
    return (f"{i['cons']} of {i['pin']} ({i['edge']}) at {CONS_SLEWS_NS[i['i']]:g} ns "
            f"constrained slew, {CONS_SLEWS_NS[i['j']]:g} ns clock slew")


def _run(cell: SeqCell, corner: str, text: str, work: Path, name: str, what: str, n_tran: int,
         scale: float = 1.0) -> ngspice.SimResult:
    text = text.replace("{MODEL_LIB}", ngspice.model_line(_conditions(corner)[0], cell.name))
    try:
        return ngspice.run(text, work, name, cell=cell.name, timeout=(120 + 30.0 * n_tran) * scale,
                           allow_failed_measures=True)
    except CellAuditError as exc:
        raise CellAuditError(f"{cell.name}: corner {corner}: {what}: {exc}") from None


def _need(m: dict, key: str, cell: SeqCell, corner: str, what: str, log) -> float:
    if key not in m:
        raise CellAuditError(f"{cell.name}: corner {corner}: {what}: measure {key} found no value "
                             f"(log: {log})")
    return m[key]


def run_constraints(cell: SeqCell, corner: str, group, work: Path, name: str) -> dict:
    """One group's result (see groups()): 'pins' the pin energies and capacitances (run_timing),
    'leak' the leakage [[when, nW]], else constraints [[type, pin, edge, i, j, ns]] and mpw
    [[pin, high|low, ns]]."""
    if group == "pins":
        r = run_timing(cell, corner, work, name, part="pins")
        return {"pin_power": r["pin_power"], "capacitance": r["capacitance"]}
    _, _, vdd = _conditions(corner)
    scale = frame_scale(cell, corner, work, name)
    text, benches = constraint_deck(cell, corner, group, scale)
    res = _run(cell, corner, text, work, name, f"constraints {group}", 3 + bisect_steps(scale), scale)
    if group == "leak":
        return {"leakage": [[b.info["when"], abs(_need(res.measures, f"lk{b.k}", cell, corner,
                                                     f"leakage state {b.info['when']}", res.log_path)) * vdd * 1e9]
                            for b in benches]}
    for k, side in _NOBRACKET.findall(res.stdout):
        b = benches[int(k)]
        never = "never passes" if side == "pass" else "always passes"
        raise CellAuditError(f"{cell.name}: corner {corner}: {_label(b)}: the bisection does not "
                             f"bracket (the capture {never} over {b.info['bracket'][1] * 1e9:g}.."
                             f"{b.info['bracket'][0] * 1e9:g} ns) (log: {res.log_path})")
    found = {int(k): float(p) for k, p, _ in _RESULT.findall(res.stdout)}
    out: dict = {"constraints": [], "mpw": []}
    for b in benches:
        if b.k not in found:
            raise CellAuditError(f"{cell.name}: corner {corner}: {_label(b)}: no result (log: {res.log_path})")
        v = b.info["sign"] * found[b.k] * 1e9
        i = b.info
        if i["cons"].startswith("mpw"):
            out["mpw"].append([i["pin"], i["cons"][4:], v])
        else:
            out["constraints"].append([i["cons"], i["pin"], i["edge"], i["i"], i["j"], v])
    return out


def run_timing(cell: SeqCell, corner: str, work: Path, name: str, axis: dict | None = None,
               part: str = "arcs", points=GRID) -> dict:
    """Deck A: outputs {o: {max_capacitance, index_2}}, arcs [{pin, out, type, sense, tables}],
    pin_power {pin: {rise: [], fall: []}} (pJ over SLEWS_NS), capacitance {pin: {rise, fall}}.
    `points`: the grid points run (the tables hold None elsewhere; the input capacitance, taken
    over every slew, only when every point runs)."""
    _, _, vdd = _conditions(corner)
    scale = frame_scale(cell, corner, work, name)
    points = tuple(points)
    text, benches = timing_deck(cell, corner, axis, part, scale, points)
    res = _run(cell, corner, text, work, name, f"timing ({part})", 3 + len(points), scale)
    m, log = res.measures, res.log_path
    need = lambda key, what: _need(m, key, cell, corner, what, log)
    out: dict = {"index_1": list(SLEWS_NS), "outputs": {}, "arcs": [], "pin_power": {},
                 "capacitance": {}}
    for oi, o in enumerate(cell.outputs if part == "arcs" else []):
        cm = need(f"cm{oi}", f"max_capacitance of {o}") * 1e12
        ax = (axis or {}).get(o, cm)
        out["outputs"][o] = {"max_capacitance": cm,
                             "index_2": [float(f"{ax * f * 1e-12:.6g}") * 1e12 for f in LOAD_FRACTIONS]}
    n_s, n_l = len(SLEWS_NS), len(LOAD_FRACTIONS)
    grid = lambda: [[None] * n_l for _ in range(n_s)]
    arcs: dict = {}
    caps: dict = {}
    for b in benches:
        if b.role != "arc":
            continue
        rel = b.info["related"]
        changed = _changed(b)
        for o, e in changed:
            typ = b.info["type"]
            rel_edge = "rise" if b.waves[rel].steps[-1][1] else "fall"
            sense = ("non_unate" if typ == "rising_edge" else
                     "positive_unate" if rel_edge == e else "negative_unate")
            a = arcs.setdefault((rel, o, typ), {"pin": rel, "out": o, "type": typ, "sense": sense,
                                                "tables": {}})
            t = a["tables"]
            for key in (f"cell_{e}", f"{e}_transition", f"{e}_power"):
                t.setdefault(key, grid())
            for i, j in points:
                n = f"{b.k}_{i}_{j}"
                what = f"arc {rel}->{o} ({typ}) point slew {SLEWS_NS[i]:g} ns, load {LOAD_FRACTIONS[j]:g}"
                t[f"cell_{e}"][i][j] = need(f"d{n}_{o.lower()}", what) * 1e9
                t[f"{e}_transition"][i][j] = need(f"t{n}_{o.lower()}", what) * 1e9
                e_int = -need(f"q{n}", what) * vdd
                for o2, e2 in changed:
                    if e2 == "rise":
                        e_int -= need(f"ql{n}_{o2.lower()}", what) * vdd
                # one event moves every changed output: its internal energy is split evenly
                t[f"{e}_power"][i][j] = e_int / len(changed) * 1e12
        if rel not in caps and b.waves[rel].steps and points == GRID:
            caps[rel] = [abs(need(f"qi{b.k}_{i}_0", f"input charge of {rel}")) / vdd * 1e12 for i in range(n_s)]
    out["arcs"] = list(arcs.values())
    for b in benches:
        if b.role != "pinpow":
            continue
        p = b.info["pin"]
        up = [-need(f"qu{b.k}_{i}_0", f"{p} pin energy") * vdd * 1e12 for i in range(n_s)]
        down = [-need(f"qd{b.k}_{i}_0", f"{p} pin energy") * vdd * 1e12 for i in range(n_s)]
        rise, fall = (up, down) if b.info["first_up"] else (down, up)
        out["pin_power"][p] = {"rise": rise, "fall": fall}
        qu = [abs(need(f"qiu{b.k}_{i}_0", f"input charge of {p}")) / vdd * 1e12 for i in range(n_s)]
        qd = [abs(need(f"qid{b.k}_{i}_0", f"input charge of {p}")) / vdd * 1e12 for i in range(n_s)]
        r, f = (qu, qd) if b.info["first_up"] else (qd, qu)
        out["capacitance"][p] = {"rise": statistics.median(r), "fall": statistics.median(f)}
    for p, q in caps.items():
        out["capacitance"].setdefault(p, {"rise": statistics.median(q), "fall": statistics.median(q)})
    return out
