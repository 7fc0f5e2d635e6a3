"""Phase check of a structural DSCRL netlist (ours or any other), reusable by every block.

A DSCRL gate evaluates when its PCH rises from inputs that a stage of the other phase holds on its
PCL. So, for every DSCRL instance:
  * PCH and PCL are one phase's pair (PCH1/PCL1 or PCH2/PCL2);
  * each input rail is driven by a DSCRL cell on the other phase, or is a primary input and the
    instance is on the input phase at the first level;
  * all its inputs come from one level (level = 1 + the level of the drivers, primary inputs 0):
    a path one or more levels short reads data of another operation;
and all primary outputs leave at one level. `check` returns the problems, one line each.
"""
from __future__ import annotations

from ..block import lef as lefmod
from ..block.netlist import PHASES, parse_verilog

PAIRS = {pair: ph for ph, pair in PHASES.items()}


def check(verilog: str, macros: dict[str, lefmod.Macro], input_phase: int = 1) -> list[str]:
    name, ports, insts = parse_verilog(verilog)
    problems: list[str] = []
    driver: dict[str, str] = {}
    info: dict[str, tuple[int, list[tuple[str, str]]]] = {}     # inst -> (phase, [(pin, net)])
    for cell, inst, conns in insts:
        mac = macros.get(cell)
        if mac is None:
            problems.append(f"{inst}: cell {cell} not in the LEF")
            continue
        if not mac.is_dscrl:
            continue
        ph = PAIRS.get((conns.get("PCH"), conns.get("PCL")))
        if ph is None:
            problems.append(f"{inst}: PCH on {conns.get('PCH')} and PCL on {conns.get('PCL')} are not one phase")
            continue
        for p in mac.outputs:
            if p in conns:
                driver[conns[p]] = inst
        info[inst] = (ph, [(p, conns[p]) for p in mac.inputs if p in conns])
        missing = [p for p in mac.inputs if p not in conns]
        if missing:
            problems.append(f"{inst}: inputs {', '.join(missing)} unconnected")
    port_set = set(ports)
    level: dict[str, int] = {}

    def level_of(inst: str, stack=()) -> int:
        if inst in level:
            return level[inst]
        if inst in stack:
            problems.append(f"{inst}: on a loop")
            return 0
        lv = [level_of(driver[n], stack + (inst,)) + 1 if n in driver else 1 for _, n in info[inst][1]]
        level[inst] = max(lv, default=1)
        return level[inst]

    for inst, (ph, pins) in info.items():
        lv_inst = level_of(inst)
        from_levels = set()
        for p, n in pins:
            d = driver.get(n)
            if d is None:
                if n not in port_set:
                    problems.append(f"{inst}: input {p} on net {n}, which nothing drives")
                    continue
                from_levels.add(0)
                if ph != input_phase:
                    problems.append(f"{inst}: primary input {n} into a phase-{ph} cell "
                                    f"(the input phase is {input_phase})")
                continue
            from_levels.add(level_of(d))
            if info[d][0] == ph:
                problems.append(f"{inst}: input {p} from {d}, both on phase {ph}")
        if len(from_levels) > 1:
            problems.append(f"{inst}: inputs from levels {', '.join(map(str, sorted(from_levels)))} "
                            f"(a path {lv_inst - 1 - min(from_levels)} level(s) short)")
        if lv_inst % 2 != (1 if ph == input_phase else 0):
            problems.append(f"{inst}: level {lv_inst} on phase {ph} (input phase {input_phase})")
    out_levels = {}
    for n in ports:
        if n in driver:
            out_levels.setdefault(level_of(driver[n]), []).append(n)
    if len(out_levels) > 1:
        problems.append(f"{name}: outputs leave at levels "
                        + ", ".join(f"{lv} ({', '.join(ns[:3])})" for lv, ns in sorted(out_levels.items())))
    return problems
