"""Function tests of the static cells on their RC-extracted netlists, against the Verilog models.

Logic cells (and the tie cell): every input vector is simulated in Icarus on lib/<lib>.v (the
reference) and in ngspice on the extracted netlist at tt and ss; each output must sit at the
model's level: >= HIGH_FRAC of the supply for a 1, <= LOW_FRAC for a 0, at the end of each
vector's hold time. Cells with no logic get stated tests instead:
  decap: its VPWR-VGND capacitance (AC, 1 MHz) >= DECAP_MIN_FF_PER_GATE per gate finger;
  fill, tap, decap: the supply current at 1.8 V DC (no leakage path) <= NO_LEAK_A."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .. import library
from ..errors import CellAuditError
from ..tech import ROOT
from ..tools import netgen, ngspice
from ..tools import iverilog
from .corners import CORNERS

HIGH_FRAC, LOW_FRAC = 0.9, 0.1
HOLD = 2e-9                  # each input vector held this long
DECAP_MIN_FF_PER_GATE = 0.5  # stated pass mark of the decap capacitance
NO_LEAK_A = 1e-9             # stated pass mark of "no leakage path" (supply current at DC)
CORNER_OF = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}


@dataclass
class FuncResult:
    cell: str
    corner: str
    ok: bool
    detail: str


def verilog_expect(cell: library.CellSpec, vectors: list[dict], work: Path) -> list[dict]:
    """Outputs of the Verilog model (lib/<lib>.v) for each input vector, from Icarus."""
    ports = [p for p in library.pin_order(cell) if p not in ("VPWR", "VGND", "VPB", "VNB")]
    pins = cell.spec.get("pins") or {}
    ins = [p for p in ports if pins.get(p) == "INPUT"]
    outs = [p for p in ports if pins.get(p) == "OUTPUT"]
    tb = [f"module tb;"] + [f"  reg {p};" for p in ins] + [f"  wire {p};" for p in outs]
    tb.append(f"  {cell.full_name} dut ({', '.join(f'.{p}({p})' for p in ins + outs)});")
    tb.append("  initial begin")
    for v in vectors:
        tb += [f"    {p} = 1'b{int(v[p])};" for p in ins]
        tb.append("    #1 $display(\"OUT " + " ".join(f"{o}=%b" for o in outs) + "\", "
                  + ", ".join(outs) + ");" if outs else "    #1;")
    tb += ["    $finish;", "  end", "endmodule"]
    work.mkdir(parents=True, exist_ok=True)
    (work / "tb.v").write_text("\n".join(tb) + "\n")
    libv = ROOT / "lib" / f"{cell.full_name.split('__')[0]}.v"
    out = iverilog.simulate([work / "tb.v", libv], work, cell.full_name, "tb", timeout=60)
    rows = [dict(kv.split("=") for kv in line.split()[1:]) for line in out.splitlines()
            if line.startswith("OUT")]
    if len(rows) != len(vectors):
        raise CellAuditError(f"{cell.full_name}: vvp: {len(rows)} result lines for {len(vectors)} vectors "
                             f"(log: {work / 'vvp.log'})")
    return [{k: v == "1" for k, v in r.items()} for r in rows]


def logic_test(cell: library.CellSpec, netlist: Path, corner: str, work: Path) -> FuncResult:
    pins = cell.spec.get("pins") or {}
    ins = [p for p, d in pins.items() if d == "INPUT"]
    outs = [p for p, d in pins.items() if d == "OUTPUT"]
    vectors = [dict(zip(ins, bits)) for bits in itertools.product((False, True), repeat=len(ins))]
    vectors = vectors + vectors[::-1]           # every value, entered from both directions
    expect = verilog_expect(cell, vectors, work / "verilog")
    model, temp, vdd = CORNERS[CORNER_OF[corner]]
    ports = library.pin_order(cell)
    nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    lines = [f"* function test {cell.full_name} {corner}", ngspice.model_line(model, cell.full_name),
             f".include {netlist.resolve()}", f".temp {temp}", f"vdd vdd 0 {vdd}",
             ".options rshunt=1e12"]   # a cut (floating) node simulates, and fails, not aborts
    for p in ins:
        pts = []
        for k, v in enumerate(vectors):
            lvl = vdd if v[p] else 0.0
            pts += [f"{k * HOLD + (50e-12 if k else 0):.4g} {lvl}", f"{(k + 1) * HOLD:.4g} {lvl}"]
        lines.append(f"v{p.lower()} in_{p.lower()} 0 pwl({' '.join(pts)})")
    for p in outs:
        lines.append(f"cl_{p.lower()} out_{p.lower()} 0 5f")
    conn = [nodes.get(p) or (f"in_{p.lower()}" if p in ins else f"out_{p.lower()}") for p in ports]
    lines += [f"xdut {' '.join(conn)} {cell.full_name}", f".tran 10p {len(vectors) * HOLD}"]
    meas = []
    for k in range(len(vectors)):
        for p in outs:
            name = f"v_{p.lower()}_{k}"
            meas.append(name)
            lines.append(f".meas tran {name} find v(out_{p.lower()}) at={(k + 1) * HOLD - 1e-11:.4g}")
    lines.append(".end")
    res = ngspice.run("\n".join(lines) + "\n", work, f"func_{corner}", cell=cell.full_name,
                      required=meas, timeout=300)
    bad = []
    for k, (vec, exp) in enumerate(zip(vectors, expect)):
        for p in outs:
            v = res.measures[f"v_{p.lower()}_{k}"]
            ok = v >= HIGH_FRAC * vdd if exp[p] else v <= LOW_FRAC * vdd
            if not ok:
                bad.append(f"{p}={v:.3f} V for {vec} (model {int(exp[p])})")
    return FuncResult(cell.full_name, corner, not bad, "; ".join(bad[:3]) or
                      f"{len(vectors)} vectors, outputs at model levels")


def supply_test(cell: library.CellSpec, netlist: Path, work: Path) -> FuncResult:
    """DC supply current (no leakage path) and, for a decap, its capacitance."""
    model, temp, vdd = CORNERS["tt_025C_1v80"]
    ports = library.pin_order(cell)
    got_ports, _ = netgen.subckt_body(netlist, cell.full_name)
    if set(got_ports) != set(ports):   # e.g. VPWR and VGND merged by a short
        return FuncResult(cell.full_name, "tt", False, f"extracted ports {got_ports} are not the "
                          f"schematic's {ports}: supplies shorted or a pin lost")
    conn = [{"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}[p] for p in ports]
    gates = len(cell.devices())   # one gate per device line of the schematic
    lines = [f"* supply test {cell.full_name}", ngspice.model_line(model, cell.full_name),
             f".include {netlist.resolve()}", f".temp {temp}", f"vdd vdd 0 dc {vdd} ac 1",
             f"xdut {' '.join(conn)} {cell.full_name}", ".control", "op",
             "print i(vdd)", "ac lin 1 1meg 1meg", "let iac = mag(i(vdd))", "print iac", "quit", ".endc", ".end"]
    res = ngspice.run("\n".join(lines) + "\n", work, "supply", cell=cell.full_name, timeout=120)
    vals = re.findall(r"^\s*(i\(vdd\)|iac)\s*=\s*([-+.\deE]+)", res.stdout, re.M)
    got = {k: abs(float(v)) for k, v in vals}
    if "i(vdd)" not in got or "iac" not in got:
        raise CellAuditError(f"{cell.full_name}: ngspice: supply current not printed (log: {res.log_path})")
    cap_ff = got["iac"] / (2 * 3.141592653589793 * 1e6) * 1e15
    leak_ok = got["i(vdd)"] <= NO_LEAK_A
    detail = f"I(VPWR) {got['i(vdd)']:.3g} A at {vdd} V"
    ok = leak_ok
    if gates:
        want = DECAP_MIN_FF_PER_GATE * gates
        ok = ok and cap_ff >= want
        detail += f", C {cap_ff:.2f} fF (>= {want:.2f} fF for {gates} gates)"
    return FuncResult(cell.full_name, "tt", ok, detail)


def run_cell(cell: library.CellSpec, netlist: Path, work: Path, corners=("tt", "ss")) -> list[FuncResult]:
    if cell.spec.get("logic"):
        return [logic_test(cell, netlist, c, work / c) for c in corners]
    return [supply_test(cell, netlist, work)]
