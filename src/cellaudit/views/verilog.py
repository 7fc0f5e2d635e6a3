"""Verilog views: functional models with power pins under USE_POWER_PINS, as the kit writes them.

Static cells: one continuous assign per output (the layout.yaml `logic:` key).

DSCRL cells (ports PCH and PCL): behavioural dual-rail clocked models matching the Liberty
(lib/*.lib, char/dscrl_lib.py):
  * the cell evaluates its inputs when PCH rises (its inputs are the previous phase's outputs,
    on their plateau then); an evaluation on inputs that are not dual-rail valid (a rail pair not
    complementary, e.g. both at 0 in the return-to-zero phase) gives x;
  * the evaluated value is sampled onto the outputs at the rising edge of PCL (the Liberty's
    rising_edge arcs from PCL) and each output is 0 while PCL is low (return to zero; the
    Liberty's falling_edge arcs);
  * each output's logic is its own `logic:` expression, so X_N = !X holds when evaluated if and
    only if the two keys are complementary (tests/test_verilog_models.py checks it).
"""
from __future__ import annotations

import re

SUPPLY = ("VPWR", "VGND", "VPB", "VNB")
PCLK = ("PCH", "PCL")


def is_dscrl(ports: list[str]) -> bool:
    return all(p in ports for p in PCLK)


def _header(full_name: str, ports: list[str], spec: dict) -> list[str]:
    sig = [p for p in ports if p not in SUPPLY]
    pwr = [p for p in ports if p in SUPPLY]
    pins = spec.get("pins") or {}
    decl = [f"    {'output' if pins.get(p) == 'OUTPUT' else 'input'} {p}" for p in sig]
    lines = [f"module {full_name} ("]
    if pwr:
        lines.append("`ifdef USE_POWER_PINS")
        lines.append(",\n".join(f"    inout {p}" for p in pwr) + ("," if decl else ""))
        lines.append("`endif")
    if decl:
        lines.append(",\n".join(decl))
    lines.append(");")
    return lines


def _dscrl_body(ports: list[str], spec: dict) -> list[str]:
    pins = spec.get("pins") or {}
    trues = [p for p, d in pins.items() if d == "INPUT" and not p.endswith("_N") and f"{p}_N" in pins]
    valid = " & ".join(f"({p} ^ {p}_N)" for p in trues) or "1'b1"
    lines = ["    // DSCRL dual-rail clocked model: evaluated at PCH rise (x unless every rail pair is",
             "    // complementary), sampled onto the outputs at PCL rise, 0 while PCL is low.",
             f"    wire valid = {valid};"]
    for out, expr in (spec.get("logic") or {}).items():
        e, q = f"e_{out}", f"q_{out}"
        lines += [f"    reg {e} = 1'bx, {q} = 1'bx;",
                  f"    always @(posedge PCH) {e} <= valid ? ({expr}) : 1'bx;",
                  f"    always @(posedge PCL) {q} <= {e};",
                  f"    assign {out} = PCL ? {q} : 1'b0;"]
    return lines


def module(full_name: str, ports: list[str], spec: dict) -> str:
    lines = _header(full_name, ports, spec)
    if is_dscrl(ports):
        lines += _dscrl_body(ports, spec)
    else:
        for out, expr in (spec.get("logic") or {}).items():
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
