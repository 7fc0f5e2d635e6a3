"""Thin wrapper around netgen LVS with the kit setup ($PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl).

A cell is compared by position as well as by name: given the library's declared port order,
each netlist's .subckt is instantiated by position in a wrapper subcircuit whose nets carry the
declared names, and netgen compares the two wrappers (the cell inside each hierarchically, as
the kit setup merges and sizes its devices). Two ports swapped in either .subckt line then fail
pin matching at the wrapper. A port set that differs from the declared one, and a cell with
devices on one side only (netgen takes a cell without devices for a black box that matches), are
mismatches before netgen runs; two device-less cells (tap, fill) are compared by their pins.

The result is 'match' only when the report says "Circuits match uniquely" after "Final result"
and no property errors (a W, an L or a diode area past the setup's tolerance) anywhere; anything
else is 'mismatch' (with the report path and reason). A missing tool/kit/netlist, a crash, a
timeout or a report without a final result raises CellAuditError.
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


# A wrapper around the cell: its ports by position, the nets named in the declared order.
WRAPPER = "declared_ports"


def parse_report(text: str) -> tuple[str, str]:
    """('match'|'mismatch', final-result lines) from a netgen LVS report."""
    idx = text.rfind("Final result")
    if idx < 0:
        return "mismatch", "no 'Final result' in report"
    tail = text[idx:]
    final = " ".join(l.strip() for l in tail.splitlines()[:3] if l.strip() and l.strip() != ".")
    if re.search(r"property errors", text, re.I):
        # the topology matches but device sizes differ (a W, an L, a diode's area): not a match.
        # Flat: "Property errors were found."; a cell inside a wrapper: "Netlists match uniquely
        # with property errors." and, after the final result, "The following cells had property errors"
        deltas = [l.strip() for l in text.splitlines() if "(delta=" in l]
        return "mismatch", " ".join([final, "Property errors:"] + deltas[:3])
    if re.search(r"Circuits match uniquely", tail):
        return "match", final
    return "mismatch", final


def has_subckt(path: Path, name: str) -> bool:
    pat = re.compile(r"^\s*\.subckt\s+" + re.escape(name) + r"(\s|$)", re.I | re.M)
    return bool(pat.search(Path(path).read_text(errors="replace")))


def lvs(layout_spice: Path | str, layout_cell: str, schematic_spice: Path | str, schematic_cell: str,
        work_dir: Path | str, timeout: float = DEFAULT_TIMEOUT,
        port_order: list[str] | None = None) -> LvsResult:
    """netgen LVS of `layout_cell` against `schematic_cell`. With `port_order` (a library cell: its
    declared order, library.pin_order) the comparison is by position as well as name; without it
    (a routed block) by name."""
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
    tops = (layout_cell, schematic_cell)
    if port_order is not None:
        why, devices = "", []
        for path, name, side in ((layout_spice, layout_cell, "layout"), (schematic_spice, schematic_cell, "schematic")):
            ports, devs = subckt_body(path, name)
            devices.append(len(devs))
            if sorted(ports) != sorted(port_order) and not why:
                why = (f"{side} pins {' '.join(ports)} are not the declared pins {' '.join(port_order)}"
                       f" (missing {sorted(set(port_order) - set(ports))}, extra {sorted(set(ports) - set(port_order))})")
        if not why and (devices[0] == 0) != (devices[1] == 0):
            # netgen takes a cell without devices inside the wrapper for a black box that matches
            why = f"devices: layout {devices[0]}, schematic {devices[1]}"
        if why:
            report.write_text(f"cellaudit: {why}\nFinal result: not compared by netgen.\n")
            return LvsResult(layout_cell, "mismatch", str(report), str(log), why)
        layout_spice = wrap(layout_spice, layout_cell, port_order, work_dir / f"{layout_cell}.layout_ports.spice")
        schematic_spice = wrap(schematic_spice, schematic_cell, port_order,
                               work_dir / f"{layout_cell}.schematic_ports.spice")
        tops = (WRAPPER, WRAPPER)
    run_tool(TOOL, ["netgen", "-batch", "lvs", f"{layout_spice} {tops[0]}",
                    f"{schematic_spice} {tops[1]}", str(setup), str(report), "-json"],
             cwd=work_dir, log_path=log, timeout=timeout, cell=layout_cell)
    if not report.exists():
        raise CellAuditError(f"{layout_cell}: {TOOL}: no LVS report written (log: {log})")
    text = report.read_text(errors="replace")
    if "Final result" not in text:
        raise CellAuditError(f"{layout_cell}: {TOOL}: LVS report has no final result ({report})")
    result, final = parse_report(text)
    return LvsResult(layout_cell, result, str(report), str(log), "" if result == "match" else final)


def wrap(netlist: Path, cell: str, port_order: list[str], out: Path) -> Path:
    """A copy of `netlist` with the wrapper subcircuit: `cell` instantiated by position, its
    nets named in `port_order`."""
    body = [l for l in Path(netlist).read_text(errors="replace").splitlines()
            if l.strip().lower() != ".end"]
    nets = " ".join(port_order)
    body += ["", "* cellaudit: the cell's ports by position, nets named in the declared order",
             f".subckt {WRAPPER} {nets}", f"Xcell {nets} {cell}", ".ends", ""]
    out.write_text("\n".join(body))
    return out


def setup_tolerances(cell: str = "-") -> dict[str, dict[str, float]]:
    """{device model: {property: relative tolerance}} as the kit's netgen setup declares them: each
    `property "-circuit1 $dev" tolerance {w 0.01} {l 0.01}` over the `lappend devices` list
    before it."""
    setup = pdk_file(SETUP, cell, TOOL)
    out: dict[str, dict[str, float]] = {}
    devices: list[str] = []
    for line in setup.read_text(errors="replace").splitlines():
        words = line.split()
        if words[:2] == ["set", "devices"]:
            devices = []
        elif words[:2] == ["lappend", "devices"]:
            devices += words[2:]
        elif "-circuit1 $dev" in line and "tolerance" in words:
            tol = {k: float(v) for k, v in re.findall(r"\{(\w+)\s+([\d.eE+-]+)\}", line)}
            for d in devices:
                out[d] = tol
    if not out:
        raise CellAuditError(f"{cell}: {TOOL}: no device tolerances in {setup}")
    return out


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
