"""Routed blocks from the mapper: flow/<block>/config.tcl names the design,

    set DSCRL_MAP_SOURCES "designs/dscrl_map/adder4.v"   ;# paths from the repository root
    set DSCRL_MAP_TOP     adder4

and block.run maps it (map_block) into build/block/<block>/map before the OpenROAD flow, then runs
the phase check and the self-check; after routing, `spice` simulates the extracted block on
SPICE_VECTORS random vectors with block.adder_spice, the expected outputs from the original
design in Icarus.
"""
from __future__ import annotations

import random
import re
import time
from pathlib import Path

from ..char.dscrl_rc import T_SIGNOFF
from ..errors import CellAuditError
from ..tech import ROOT
from . import cli, selfcheck

FLOW = ROOT / "flow"
SPICE_VECTORS = 16
SPICE_SEED = 16


def config(block: str) -> tuple[list[Path], str] | None:
    """(sources, top) of a mapped block, None for a block with its own netlist generator."""
    cfg = FLOW / block / "config.tcl"
    if not cfg.is_file():
        return None
    text = cfg.read_text()
    src = re.search(r'^\s*set\s+DSCRL_MAP_SOURCES\s+"?([^"\n]+)"?', text, re.M)
    top = re.search(r"^\s*set\s+DSCRL_MAP_TOP\s+(\w+)", text, re.M)
    if not src:
        return None
    if not top:
        raise CellAuditError(f"{cfg}: DSCRL_MAP_SOURCES without DSCRL_MAP_TOP")
    sources = [ROOT / s for s in src.group(1).split()]
    for s in sources:
        if not s.is_file():
            raise CellAuditError(f"{cfg}: design file missing: {s.relative_to(ROOT)}")
    if top.group(1) != block:
        raise CellAuditError(f"{cfg}: DSCRL_MAP_TOP {top.group(1)} is not the block name {block}")
    return sources, top.group(1)


def map_block(block: str, out: Path) -> tuple[cli.Result, dict]:
    """Map the block's design into out/map; returns the result and the summary figures
    (mapping JSON, phase problems, self-check)."""
    sources, top = config(block)
    t0 = time.monotonic()
    r = cli.map_design(sources, top, Path(out) / "map")
    problems = cli.phase_problems(r)
    n, bad = selfcheck.run(sources, r.graph, r.verilog, r.info, Path(out) / "map" / "selfcheck")
    return r, {"map": r.info, "phase_problems": problems, "selfcheck_vectors": n,
               "selfcheck_mismatches": bad, "map_ok": not problems and n > 0 and bad == 0,
               "map_seconds": round(time.monotonic() - t0, 1)}


def load(block: str, out: Path) -> cli.Result:
    """The mapping map_block wrote into out/map, read back (no Yosys run)."""
    import json
    from . import frontend
    sources, top = config(block)
    d = Path(out) / "map"
    v, j = d / f"{top}_dscrl.v", d / f"{top}_dscrl.json"
    for f in (v, j, d / "work" / "mapped.json"):
        if not f.is_file():
            raise CellAuditError(f"block {block}: {f} missing (map the block first)")
    g = frontend.graph(frontend.load_module(d / "work" / "mapped.json", top), top)
    return cli.Result(sources, g, None, json.loads(j.read_text()), v, j)


def spice_vectors(r: cli.Result, work: Path, n: int = SPICE_VECTORS, seed: int = SPICE_SEED
                  ) -> tuple[list[dict], list[dict]]:
    """n random input vectors ({bit: 0/1}) and the original design's outputs for them."""
    rng = random.Random(seed)
    ins, outs = r.graph.inputs, [b for b, _ in r.graph.outputs]
    vecs = [rng.getrandbits(len(ins)) for _ in range(n)]
    exp = selfcheck.reference(r.sources, r.graph, vecs, work)
    return ([{b: v >> k & 1 for k, b in enumerate(ins)} for v in vecs],
            [{b: int(e[j]) for j, b in enumerate(outs)} for e in exp])


def spice(bdir: Path, r: cli.Result, t: float = T_SIGNOFF, timeout: float = 3600.0,
          extracted: Path | None = None, name: str | None = None) -> dict:
    """ngspice on the extracted routed block bdir/<top>.gds with the SPICE_VECTORS vectors."""
    from ..block import adder_spice
    top = r.info["top"]
    vecs, exp = spice_vectors(r, Path(bdir) / "spice" / "ref")
    return adder_spice.simulate_extracted(Path(bdir) / f"{top}.gds", Path(bdir) / f"{top}.v",
                                          Path(bdir) / "spice", r.info, vecs, exp, t=t,
                                          timeout=timeout, extracted=extracted,
                                          name=name or f"{top}_T{t * 1e9:g}ns")
