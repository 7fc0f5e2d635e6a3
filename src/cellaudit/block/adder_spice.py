"""ngspice on the extracted, routed 4-bit DSCRL adder (issue 7: "a handful of vectors at tt").

`simulate_extracted()` extracts the merged block GDS (build/block/adder4/adder4.gds, our cell GDS
in the routed DEF) with Magic through tools.magic.extract (R and C, about half a minute for the
adder; by default its resistors are then shorted, keeping devices and all parasitic capacitance:
see PARASITICS) and runs one ngspice transient (tools.ngspice):

  * the kit models of the corner, VPWR 1.8 V, VGND 0, the block's body nets tied to them;
  * the asymmetric 4-phase power clock of clocks.source_lines (PCH 1.8 V, PCL VDL, VDL =
    char.dscrl_lib.VDL, part T = char.dscrl_rc.T_SIGNOFF, the cells' sign-off clock);
  * the operands a[3:0], b[3:0], cin and their complements as level-0 data, driven the way a
    phase-2 stage's outputs would be (flow/adder4/README.md): PCL2-shaped pulses of amplitude
    VDL gated by the bit of that period (clocks.data_pwl for a phase-1 receiver), one operand set
    a period;
  * `cl_pf` on every output rail (s0..s3, cout and their _n rails, the port names of the block's
    Verilog).

Operand set k is evaluated by the level-1 (phase-1) cells in period k + sample_offset, and level
L = adder.LEVELS (phase 2) carries its result (L - 1) // 2 periods later: two periods after the
operands, as in the Icarus testbench. Each output rail is checked in that PCL window against
the arithmetic sum with the DSCRL function tests' pass mark (dscrl_bench): a rail that should be
1 reaches >= SWING_HIGH_FRAC x VDL on the PCL plateau, a rail that should be 0 stays <=
SWING_LOW_V over the whole PCL pulse.

`swap_rails` (names of operand inputs, e.g. ("a0",)) drives the true rail of each named input
with its complement's waveform and vice versa: a damaged deck for the tests, which must fail.
"""
from __future__ import annotations

import re
import time
from pathlib import Path
from typing import Sequence

from ..char import clocks
from ..char import dscrl_bench as bench
from ..char.dscrl_lib import VDH, VDL, VPWR
from ..char.dscrl_rc import T_SIGNOFF
from ..errors import CellAuditError
from ..tools import magic, ngspice
from ..tools.common import require_file
from . import adder

TOP = "adder4"
SYSTEM = "4phase"
CL_PF = 0.01            # 10 fF on each output rail
# Largest time step, in parts of the clock: the step is what limits this run (ngspice takes the
# largest step it may; ~7 ms a step for the ~400 kit transistors). 50 points a 4 ns ramp; the
# cell function tests use 200 (same results on the adder, see simulate_extracted's report).
STEPS_PER_PART = 50
# (a, b, cin): zero, carry through every bit, carry-in ripple, all ones, no-carry alternations
VECTORS: tuple[tuple[int, int, int], ...] = (
    (0, 0, 0), (15, 1, 0), (7, 9, 1), (15, 15, 1), (5, 10, 0), (8, 8, 0), (6, 3, 1), (0, 0, 1))
# Simulation netlist: "c" Magic's RC extraction with its resistors shorted (devices and all
# parasitic capacitance, the default: the full RC netlist runs ~20 min in ngspice), "rc" the
# full RC netlist, "none" the LVS netlist (devices only).
PARASITICS = ("c", "rc", "none")
# body / supply port names Magic may give the extracted block besides the Verilog ports
POWER = {"vpwr": "vpwr", "vpb": "vpwr", "vgnd": "0", "vnb": "0", "vsubs": "0", "gnd": "0"}


def verilog_ports(netlist_v: Path, module: str = TOP) -> tuple[list[str], list[str]]:
    """(inputs, outputs) of `module` in the block's Verilog (one `input x,` / `output x,` a line
    or comma lists)."""
    netlist_v = require_file(netlist_v, module, "adder_spice", "Verilog netlist")
    text = Path(netlist_v).read_text()
    m = re.search(rf"\bmodule\s+{module}\s*\((.*?)\);", text, re.S)
    if not m:
        raise CellAuditError(f"{module}: no module {module} in {netlist_v}")
    ins, outs = [], []
    for kind, names in re.findall(r"\b(input|output)\b\s*(?:wire\s*)?([\w\s,]+?)(?=\binput\b|\boutput\b|$)",
                                  m.group(1), re.S):
        lst = [n.strip() for n in names.split(",") if n.strip()]
        (ins if kind == "input" else outs).extend(lst)
    if not ins or not outs:
        raise CellAuditError(f"{module}: cannot read the ports of {module} from {netlist_v}")
    return ins, outs


