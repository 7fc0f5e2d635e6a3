"""Verilog views: functional models with power pins under USE_POWER_PINS, as the kit writes them,
ports in the library's declared order (signal pins first, supplies last).

A cell is described either by its layout.yaml (pins INPUT/OUTPUT, `logic:`) or by its cell.yaml
(docs: the cell folder format; pins input/output or {dir: ...}, `function:`, `sequential:`);
pin_dirs(), functions() and sequential() read both.

Static combinational cells: one continuous assign per output.

Static sequential cells (cell.yaml `sequential:`): one state register IQ, then the outputs'
continuous assigns over IQ and the pins:
  * ff: IQ takes next_state at the rising edge of the clock; an async clear (IQ = 0) or preset
    (IQ = 1) acts while its expression is 1 and wins over the clock (clear over preset);
  * latch: IQ follows next_state while the clock pin is 1, holds while it is 0;
  * icg: IQ follows next_state while the clock pin is 0 (the gate latch), holds while it is 1.

DSCRL cells (ports PCH and PCL): behavioural dual-rail clocked models matching the Liberty
(lib/*.lib, char/dscrl_lib.py):
  * the cell evaluates its inputs when PCH rises (its inputs are the previous phase's outputs,
    on their plateau then); an evaluation on inputs that are not dual-rail valid (a rail pair not
    complementary, e.g. both at 0 in the return-to-zero phase) gives x;
  * the evaluated value is sampled onto the outputs at the rising edge of PCL (the Liberty's
    rising_edge arcs from PCL) and each output is 0 while PCL is low (return to zero; the
    Liberty's falling_edge arcs);
  * each output's logic is its own `logic:` expression, so X_N = !X holds when evaluated if and
    only if the two keys are complementary (make test checks it, docs/spec.md 6.11).
"""
from __future__ import annotations

import re

from ..errors import CellAuditError

SUPPLY = ("VPWR", "VGND", "VPB", "VNB")
PCLK = ("PCH", "PCL")


def is_dscrl(ports: list[str]) -> bool:
    return all(p in ports for p in PCLK)


def pin_dirs(spec: dict, where: str = "-") -> dict[str, str]:
    """{pin: 'input' | 'output'} from layout.yaml (INPUT/OUTPUT) or cell.yaml (input/output, or
    a mapping with `dir:` and hints)."""
    out = {}
    for pin, val in (spec.get("pins") or {}).items():
        d = val.get("dir") if isinstance(val, dict) else val
        d = str(d).lower()
        if d not in ("input", "output"):
            raise CellAuditError(f"{where}: pin {pin}: direction '{d}' is not input or output")
        out[str(pin)] = d
    return out


def functions(spec: dict) -> dict[str, str]:
    """{output: Verilog expression}: cell.yaml `function:` or layout.yaml `logic:`."""
    return {str(k): str(v) for k, v in (spec.get("function") or spec.get("logic") or {}).items()}


SEQ_TYPES = ("ff", "latch", "icg")


def sequential(spec: dict, where: str = "-") -> dict | None:
    """The cell.yaml `sequential:` mapping, checked (type, clock, next_state), or None."""
    seq = spec.get("sequential")
    if seq is None:
        return None
    if not isinstance(seq, dict) or seq.get("type") not in SEQ_TYPES:
        raise CellAuditError(f"{where}: sequential.type must be one of {', '.join(SEQ_TYPES)}")
    for key in ("clock", "next_state"):
        if not seq.get(key):
            raise CellAuditError(f"{where}: sequential.{key} missing")
    if seq["clock"] not in pin_dirs(spec, where):
        raise CellAuditError(f"{where}: sequential.clock {seq['clock']} is not a pin")
    return seq


