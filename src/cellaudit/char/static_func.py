"""Function tests of the static cells on any netlist with the cell's ports (the RC-extracted one
in sign-off, the hand-written schematic before a layout exists), against the cell's Verilog model.

One stimulus engine serves the function tests and the sizing bench (char/sizing.py): a list of
steps, each holding every input at a level for HOLD; the same steps drive the Verilog model in
Icarus (the reference: views/verilog.py, generated from the cell's spec) and the netlist in
ngspice. Each output is sampled at the end of every step and must sit at the model's level:
>= HIGH_FRAC of the supply for a 1, <= LOW_FRAC for a 0; steps where the model says x (a
flip-flop before its first capture) are not compared.

  combinational cells: an Euler circuit of the input hypercube: every input vector, entered
    through every one-input change in both directions (n * 2^n steps for n inputs);
  sequential cells (cell.yaml `sequential:`): clock cycles over every pair (data vector while
    the clock is low, data vector while it is high): capture of 0 and 1, data changes while the
    clock is high and while it is low, async clear/preset asserted in both clock phases and
    across clock edges (dominance), enable held off; then the clock held idle low and high
    while the data walks every vector (hold of state). Each step changes either the clock or
    the data, never both.
Cells with no logic get stated tests instead:
  decap: its VPWR-VGND capacitance (AC, 1 MHz) >= DECAP_MIN_FF_PER_GATE per gate finger;
  fill, tap, decap: the supply current at DC (no leakage path) <= NO_LEAK_A;
  diode: reverse current at the supply <= NO_LEAK_A and forward current >= DIODE_ON_A."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .. import library, oppoints
from ..errors import CellAuditError
from ..tools import iverilog, netgen, ngspice
from ..views import verilog

HIGH_FRAC, LOW_FRAC = 0.9, 0.1
HOLD = 2e-9                  # each step held this long
EDGE = 50e-12                # input edge (0-100 %) of the function test
DECAP_MIN_FF_PER_GATE = 0.5  # stated pass mark of the decap capacitance
NO_LEAK_A = 1e-9             # stated pass mark of "no leakage path" (supply current at DC)
DIODE_FWD_V, DIODE_ON_A = 0.8, 1e-6   # antenna diode forward-biased by 0.8 V conducts >= 1 uA
FUNC_LOAD_F = 5e-15          # load on each output in the function test
SUPPLY = library.SUPPLY_PINS


@dataclass
class FuncResult:
    cell: str
    corner: str
    ok: bool
    detail: str


def signal_pins(cell: library.CellSpec) -> tuple[list[str], list[str]]:
    """(inputs, outputs) in the declared port order (library.pin_order: cell.yaml `pins` first)."""
    dirs = verilog.pin_dirs(cell.spec, cell.full_name)
    return [p for p, d in dirs.items() if d == "input"], [p for p, d in dirs.items() if d == "output"]


def has_logic(cell: library.CellSpec) -> bool:
    return bool(verilog.functions(cell.spec) or verilog.sequential(cell.spec, cell.full_name))


# --- stimulus ------------------------------------------------------------------------------------

def hypercube_walk(n: int) -> list[tuple[int, ...]]:
    """Vectors of n bits from 0...0 back to it, crossing every one-bit change in both directions
    once (an Euler circuit of the directed n-cube: n * 2^n changes)."""
    if n == 0:
        return [()]
    out_edges = {v: [v ^ (1 << b) for b in range(n)] for v in range(2 ** n)}
    stack, circuit = [0], []
    while stack:                                  # Hierholzer
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    return [tuple((v >> (n - 1 - b)) & 1 for b in range(n)) for v in circuit]


def comb_steps(inputs: list[str]) -> list[dict[str, int]]:
    return [dict(zip(inputs, v)) for v in hypercube_walk(len(inputs))]


def seq_steps(inputs: list[str], seq: dict) -> list[dict[str, int]]:
    """Clock and data steps of a sequential cell (see the module docstring)."""
    clk = seq["clock"]
    data = [p for p in inputs if p != clk]
    vectors = [dict(zip(data, v)) for v in itertools.product((0, 1), repeat=len(data))]
    steps: list[dict[str, int]] = []
    for high in vectors:                 # data held while the clock is high (outer loop: the
        for low in vectors:              # state before each capture varies)
            steps += [{**low, clk: 0}, {**low, clk: 1}, {**high, clk: 1}, {**high, clk: 0}]
    walk = [dict(zip(data, v)) for v in hypercube_walk(len(data))]
    for level in (0, 1):                 # clock idle: data walks every vector
        steps += [{**w, clk: level} for w in walk]
    # drop steps that change nothing (consecutive equal steps)
    return [s for k, s in enumerate(steps) if k == 0 or s != steps[k - 1]]


def steps_of(cell: library.CellSpec) -> list[dict[str, int]]:
    inputs, _ = signal_pins(cell)
    seq = verilog.sequential(cell.spec, cell.full_name)
    return seq_steps(inputs, seq) if seq else comb_steps(inputs)


# --- the reference: the Verilog model in Icarus ------------------------------------------------

def verilog_expect(cell: library.CellSpec, steps: list[dict[str, int]], work: Path) -> list[dict[str, str]]:
    """Each output of the Verilog model ('0', '1' or 'x') at the end of every step."""
    inputs, outputs = signal_pins(cell)
    ports = library.pin_order(cell)
    work.mkdir(parents=True, exist_ok=True)
    (work / "model.v").write_text(verilog.module(cell.full_name, ports, cell.spec))
    tb = ["`timescale 1ps/1ps", "module tb;"] + [f"  reg {p};" for p in inputs] \
        + [f"  wire {p};" for p in outputs]
    tb.append(f"  {cell.full_name} dut ({', '.join(f'.{p}({p})' for p in inputs + outputs)});")
    # inputs leave x 1 ps in, when the model's always blocks wait: an async clear applied in
    # the first step is an edge they see
    tb.append("  initial begin")
    tb.append("    #1;")
    hold_ps = round(HOLD * 1e12)
    for s in steps:
        tb += [f"    {p} = 1'b{s[p]};" for p in inputs]
        tb.append(f"    #{hold_ps - 11} $display(\"OUT " + " ".join(f"{o}=%b" for o in outputs) + "\""
                  + "".join(f", {o}" for o in outputs) + "); #11;")
    tb += ["    $finish;", "  end", "endmodule"]
    (work / "tb.v").write_text("\n".join(tb) + "\n")
    out = iverilog.simulate([work / "tb.v", work / "model.v"], work, cell.full_name, "tb", timeout=60)
    rows = [dict(kv.split("=") for kv in line.split()[1:]) for line in out.splitlines()
            if line.startswith("OUT")]
    if len(rows) != len(steps):
        raise CellAuditError(f"{cell.full_name}: vvp: {len(rows)} result lines for {len(steps)} steps "
                             f"(log: {work / 'vvp_tb.log'})")
    return [{k: v.lower() for k, v in r.items()} for r in rows]


# --- the netlist in ngspice ---------------------------------------------------------------------

def netlist_ports(cell: library.CellSpec, netlist: Path) -> list[str]:
    ports, _ = netgen.subckt_body(netlist, cell.full_name)
    if not ports:
        raise CellAuditError(f"{netlist}: no .subckt {cell.full_name}")
    return ports


def stimulus_deck(cell: library.CellSpec, netlist: Path, corner: oppoints.Corner,
                  steps: list[dict[str, int]], edge: float, loads: list[float]) -> list[str]:
    """Deck lines (no analysis): supplies, one PWL source per input (node in_<pin>), one DUT per
    load (outputs out_<pin>_<k>, k = index of the load)."""
    inputs, outputs = signal_pins(cell)
    vdd = corner.vdd
    lines = [f"* {cell.full_name} {corner.name}", ngspice.model_line(corner.model, cell.full_name),
             f".include {Path(netlist).resolve()}", f".temp {corner.temp}", f"vdd vdd 0 {vdd}",
             ".options rshunt=1e12"]   # a cut (floating) node simulates, and fails, not aborts
    for p in inputs:
        pts, level = [], steps[0][p]
        pts.append(f"0 {vdd * level:.4g}")
        for k, s in enumerate(steps[1:], start=1):
            if s[p] != level:
                t = k * HOLD
                pts += [f"{t:.6g} {vdd * level:.4g}", f"{t + edge:.6g} {vdd * s[p]:.4g}"]
                level = s[p]
        lines.append(f"v{p.lower()} in_{p.lower()} 0 pwl({' '.join(pts)})")
    nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    ports = netlist_ports(cell, netlist)
    for k, load in enumerate(loads):
        conn = [nodes.get(p) or (f"in_{p.lower()}" if p in inputs else f"out_{p.lower()}_{k}")
                for p in ports]
        lines.append(f"xdut{k} {' '.join(conn)} {cell.full_name}")
        lines += [f"cl_{p.lower()}_{k} out_{p.lower()}_{k} 0 {load:.4g}" for p in outputs]
    return lines


def logic_test(cell: library.CellSpec, netlist: Path, corner: str, work: Path) -> FuncResult:
    """The function test at one corner ('tt' or 'ss'): every step's outputs against the model."""
    op = oppoints.corner_of(corner)
    inputs, outputs = signal_pins(cell)
    want_ports = set(library.pin_order(cell))
    got_ports = set(netlist_ports(cell, netlist))
    if got_ports != want_ports:
        return FuncResult(cell.full_name, corner, False, f"netlist ports {sorted(got_ports)} are not "
                          f"the declared {sorted(want_ports)}")
    steps = steps_of(cell)
    expect = verilog_expect(cell, steps, work / "verilog")
    lines = stimulus_deck(cell, netlist, op, steps, EDGE, [FUNC_LOAD_F])
    lines.append(f".tran 10p {len(steps) * HOLD:.6g}")
    meas = []
    for k in range(len(steps)):
        for p in outputs:
            name = f"v_{p.lower()}_{k}"
            meas.append(name)
            lines.append(f".meas tran {name} find v(out_{p.lower()}_0) at={(k + 1) * HOLD - 1e-11:.6g}")
    lines.append(".end")
    res = ngspice.run("\n".join(lines) + "\n", work, f"func_{corner}", cell=cell.full_name,
                      required=meas, timeout=300)
    bad, compared = [], 0
    for k, (step, exp) in enumerate(zip(steps, expect)):
        for p in outputs:
            if exp[p] not in ("0", "1"):
                continue
            compared += 1
            v = res.measures[f"v_{p.lower()}_{k}"]
            ok = v >= HIGH_FRAC * op.vdd if exp[p] == "1" else v <= LOW_FRAC * op.vdd
            if not ok:
                bad.append(f"step {k} {step}: {p}={v:.3f} V (model {exp[p]})")
    if compared == 0:
        return FuncResult(cell.full_name, corner, False, "the model gave no 0/1 output: nothing compared")
    return FuncResult(cell.full_name, corner, not bad, f"{len(bad)} of {compared} wrong: " + "; ".join(bad[:3])
                      if bad else f"{len(steps)} steps, {compared} outputs at model levels")


