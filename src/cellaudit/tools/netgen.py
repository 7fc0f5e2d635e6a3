"""Thin wrapper around netgen LVS with the kit setup ($PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl).

The result is 'match' only when the report says "Circuits match uniquely" after "Final result"
with no property errors (a W, an L or a diode area that differs);
anything else is 'mismatch' (with the report path). A missing tool/kit/netlist, a crash or a
timeout raises CellAuditError.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import CellAuditError
from .common import DEFAULT_TIMEOUT, pdk_file, require_file, run_tool

TOOL = "netgen"
SETUP = "sky130A/libs.tech/netgen/sky130A_setup.tcl"


@dataclass
class LvsResult:
    cell: str
    result: str          # 'match' or 'mismatch'
    report: str          # netgen's LVS report (lvs.out)
    log: str             # netgen's console log
    reason: str = ""     # the final-result lines when not a match

    @property
    def ok(self) -> bool:
        return self.result == "match"


def parse_report(text: str) -> tuple[str, str]:
    """('match'|'mismatch', final-result lines) from a netgen LVS report."""
    idx = text.rfind("Final result")
    if idx < 0:
        return "mismatch", "no 'Final result' in report"
    tail = text[idx:]
    final = " ".join(l.strip() for l in tail.splitlines()[:3] if l.strip())
    if re.search(r"Property errors were found", tail):
        # the topology matches but device sizes differ (a W, an L, a diode's area): not a match
        return "mismatch", final + " Property errors were found."
    if re.search(r"Circuits match uniquely", tail):
        return "match", final
    return "mismatch", final


def has_subckt(path: Path, name: str) -> bool:
    pat = re.compile(r"^\s*\.subckt\s+" + re.escape(name) + r"(\s|$)", re.I | re.M)
    return bool(pat.search(Path(path).read_text(errors="replace")))


def lvs(layout_spice: Path | str, layout_cell: str, schematic_spice: Path | str, schematic_cell: str,
        work_dir: Path | str, timeout: float = DEFAULT_TIMEOUT) -> LvsResult:
    layout_spice = require_file(layout_spice, layout_cell, TOOL, "layout netlist").resolve()
    schematic_spice = require_file(schematic_spice, layout_cell, TOOL, "schematic").resolve()
    setup = pdk_file(SETUP, layout_cell, TOOL)
    for path, name, what in ((layout_spice, layout_cell, "layout netlist"), (schematic_spice, schematic_cell, "schematic")):
        if not has_subckt(path, name):
            raise CellAuditError(f"{layout_cell}: {TOOL}: {what} {path} has no .subckt {name}")
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    report = work_dir / f"{layout_cell}.lvs.out"
    if report.exists():
        report.unlink()
    log = work_dir / f"{layout_cell}.netgen.log"
    run_tool(TOOL, ["netgen", "-batch", "lvs", f"{layout_spice} {layout_cell}",
                    f"{schematic_spice} {schematic_cell}", str(setup), str(report), "-json"],
             cwd=work_dir, log_path=log, timeout=timeout, cell=layout_cell)
    if not report.exists():
        raise CellAuditError(f"{layout_cell}: {TOOL}: no LVS report written (log: {log})")
    text = report.read_text(errors="replace")
    result, final = parse_report(text)
    if result != "match" and "has no elements" in final:
        # netgen skips a circuit with no devices (tap, fill): compare what is left to compare,
        # the devices (none on both sides) and the port names, and say that is what was done.
        result, final = compare_empty(layout_spice, layout_cell, schematic_spice, schematic_cell)
        with open(report, "a") as fh:
            fh.write(f"\ncellaudit device-less comparison: {result}: {final}\n")
    return LvsResult(layout_cell, result, str(report), str(log), "" if result == "match" else final)


def subckt_body(path: Path, name: str) -> tuple[list[str], list[str]]:
    """(ports, device lines) of `.subckt name` in a SPICE file (continuation lines joined)."""
    lines, cur = [], ""
    for raw in Path(path).read_text(errors="replace").splitlines():
        if raw.startswith("+"):
            cur += " " + raw[1:]
            continue
        if cur:
            lines.append(cur)
        cur = raw
    lines.append(cur)
    ports, devices, inside = [], [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside, ports = True, [w for w in words[2:] if "=" not in w]
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0].upper() in "XMRCDQ":
            devices.append(line)
    return ports, devices


def compare_empty(layout_spice, layout_cell, schematic_spice, schematic_cell) -> tuple[str, str]:
    lp, ld = subckt_body(layout_spice, layout_cell)
    sp, sd = subckt_body(schematic_spice, schematic_cell)
    if ld or sd:
        return "mismatch", f"devices: layout {len(ld)}, schematic {len(sd)}"
    if set(lp) != set(sp):
        return "mismatch", (f"no devices; ports differ: layout only {sorted(set(lp) - set(sp))}, "
                            f"schematic only {sorted(set(sp) - set(lp))}")
    return "match", f"no devices on either side; ports equal ({' '.join(sp)})"
