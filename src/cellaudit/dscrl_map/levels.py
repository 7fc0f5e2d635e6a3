"""Levels, phases, balancing buffers and fan-out sizing of a mapped Graph.

A DSCRL gate evaluates on its phase from inputs the previous phase holds, so every gate sits on a
level: primary inputs are level 0, a gate is one level above all of its inputs, and level k is
clocked by the input phase when k is odd and by the other phase when k is even. Every primary
output leaves at the same level L (the latency in phases). Where a gate's inputs come from
different levels, or an output from below L, a chain of dscrl_buf carries the signal up one level
a buffer; a chain is shared by all the consumers of its source.

1. Levels: a local search that moves each gate within its slack to the level that needs the
   fewest buffers (a source's chain is as long as its latest consumer needs), started from the
   ASAP and from the ALAP levels, the better kept (a heuristic: no proof of the minimum).
2. Instances: gates, chains, and one instance of its own for each output bit at level L (an extra
   copy of the last gate or buffer when two outputs carry the same signal).
3. Fan-out sizing, from the last level down: a net whose load (the consumers' input capacitance,
   WIRE_PF_PER_PIN a connection, the external load on an output) passes its driver's load limit
   gets the next drive of that gate, or, when no drive suffices, parallel copies of the driver
   that share the load (for buffers that is a buffer tree); the copies load the level below,
   which is sized next.
"""
from __future__ import annotations

import math
from collections import Counter
from dataclasses import dataclass, field

from ..errors import CellAuditError
from . import cells
from .frontend import CONST, Gate, Graph

PI = "pi"


@dataclass
class Inst:
    id: int
    function: str
    level: int
    ins: list[tuple[tuple[str, int], bool]]     # ((PI|"i", index), inverted)
    variant: cells.Variant | None = None
    out: str | None = None                      # primary output bit it drives
    out_inv: bool = False                       # the output is the complement of the gate


@dataclass
class Mapped:
    top: str
    inputs: list[str]
    outputs: list[str]
    levels: int
    insts: dict[int, Inst] = field(default_factory=dict)

    def consumers(self) -> dict[tuple[str, int], list[tuple[int, int]]]:
        """{driver: [(instance id, input position)]}"""
        out: dict = {}
        for i in self.insts.values():
            for k, (d, _) in enumerate(i.ins):
                out.setdefault(d, []).append((i.id, k))
        return out


def _const_to_gate(g: Graph) -> None:
    """Constants become xor2(x, x) = 0 of the first input (its complement rail gives 1)."""
    uses = any(s[0] == CONST for _, s in g.outputs) or any(
        s[0] == CONST for gt in g.gates.values() for s in gt.ins)
    if not uses:
        return
    zero = len(g.inputs) + len(g.gates)
    while zero in g.gates:
        zero += 1
    g.gates[zero] = Gate("XOR2", [(0, False), (0, False)])

    def fix(s):
        return (zero, s[1]) if s[0] == CONST else s
    for gt in g.gates.values():
        gt.ins = [fix(s) for s in gt.ins]
    g.outputs = [(n, fix(s)) for n, s in g.outputs]


def drop_dead(g: Graph) -> None:
    """Gates no output depends on are left out."""
    live, stack = set(), [s for _, (s, _) in g.outputs]
    while stack:
        s = stack.pop()
        if s in g.gates and s not in live:
            live.add(s)
            stack += [x for x, _ in g.gates[s].ins]
    g.gates = {n: gt for n, gt in g.gates.items() if n in live}


def topo_order(g: Graph) -> list[int]:
    order, state = [], {}
    for root in g.gates:
        if root in state:
            continue
        stack = [(root, iter(g.gates[root].ins))]
        state[root] = 1
        while stack:
            node, it = stack[-1]
            for s, _ in it:
                if s in g.gates:
                    if state.get(s) == 1:
                        raise CellAuditError(f"{g.top}: combinational loop in the mapped netlist")
                    if s not in state:
                        state[s] = 1
                        stack.append((s, iter(g.gates[s].ins)))
                        break
            else:
                stack.pop()
                state[node] = 2
                order.append(node)
    return order