# --- cells without logic ------------------------------------------------------------------------

def _mos_count(netlist: Path, name: str) -> int:
    _, devices = netgen.subckt_body(netlist, name)
    return sum(1 for d in devices if re.search(r"\b\w*[np]fet\w*\b", d))


def supply_test(cell: library.CellSpec, netlist: Path, work: Path) -> FuncResult:
    """DC supply current (no leakage path), a decap's capacitance, an antenna diode's diode."""
    op = oppoints.corner_of("tt")
    ports = library.pin_order(cell)
    got_ports = netlist_ports(cell, netlist)
    if set(got_ports) != set(ports):   # e.g. VPWR and VGND merged by a short
        return FuncResult(cell.full_name, "tt", False, f"extracted ports {got_ports} are not the "
                          f"declared {ports}: supplies shorted or a pin lost")
    signals = [p for p in got_ports if p not in SUPPLY]
    conn = [{"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}.get(p, f"n_{p.lower()}") for p in got_ports]
    gates = _mos_count(cell.schematic, cell.full_name)
    lines = [f"* supply test {cell.full_name}", ngspice.model_line(op.model, cell.full_name),
             f".include {Path(netlist).resolve()}", f".temp {op.temp}", f"vdd vdd 0 dc {op.vdd} ac 1",
             *[f"v{p.lower()} n_{p.lower()} 0 dc {op.vdd}" for p in signals],   # reverse bias
             f"xdut {' '.join(conn)} {cell.full_name}", ".control", "op",
             "print i(vdd)", *[f"print i(v{p.lower()})" for p in signals],
             *[f"alter v{p.lower()} dc -{DIODE_FWD_V}" for p in signals],
             *(["op", *[f"let fwd_{p.lower()} = i(v{p.lower()})" for p in signals],
                *[f"print fwd_{p.lower()}" for p in signals],
                *[f"alter v{p.lower()} dc {op.vdd}" for p in signals]] if signals else []),
             "ac lin 1 1meg 1meg", "let iac = mag(i(vdd))", "print iac",
             "quit", ".endc", ".end"]
    res = ngspice.run("\n".join(lines) + "\n", work, "supply", cell=cell.full_name, timeout=120)
    vals = re.findall(r"^\s*(i\(v\w+\)|iac|fwd_\w+)\s*=\s*([-+.\deE]+)", res.stdout, re.M)
    got = {k: abs(float(v)) for k, v in vals}
    need = ["i(vdd)", "iac"] + [f"i(v{p.lower()})" for p in signals] + [f"fwd_{p.lower()}" for p in signals]
    if any(k not in got for k in need):
        raise CellAuditError(f"{cell.full_name}: ngspice: supply test values not printed (log: {res.log_path})")
    cap_ff = got["iac"] / (2 * 3.141592653589793 * 1e6) * 1e15
    ok = got["i(vdd)"] <= NO_LEAK_A
    detail = f"I(VPWR) {got['i(vdd)']:.3g} A at {op.vdd} V"
    if gates:
        want = DECAP_MIN_FF_PER_GATE * gates
        ok = ok and cap_ff >= want
        detail += f", C {cap_ff:.2f} fF (>= {want:.2f} fF for {gates} gates)"
    for p in signals:
        rev, fwd = got[f"i(v{p.lower()})"], got[f"fwd_{p.lower()}"]
        ok = ok and rev <= NO_LEAK_A and fwd >= DIODE_ON_A
        detail += f", {p}: reverse {rev:.3g} A (<= {NO_LEAK_A:g}), forward {fwd:.3g} A at -{DIODE_FWD_V} V (>= {DIODE_ON_A:g})"
    return FuncResult(cell.full_name, "tt", ok, detail)


def run_cell(cell: library.CellSpec, netlist: Path, work: Path, corners=("tt", "ss")) -> list[FuncResult]:
    if has_logic(cell):
        return [logic_test(cell, netlist, c, work / c) for c in corners]
    return [supply_test(cell, netlist, work)]


def main(argv=None) -> int:
    import argparse
    import sys
    ap = argparse.ArgumentParser(description="Function test of static cells on their hand-written "
                                 "schematics (or a given netlist) against the Verilog model.")
    ap.add_argument("cells", nargs="+", help="cell folders (cells/<name>) holding cell.yaml or layout.yaml")
    ap.add_argument("--netlist", type=Path, default=None,
                    help="netlist to test instead of the schematic (one cell only; default: the schematic)")
    ap.add_argument("--corners", default="tt,ss", help="model sections, comma-separated (default: tt,ss)")
    ap.add_argument("--out", type=Path, default=Path("build/func"), help="work directory (default: build/func)")
    args = ap.parse_args(argv)
    failed = 0
    for folder in map(Path, args.cells):
        try:
            cell = library.read_cell(folder) if (folder / "cell.yaml").is_file() else \
                next(iter(library.discover(folder.name)))
            results = run_cell(cell, args.netlist or cell.schematic, args.out / cell.name,
                               tuple(args.corners.split(",")))
        except (CellAuditError, StopIteration) as exc:
            print(f"error: {folder}: {exc or 'no cell.yaml or layout.yaml'}", file=sys.stderr)
            failed += 1
            continue
        for r in results:
            print(f"{'pass' if r.ok else 'FAIL'} {r.cell} {r.corner}: {r.detail}")
            failed += not r.ok
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
