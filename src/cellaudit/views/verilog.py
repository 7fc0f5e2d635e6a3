"""Verilog views: functional models with power pins under USE_POWER_PINS, as the kit writes them."""
from __future__ import annotations

SUPPLY = ("VPWR", "VGND", "VPB", "VNB")


def module(full_name: str, ports: list[str], spec: dict) -> str:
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
    for out, expr in (spec.get("logic") or {}).items():
        lines.append(f"    assign {out} = {expr};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