def assign_levels(g: Graph, order: list[int]) -> tuple[dict[int, int], int]:
    """{gate: level} and the output level L: the local search below from the ASAP and from the
    ALAP levels, whichever needs fewer buffers."""
    asap = {}
    for n in order:
        asap[n] = 1 + max((asap.get(s, 0) for s, _ in g.gates[n].ins), default=0)
    L = max([1] + [asap.get(s, 0) for _, (s, _) in g.outputs])
    users: dict[int, list[int]] = {}
    for n in order:
        for s, _ in g.gates[n].ins:
            users.setdefault(s, []).append(n)
    outs = {s for _, (s, _) in g.outputs}
    alap: dict[int, int] = {}
    for n in reversed(order):
        alap[n] = min([alap[u] - 1 for u in users.get(n, [])] + ([L] if n in outs else []))
    best = None
    for start in (asap, alap):
        lvl = _improve(g, order, dict(start), L, users, outs)
        cost = sum(_chain(lvl, users, outs, L, s) for s in set(users) | outs)
        if best is None or cost < best[0]:
            best = (cost, lvl)
    return best[1], L


def _chain(lvl, users, outs, L, s, moved=None, at=None) -> int:
    """Buffers the chain of source s needs (gate `moved` put at level `at`)."""
    top = [at if u == moved else lvl[u] for u in users.get(s, [])]
    if s in outs:
        top.append(L + 1)
    own = at if s == moved else lvl.get(s, 0)
    return max(0, max(top) - 1 - own) if top else 0


def _improve(g: Graph, order, lvl, L, users, outs) -> dict[int, int]:
    """Move each gate, within its slack, to the level that needs the fewest buffers, until no
    move helps."""
    for _ in range(50):
        changed = False
        for n in reversed(order):
            lo = 1 + max((lvl.get(s, 0) for s, _ in g.gates[n].ins), default=0)
            hi = min([lvl[u] - 1 for u in users.get(n, [])] + ([L] if n in outs else []))
            srcs = {s for s, _ in g.gates[n].ins}

            def cost(at):
                return _chain(lvl, users, outs, L, n, n, at) + sum(_chain(lvl, users, outs, L, s, n, at) for s in srcs)
            best = min(range(lo, hi + 1), key=lambda at: (cost(at), at != lvl[n]))
            if best != lvl[n]:
                lvl[n], changed = best, True
        if not changed:
            break
    return lvl


def build(g: Graph, gates: dict[str, list[cells.Variant]], ext_load_pf: float) -> Mapped:
    _const_to_gate(g)
    drop_dead(g)
    order = topo_order(g)
    lvl, L = assign_levels(g, order)
    m = Mapped(g.top, list(g.inputs), [n for n, _ in g.outputs], L)
    ids = iter(range(10 ** 9))
    gate_inst = {}
    for n in order:
        gate_inst[n] = Inst(next(ids), g.gates[n].function, lvl[n], [])
        m.insts[gate_inst[n].id] = gate_inst[n]

    def drv(s):
        return (PI, s) if g.is_input(s) else ("i", gate_inst[s].id)

    def level(s):
        return 0 if g.is_input(s) else lvl[s]

    # balancing chains: chain[s][k] = driver of source s carried to level k
    need: dict[int, int] = {}
    for n in order:
        for s, _ in g.gates[n].ins:
            need[s] = max(need.get(s, 0), lvl[n] - 1)
    for _, (s, _) in g.outputs:
        need[s] = max(need.get(s, 0), L)
    chain: dict[int, dict[int, tuple[str, int]]] = {}
    for s, top in need.items():
        c = {level(s): drv(s)}
        for k in range(level(s) + 1, top + 1):
            b = Inst(next(ids), "BUF", k, [(c[k - 1], False)])
            m.insts[b.id] = b
            c[k] = ("i", b.id)
        chain[s] = c
    for n in order:
        gate_inst[n].ins = [(chain[s][lvl[n] - 1], inv) for s, inv in g.gates[n].ins]
    # outputs: one level-L instance each
    taken: set[int] = set()
    for name, (s, inv) in g.outputs:
        src = chain[s][L]
        inst = m.insts[src[1]] if src[0] == "i" else None
        if inst is None or inst.id in taken:
            base = inst if inst is not None else None
            if base is None:                      # cannot happen: L >= 1 puts a buffer there
                raise CellAuditError(f"{g.top}: output {name} has no level-{L} driver")
            inst = Inst(next(ids), base.function, L, list(base.ins))
            m.insts[inst.id] = inst
        taken.add(inst.id)
        inst.out, inst.out_inv = name, inv
    _size(m, gates, ext_load_pf, ids)
    bad = overloads(m, ext_load_pf)
    if bad:
        raise CellAuditError(f"{g.top}: fan-out sizing left {len(bad)} overloaded nets, first: {bad[0]}")
    return m