def _header(full_name: str, ports: list[str], spec: dict) -> list[str]:
    """The port list in the declared order (library.pin_order): signal pins (and a DSCRL cell's
    power clocks), then the supplies, which only USE_POWER_PINS brings in (as the kit's models
    end with them), so a positional instance has one order with and without them."""
    sig = [p for p in ports if p not in SUPPLY]
    pwr = [p for p in ports if p in SUPPLY]
    if ports != sig + pwr:
        raise CellAuditError(f"{full_name}: supplies {pwr} must follow the signal pins in {ports}")
    pins = pin_dirs(spec, full_name)
    lines = [f"module {full_name} ("]
    if sig:
        lines.append(",\n".join(f"    {pins.get(p, 'input')} {p}" for p in sig))
    if pwr:
        lines.append("`ifdef USE_POWER_PINS")
        lines.append(("  , " if sig else "    ") + ",\n    ".join(f"inout {p}" for p in pwr))
        lines.append("`endif")
    lines.append(");")
    return lines


def _dscrl_body(ports: list[str], spec: dict) -> list[str]:
    pins = pin_dirs(spec)
    trues = [p for p, d in pins.items() if d == "input" and not p.endswith("_N") and f"{p}_N" in pins]
    valid = " & ".join(f"({p} ^ {p}_N)" for p in trues) or "1'b1"
    lines = ["    // DSCRL dual-rail clocked model: evaluated at PCH rise (x unless every rail pair is",
             "    // complementary), sampled onto the outputs at PCL rise, 0 while PCL is low.",
             f"    wire valid = {valid};"]
    for out, expr in functions(spec).items():
        e, q = f"e_{out}", f"q_{out}"
        lines += [f"    reg {e} = 1'bx, {q} = 1'bx;",
                  f"    always @(posedge PCH) {e} <= valid ? ({expr}) : 1'bx;",
                  f"    always @(posedge PCL) {q} <= {e};",
                  f"    assign {out} = PCL ? {q} : 1'b0;"]
    return lines


def _state_body(seq: dict) -> list[str]:
    """The IQ register of a sequential cell (see the module docstring)."""
    clk, nxt = seq["clock"], seq["next_state"]
    clear, preset = seq.get("clear"), seq.get("preset")
    lines = ["    reg IQ;"]
    if clear:
        lines.append(f"    wire clear_ = {clear};")
    if preset:
        lines.append(f"    wire preset_ = {preset};")
    chain = ([("clear_", "1'b0")] if clear else []) + ([("preset_", "1'b1")] if preset else [])
    if seq["type"] == "ff":
        events = " or ".join([f"posedge {clk}"] + [f"posedge {c}" for c, _ in chain])
        lines.append(f"    always @({events})")
        last = f"IQ <= {nxt};"
        op = "<="
    else:
        lines.append("    always @(*)")
        enable = clk if seq["type"] == "latch" else f"!{clk}"
        last = f"if ({enable}) IQ = {nxt};"
        op = "="
    for k, (cond, val) in enumerate(chain):
        lines.append(f"        {'if' if k == 0 else 'else if'} ({cond}) IQ {op} {val};")
    lines.append(f"        {'else ' if chain else ''}{last}")
    return lines


def module(full_name: str, ports: list[str], spec: dict) -> str:
    lines = _header(full_name, ports, spec)
    if is_dscrl(ports):
        lines += _dscrl_body(ports, spec)
    else:
        seq = sequential(spec, full_name)
        if seq:
            lines += _state_body(seq)
        for out, expr in functions(spec).items():
            lines.append(f"    assign {out} = {expr};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def logic_of(models_v: str, module_name: str) -> dict[str, str]:
    """{output: expression} of a module written by module() (static or DSCRL)."""
    m = re.search(rf"\bmodule\s+{re.escape(module_name)}\s*\((.*?)\);(.*?)\bendmodule", models_v, re.S)
    if not m:
        return {}
    body = m.group(2)
    dscrl = dict(re.findall(r"always @\(posedge PCH\) e_(\w+) <= valid \? \((.*?)\) : 1'bx;", body))
    return dscrl or dict(re.findall(r"assign\s+(\w+)\s*=\s*(.*?);", body))
