"""`cellaudit dscrl-map`: a combinational Verilog design onto the DSCRL cells.

    cellaudit dscrl-map DESIGN.v [MORE.v ...] --top TOP --out DIR

writes DIR/TOP_dscrl.v and DIR/TOP_dscrl.json, runs the phase check and the self-check and prints
`N vectors, M mismatches`. Exit 0 when both pass, 1 on a mismatch or a phase problem, 2 on
unsupported or bad input (one line naming the construct and its source line).
"""
from __future__ import annotations

import argparse
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from ..block import lef as lefmod
from ..block.netlist import Netlist
from . import cells, emit, frontend, levels, phase, selfcheck
from .frontend import Graph

DEFAULT_EXT_LOAD_PF = 0.01      # external load of each output rail: the block benches' 10 fF


@dataclass
class Result:
    sources: list[Path]
    graph: Graph
    netlist: Netlist
    info: dict
    verilog: Path
    json: Path


def map_design(sources: Sequence[Path | str], top: str, out: Path | str, input_phase: int = 1,
               lvt: bool = False, ext_load_pf: float = DEFAULT_EXT_LOAD_PF,
               work: Path | str | None = None) -> Result:
    """Map and write the netlist and JSON (no checks). `work`: Yosys files (default OUT/work)."""
    out = Path(out)
    work = Path(work) if work else out / "work"
    gates = cells.choose(cells.gate_set(), lvt)
    g = frontend.read_design(sources, top, work, gates)
    m = levels.build(g, gates, ext_load_pf)
    nl = emit.netlist(m, input_phase, lefmod.read(cells.CELL_LEF))
    info = emit.summary(m, input_phase)
    v, j = emit.write(out, nl, info)
    return Result([Path(x) for x in sources], g, nl, info, v, j)


def phase_problems(r: Result) -> list[str]:
    return phase.check(r.verilog.read_text(), lefmod.read(cells.CELL_LEF), int(r.info["input_phase"]))


def main(args) -> int:
    out = Path(args.out)
    r = map_design(args.design, args.top, out, args.input_phase, args.lvt, args.output_load_ff * 1e-3)
    i = r.info
    print(f"{i['top']}: {sum(i['cells'].values())} cells ({', '.join(f'{k} {n}' for k, n in i['cells'].items())}), "
          f"{i['levels']} levels, {i['buffers']} buffers -> {r.verilog}, {r.json}")
    problems = phase_problems(r)
    for p in problems:
        print(f"{i['top']}: phase check: {p}")
    print(f"{i['top']}: phase check: {len(problems)} problems")
    rc = 1 if problems else 0
    if not args.no_self_check:
        n, bad = selfcheck.run(args.design, r.graph, r.verilog, r.info, out / "selfcheck",
                               seed=args.seed)
        print(f"{n} vectors, {bad} mismatches")
        rc = 1 if bad or n == 0 else rc
    return rc


def register(sub) -> argparse.ArgumentParser:
    p = sub.add_parser("dscrl-map", help="map a combinational Verilog design onto the DSCRL cells",
                       description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("design", nargs="+", help="Verilog source files of the design")
    p.add_argument("--top", required=True, help="top module")
    p.add_argument("--out", required=True, help="output directory (TOP_dscrl.v, TOP_dscrl.json, work/, selfcheck/)")
    p.add_argument("--input-phase", type=int, choices=(1, 2), default=1,
                   help="phase of the first level, which samples the primary inputs (default: 1)")
    p.add_argument("--lvt", action="store_true",
                   help="use the lvt variants where the library has them (default: standard threshold)")
    p.add_argument("--output-load-ff", type=float, default=DEFAULT_EXT_LOAD_PF * 1e3,
                   help=f"external load on each output rail for fan-out sizing, fF (default: {DEFAULT_EXT_LOAD_PF * 1e3:g})")
    p.add_argument("--seed", type=int, default=1,
                   help="seed of the random self-check vectors (more than 16 inputs; default: 1)")
    p.add_argument("--no-self-check", action="store_true", help="skip the Icarus self-check (default: run it)")
    p.set_defaults(func=main)
    return p