def expected_bits(a: int, b: int, c: int) -> dict[str, bool]:
    """{'s0'..'s3', 'cout'}: the arithmetic sum a + b + c."""
    s = a + b + c
    bits = {f"s{i}": bool(s >> i & 1) for i in range(adder.BITS)}
    bits["cout"] = bool(s >> adder.BITS & 1)
    return bits


def operand_bits(a: int, b: int, c: int) -> dict[str, bool]:
    bits = {f"a{i}": bool(a >> i & 1) for i in range(adder.BITS)}
    bits.update({f"b{i}": bool(b >> i & 1) for i in range(adder.BITS)})
    bits["cin"] = bool(c)
    return bits


def result_window(k: int, t: float) -> tuple[float, float, float, float]:
    """PCL window (rise start, plateau start, plateau end, fall end) of the output level that
    carries the result of operand set k."""
    off = clocks.sample_offset(SYSTEM, 1)
    return clocks.evaluation_window(SYSTEM, adder.phase(adder.LEVELS), t,
                                    k + off + (adder.LEVELS - 1) // 2)


def deck(subckt_netlist: Path, ports: list[str], inputs: list[str], outputs: list[str],
         vectors: Sequence[tuple[int, int, int]], corner: str, t: float, vdl: float,
         cl_pf: float, swap_rails: Sequence[str] = (),
         steps_per_part: int = STEPS_PER_PART) -> tuple[str, list[tuple]]:
    """The ngspice deck and its check plan [(vector index, vector, rail, expect, measure)]."""
    vectors = list(vectors)
    n = len(vectors)
    last = result_window(n - 1, t)
    # clocks must run through the last result window (it may end in the following period)
    period = clocks.get_system(SYSTEM).period(t)
    cycles = int(last[3] / period + 1e-9) + 1
    lines = [f"* {TOP}: extracted block {subckt_netlist.name}, {n} vectors, corner {corner}, "
             f"T={t:g} VDL={vdl:g} CL={cl_pf:g}p (cellaudit.block.adder_spice)",
             ngspice.model_line(corner, TOP),
             f".include {subckt_netlist.resolve()}",
             f".temp {bench.TEMPS[corner]:g}",
             ".option method=gear reltol=1e-3",
             ".option rshunt=1e12",
             f"Vvpwr vpwr 0 {VPWR:g}"]
    lines += clocks.source_lines(SYSTEM, t, VDH, vdl, cycles)
    # operands: level 0, like a phase-2 stage's outputs feeding phase-1 cells
    unknown = [s for s in swap_rails if s not in operand_bits(0, 0, 0)]
    if unknown:
        raise CellAuditError(f"{TOP}: swap_rails: not an operand input: {', '.join(unknown)}")
    nets = {}
    for name in operand_bits(0, 0, 0):
        bits = [operand_bits(*v)[name] for v in vectors]
        true_pwl = clocks.data_pwl(SYSTEM, 1, t, vdl, bits)
        comp_pwl = clocks.data_pwl(SYSTEM, 1, t, vdl, [not x for x in bits])
        if name in swap_rails:
            true_pwl, comp_pwl = comp_pwl, true_pwl
        for rail, pwl in ((name, true_pwl), (f"{name}_n", comp_pwl)):
            if rail not in inputs:
                raise CellAuditError(f"{TOP}: operand rail {rail} is not an input of the block Verilog")
            lines.append(f"Vin_{rail} in_{rail} 0 {pwl}")
            nets[rail.lower()] = f"in_{rail}"
    for p in clocks_ports(inputs):
        nets[p.lower()] = p.lower()
    for o in outputs:
        nets[o.lower()] = f"out_{o}"
        lines.append(f"Cl_{o} out_{o} 0 {cl_pf:g}p")
    conn = []
    for p in ports:
        net = nets.get(p.lower(), POWER.get(p.lower()))
        if net is None:
            raise CellAuditError(f"{TOP}: extracted port '{p}' of {subckt_netlist} is neither a block "
                                 f"port nor a supply")
        conn.append(net)
    missing = [p for p in list(inputs) + list(outputs) if p.lower() not in {q.lower() for q in ports}]
    if missing:
        raise CellAuditError(f"{TOP}: block ports missing from the extracted subckt in {subckt_netlist}: "
                             f"{', '.join(missing)}")
    lines.append(f"Xdut {' '.join(conn)} {TOP}")
    plan = []
    for k, v in enumerate(vectors):
        w = result_window(k, t)
        exp = expected_bits(*v)
        for o in outputs:
            base = o[:-2] if o.endswith("_n") else o
            if base not in exp:
                raise CellAuditError(f"{TOP}: output {o} is not a sum or carry rail")
            e = exp[base] if o == base else not exp[base]
            m = f"v{k}_{o}".lower()
            lo, hi = (w[1], w[2]) if e else (w[0], w[3])
            lines.append(f".measure tran {m} max v(out_{o}) from={lo:.6g} to={hi:.6g}")
            plan.append((k, v, o, e, m))
    lines += [f".tran {t / steps_per_part:.4g} {last[3]:.6g}", ".end"]
    return "\n".join(lines) + "\n", plan


def clocks_ports(inputs: list[str]) -> list[str]:
    return [p for p in inputs if p.upper() in ("PCH1", "PCL1", "PCH2", "PCL2")]


def simulate_extracted(gds: Path | str, netlist_v: Path | str, work: Path | str,
                       vectors: Sequence[tuple[int, int, int]] | None = None, corner: str = "tt",
                       timeout: float = 1800.0, t: float = T_SIGNOFF, vdl: float = VDL,
                       cl_pf: float = CL_PF, parasitics: str = "c",
                       swap_rails: Sequence[str] = (), name: str | None = None,
                       steps_per_part: int = STEPS_PER_PART,
                       extracted: Path | str | None = None) -> dict:
    """Extract `gds` (top cell adder4) into `work`, simulate `vectors` [(a, b, cin)] on it and
    check every output rail. Returns {vectors, checks, errors, failures, min_high_pct_vdl,
    max_low_mv, seconds_extract, seconds_ngspice, seconds, ok, deck, log, netlist}.
    `parasitics`: see PARASITICS. `extracted`: a simulation netlist already extracted from
    `gds` (the "netlist" of an earlier result) instead of extracting again."""
    t0 = time.monotonic()
    gds = require_file(gds, TOP, "magic", "GDS")
    work = Path(work).resolve()
    inputs, outputs = verilog_ports(Path(netlist_v))
    vectors = list(vectors or VECTORS)
    for v in vectors:
        if len(v) != 3 or not (0 <= v[0] < 2 ** adder.BITS and 0 <= v[1] < 2 ** adder.BITS and v[2] in (0, 1)):
            raise CellAuditError(f"{TOP}: bad vector {v} (want (a, b, cin), a/b 0..{2 ** adder.BITS - 1})")
    te = time.monotonic()
    if extracted is not None:
        ext = require_file(extracted, TOP, "adder_spice", "extracted netlist").resolve()
    else:
        ext = extract_netlist(gds, work / "extract", parasitics, timeout)
    t_ext = time.monotonic() - te
    ports = bench.subckt_ports(ext, TOP)
    text, plan = deck(ext, ports, inputs, outputs, vectors, corner, t, vdl, cl_pf, swap_rails,
                       steps_per_part)
    res = ngspice.run(text, work, name or f"{TOP}_{corner}", cell=TOP, timeout=timeout,
                      required=[p[4] for p in plan])
    checks = []
    for k, v, o, e, m in plan:
        val = res.measures[m]
        ok = val >= bench.SWING_HIGH_FRAC * vdl if e else val <= bench.SWING_LOW_V
        checks.append({"vector": k, "a": v[0], "b": v[1], "cin": v[2], "rail": o, "expect": int(e),
                       "value_v": round(val, 4), "ok": ok})
    hi = [c["value_v"] for c in checks if c["expect"]]
    lo = [c["value_v"] for c in checks if not c["expect"]]
    fails = [c for c in checks if not c["ok"]]
    return {
        "vectors": [list(v) for v in vectors],
        "corner": corner, "t_part_ns": t * 1e9, "vdl": vdl, "cl_pf": cl_pf, "parasitics": parasitics,
        "checks": len(checks),
        "errors": len(fails),
        "failures": fails,
        "min_high_pct_vdl": round(min(hi) / vdl * 100, 1),
        "max_low_mv": round(max(lo) * 1e3, 1),
        "seconds_extract": round(t_ext, 1),
        "seconds_ngspice": round(res.seconds, 1),
        "seconds": round(time.monotonic() - t0, 1),
        "ok": bool(checks) and not fails,
        "deck": str(res.deck_path), "log": str(res.log_path), "netlist": str(ext),
        "check_list": checks,
    }


def lump_resistors(text: str) -> str:
    """The RC netlist with every parasitic resistor shorted (its two nodes merged, a port or a
    named net kept as the name), so devices and all parasitic capacitance remain on far fewer
    nodes. A resistor between two ports of a subckt is kept."""
    text = re.sub(r"\n\+", " ", text)
    out, block = [], []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            block = [line]
        elif block:
            block.append(line)
            if tok and tok[0].lower() == ".ends":
                out += _lump_block(block)
                block = []
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def _lump_block(lines: list[str]) -> list[str]:
    ports = [t for t in lines[0].split()[2:] if "=" not in t]
    pset = set(ports)
    parent: dict[str, str] = {}

    def find(x):
        while parent.get(x, x) != x:
            parent[x] = parent.get(parent[x], parent[x])
            x = parent[x]
        return x

    def rank(x):        # lower is a better name: port, then a plain name, then Magic's a_..#/.n/.t
        return (0 if x in pset else 1 if not re.search(r"[.#]", x) else 2, len(x), x)

    # Magic names a cell-internal node exported as a port `a_x_y#` but its pieces inside the
    # cell `a_x_y.tN`/`a_x_y.nN`: join them, so the parent's coupling to that node is kept
    for p in ports:
        if p.endswith("#"):
            stem = p[:-1] + "."
            for line in lines[1:-1]:
                for x in line.split()[1:]:
                    if x.startswith(stem) and find(x) != find(p):
                        parent[find(x)] = find(p)
    kept = []
    for line in lines[1:-1]:
        tok = line.split()
        if tok and tok[0][0] in "Rr" and len(tok) >= 4:
            a, b = find(tok[1]), find(tok[2])
            if a == b:
                continue
            if a in pset and b in pset:
                kept.append(line)
                continue
            lo, hi = sorted((a, b), key=rank)
            parent[hi] = lo
            continue
        kept.append(line)
    body = []
    for line in kept:
        tok = line.split()
        if not tok or tok[0].startswith("*") or tok[0][0] in ".":
            body.append(line)
            continue
        kind = tok[0][0].upper()
        # node fields: X = all but the last (subckt name) and key=value; C/R = 2; V/I = 2
        if kind == "X":
            n_nodes = len([t for t in tok[1:] if "=" not in t]) - 1
        elif kind in "CRVIDEGFH":
            n_nodes = 2
        else:
            body.append(line)
            continue
        nodes = [find(x) for x in tok[1:1 + n_nodes]]
        if kind == "C" and nodes[0] == nodes[1]:
            continue
        body.append(" ".join([tok[0], *nodes, *tok[1 + n_nodes:]]))
    return [lines[0], *body, lines[-1]]


def extract_netlist(gds: Path, ext_dir: Path, parasitics: str, timeout: float) -> Path:
    """The simulation netlist of the block (see PARASITICS)."""
    if parasitics not in PARASITICS:
        raise CellAuditError(f"{TOP}: parasitics '{parasitics}' unknown (known: {', '.join(PARASITICS)})")
    ext = magic.extract(gds, TOP, ext_dir, rc=parasitics != "none", timeout=timeout)
    if parasitics == "none":
        return ext.lvs_netlist
    if ext.rc_netlist is None:
        log = ext_dir / f"{TOP}.extract.magic.log"
        raise CellAuditError(f"{TOP}: magic: no RC netlist, the block has no devices (log: {log})")
    if parasitics == "rc":
        return ext.rc_netlist
    out = ext_dir / f"{TOP}.c.spice"
    out.write_text(f"* {TOP}: {ext.rc_netlist.name} with its resistors shorted "
                   f"(cellaudit.block.adder_spice.lump_resistors)\n"
                   + lump_resistors(ext.rc_netlist.read_text()))
    return out
