"""Thin wrapper around Magic (sky130A tech): full-style DRC and extraction for LVS and simulation.

Each call writes a small Tcl script and the tool's log under `work_dir` (a directory under
build/), runs `magic -dnull -noconsole` with the kit magicrc and parses marker lines the script
prints. Any failure (missing tool/kit/GDS, crash, timeout, a cell not in the GDS, a missing
marker, an empty or unparsed DRC count) raises CellAuditError naming the cell, 'magic' and the
log.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import CellAuditError
from .common import DEFAULT_TIMEOUT, pdk_file, require_file, run_tool

TOOL = "magic"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"

# Load the GDS and check that the top cell came from it (magic 'load' of an unknown name would
# silently create an empty cell and report 0 errors).
_LOAD = r"""
gds read $env(CA_GDS)
if {[lsearch -exact [cellname list allcells] $env(CA_TOP)] < 0} {
    puts "CA_ERROR top cell $env(CA_TOP) not in $env(CA_GDS)"
    quit -noprompt
}
load $env(CA_TOP)
select top cell
"""

_DRC = _LOAD + r"""
expand
drc style drc(full)
drc on
drc check
drc catchup
# a clean cell gives 0; an empty answer is no count (the Python side refuses it)
puts "CA_DRC_COUNT [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "CA_DRC_RULE [llength $boxes]\t$why"
}
puts "CA_DONE"
quit -noprompt
"""

_EXTRACT = _LOAD + r"""
# Without an RC netlist the capacitances are never written (ext2spice lvs drops them): skip
# computing them (a routed block: 5 s against 2 min, the same LVS netlist).
if {$env(CA_RC_OUT) eq ""} { extract no capacitance; extract no coupling }
extract do local
extract all
ext2spice lvs
ext2spice subcircuit top on
ext2spice -o $env(CA_LVS_OUT)
puts "CA_LVS_DONE"
# extresist crashes Magic 8.3 on a cell without devices (tap, fill): no RC netlist for those,
# the LVS netlist (ports only) is then the simulation netlist as well.
set ca_fh [open $env(CA_LVS_OUT) r]
set ca_devices [regexp -line -nocase {^\s*[xmrcdq]} [read $ca_fh]]
close $ca_fh
if {!$ca_devices} { puts "CA_NO_DEVICES" }
if {$env(CA_RC_OUT) ne "" && $ca_devices} {
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice extresist on
    ext2spice subcircuit top on
    ext2spice -o $env(CA_RC_OUT)
    puts "CA_RC_DONE"
}
puts "CA_DONE"
quit -noprompt
"""


@dataclass
class DrcResult:
    cell: str
    count: int                      # `drc list count total`
    boxes: int                      # sum of the per-rule box counts of `drc listall why`
    rules: dict[str, int] = field(default_factory=dict)   # rule text -> box count
    log: str = ""


@dataclass
class ExtractResult:
    cell: str
    lvs_netlist: Path
    rc_netlist: Path | None          # None when rc=False or the cell has no devices
    devices: bool = True
    log: str = ""


def _run(script: str, tag: str, top: str, gds: Path, work_dir: Path, env: dict, timeout: float):
    gds = require_file(gds, top, TOOL, "GDS")
    rc = pdk_file(MAGICRC, top, TOOL)
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    tcl = work_dir / f"{top}.{tag}.tcl"
    tcl.write_text(script)
    log = work_dir / f"{top}.{tag}.magic.log"
    env = {"CA_GDS": str(Path(gds).resolve()), "CA_TOP": top, **env}
    proc = run_tool(TOOL, ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)],
                    cwd=work_dir, log_path=log, timeout=timeout, cell=top, env=env)
    m = re.search(r"^CA_ERROR (.*)$", proc.stdout, re.M)
    if m:
        raise CellAuditError(f"{top}: {TOOL}: {m.group(1)} (log: {log})")
    if "CA_DONE" not in proc.stdout:
        raise CellAuditError(f"{top}: {TOOL}: {tag} script did not finish (log: {log})")
    return proc.stdout, log


def drc(gds: Path | str, top: str, work_dir: Path | str, timeout: float = DEFAULT_TIMEOUT) -> DrcResult:
    """Full-style Magic DRC of `top` in `gds`."""
    out, log = _run(_DRC, "drc", top, Path(gds), Path(work_dir), {}, timeout)
    m = re.search(r"^CA_DRC_COUNT (\d+)\s*$", out, re.M)
    if not m:
        raise CellAuditError(f"{top}: {TOOL}: no DRC count in output, or one that is not a number "
                             f"(log: {log})")
    bad = [l for l in re.findall(r"^CA_DRC_RULE (.*)$", out, re.M) if not re.match(r"\d+\t", l)]
    if bad:
        raise CellAuditError(f"{top}: {TOOL}: unparsed DRC rule line '{bad[0][:60]}' (log: {log})")
    rules: dict[str, int] = {}
    for n, why in re.findall(r"^CA_DRC_RULE (\d+)\t(.*)$", out, re.M):
        rules[why.strip()] = rules.get(why.strip(), 0) + int(n)
    return DrcResult(top, int(m.group(1)), sum(rules.values()), rules, str(log))


def extract(gds: Path | str, top: str, work_dir: Path | str, rc: bool = True,
            timeout: float = DEFAULT_TIMEOUT, port_order: list[str] | None = None) -> ExtractResult:
    """Extract `top` from the GDS alone, as a library user does: an `ext2spice lvs` netlist
    (<work_dir>/<top>.lvs.spice) and, with rc=True, an RC-parasitic ngspice netlist
    (<work_dir>/<top>.rc.spice). The ports are the cell's pin shapes and labels; `port_order`
    (a library cell's declared order) rewrites the finished netlists' .subckt line when it names
    exactly the extracted ports (else the line stays as extracted and LVS reports the ports)."""
    work_dir = Path(work_dir).resolve()
    lvs_out = work_dir / f"{top}.lvs.spice"
    rc_out = work_dir / f"{top}.rc.spice" if rc else None
    for p in (lvs_out, rc_out):
        if p is not None and p.exists():
            p.unlink()
    env = {"CA_LVS_OUT": str(lvs_out), "CA_RC_OUT": str(rc_out or "")}
    out, log = _run(_EXTRACT, "extract", top, Path(gds), work_dir, env, timeout)
    devices = "CA_NO_DEVICES" not in out
    if not devices:
        rc_out = None
    for p in (lvs_out, rc_out):
        if p is not None and (not p.exists() or ".subckt" not in p.read_text().lower()):
            raise CellAuditError(f"{top}: {TOOL}: extraction wrote no netlist {p.name} (log: {log})")
    for p in (lvs_out, rc_out):
        if p is not None:
            diode_units(p)
    if rc_out is not None:
        canonical_parasitics(rc_out)
    if port_order:
        for p in (lvs_out, rc_out):
            if p is not None:
                reorder_ports(p, top, port_order)
    return ExtractResult(top, lvs_out, rc_out, devices, str(log))


# Magic's sky130A tech writes a diode's area and perimeter as area*1E12 and perim*1E6 of its
# micron values (the kit's netlists carry the same numbers), while MOS w/l come out in um, as our
# schematics and decks write both: a diode then simulates 1e12 times too large (ngspice finds no
# operating point) and LVS reports property errors against the schematic.
_DIODE_LINE = re.compile(r"^(X\S+\s+\S+\s+\S+\s+sky130_fd_pr__diode_\S+)(.*)$", re.I | re.M)


def diode_units(netlist: Path) -> bool:
    """Rewrite the diodes of an extracted netlist to um^2 / um. True if any was rewritten."""
    text = netlist.read_text()

    def fix(m: re.Match) -> str:
        def scale(k: re.Match) -> str:
            div = 1e12 if k.group(1).lower() == "area" else 1e6
            return f"{k.group(1)}={float(k.group(2)) / div:.6g}"
        return m.group(1) + re.sub(r"\b(area|perim)=([0-9.eE+-]+)", scale, m.group(2), flags=re.I)

    new = _DIODE_LINE.sub(fix, text)
    if new == text:
        return False
    tmp = netlist.with_suffix(netlist.suffix + ".tmp")
    tmp.write_text(new)
    tmp.replace(netlist)
    return True


_RC_LINE = re.compile(r"^([RC])\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)


def canonical_parasitics(netlist: Path) -> None:
    """Write the R and C lines of each subckt in one order, nodes of each in one order, named
    R0.. / C0.. in that order, just before its .ends. Magic lists the same parasitics in a
    different order from run to run (its hash tables), and ngspice's rounding follows the element
    order: an internal energy at the largest load moved by up to 0.6 % between two extractions
    of one GDS."""
    out, rc, inside = [], [], False
    for line in netlist.read_text().splitlines():
        low = line.strip().lower()
        m = _RC_LINE.match(line.strip()) if inside else None
        if low.startswith(".subckt"):
            inside = True
        if m:
            a, b = sorted((m.group(2), m.group(3)))
            rc.append((m.group(1).upper(), a, b, m.group(4)))
            continue
        if low.startswith(".ends"):
            for kind in ("R", "C"):
                out += [f"{kind}{k} {a} {b} {v}"
                        for k, (_, a, b, v) in enumerate(sorted(x for x in rc if x[0] == kind))]
            rc, inside = [], False
        out.append(line)
    tmp = netlist.with_suffix(netlist.suffix + ".tmp")
    tmp.write_text("\n".join(out) + "\n")
    tmp.replace(netlist)


def reorder_ports(netlist: Path, top: str, order: list[str]) -> bool:
    """Rewrite the `.subckt top` line of an extracted netlist with its ports in `order` when the
    port sets are equal (else leave it: LVS then reports the pin mismatch). True if rewritten."""
    lines = netlist.read_text().splitlines(keepends=True)
    for i, line in enumerate(lines):
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt" and parts[1] == top:
            # ports may continue on '+' lines
            j, ports = i + 1, parts[2:]
            while j < len(lines) and lines[j].lstrip().startswith("+"):
                ports += lines[j].split()[1:]
                j += 1
            if sorted(ports) != sorted(order):
                return False
            lines[i:j] = [f".subckt {top} {' '.join(order)}\n"]
            tmp = netlist.with_suffix(netlist.suffix + ".tmp")
            tmp.write_text("".join(lines))
            tmp.replace(netlist)
            return True
    return False