def _load(m: Mapped, users: list[tuple[int, int]], out: str | None, ext: float) -> float:
    pf = 0.0
    for iid, k in users:
        i = m.insts[iid]
        pin = i.variant.pins[cells.FUNCTIONS[i.function][0][k]]
        pf += i.variant.pin_cap[pin] + cells.WIRE_PF_PER_PIN
    if out:
        pf += ext + cells.WIRE_PF_PER_PIN
    return pf


def _size(m: Mapped, gates: dict[str, list[cells.Variant]], ext: float, ids) -> None:
    for i in m.insts.values():
        if i.function not in gates:
            raise CellAuditError(f"{m.top}: no DSCRL cell for {i.function} in the library")
        i.variant = gates[i.function][0]
    for lv in range(m.levels, 0, -1):
        cons = m.consumers()
        for i in [x for x in m.insts.values() if x.level == lv]:
            users = cons.get(("i", i.id), [])
            load = _load(m, users, i.out, ext)
            fit = [v for v in gates[i.function] if v.max_load >= load]
            if fit:
                i.variant = fit[0]
                continue
            best = gates[i.function][-1]
            k = math.ceil(load / best.max_load)
            if i.out or k > len(users):
                raise CellAuditError(f"{m.top}: load {load * 1e3:.0f} fF on {i.out or 'a net'} is more "
                                     f"than {best.cell} drives ({best.max_load * 1e3:.0f} fF)")
            group = [i]
            for c in range(1, k):           # copies share the consumers round robin
                cp = Inst(next(ids), i.function, lv, list(i.ins))
                m.insts[cp.id] = cp
                group.append(cp)
                for j, (uid, pos) in enumerate(users):
                    if j % k == c:
                        u = m.insts[uid]
                        u.ins[pos] = (("i", cp.id), u.ins[pos][1])
            for c, x in enumerate(group):
                share = _load(m, [u for j, u in enumerate(users) if j % k == c], None, ext)
                x.variant = next(v for v in gates[i.function] if v.max_load >= share)


def overloads(m: Mapped, ext_load_pf: float) -> list[str]:
    """Instances whose load passes their cell's load limit, one line each."""
    cons = m.consumers()
    out = []
    for i in m.insts.values():
        load = _load(m, cons.get(("i", i.id), []), i.out, ext_load_pf)
        if load > i.variant.max_load:
            out.append(f"l{i.level}_{i.function.lower()}_{i.id} ({i.variant.cell}): {load * 1e3:.1f} fF "
                       f"> {i.variant.max_load * 1e3:.1f} fF")
    return out


def counts(m: Mapped) -> dict[str, int]:
    return dict(sorted(Counter(i.variant.cell for i in m.insts.values()).items()))
