"""Thin wrapper around Magic (sky130A tech): full-style DRC and extraction for LVS and simulation.

Each call writes a small Tcl script and the tool's log under `work_dir` (a directory under
build/), runs `magic -dnull -noconsole` with the kit magicrc and parses marker lines the script
prints. Magic runs the same way every time, so that one GDS gives the same files byte for byte
wherever it is extracted: address randomisation off (setarch -R), an environment of its own, the
GDS copied into a scratch folder of one path length. Magic's hash tables follow its heap
addresses, which move with the environment's and the working folder's size; without this the
subnodes' capacitance shares of extresist came out different in their last digit from run to
run, and the Liberty of a regenerated cell with them. Any failure (missing tool/kit/GDS, crash, timeout, a cell not in the GDS, a missing
marker, an empty or unparsed DRC count) raises CellAuditError naming the cell, 'magic' and the
log.
"""
from __future__ import annotations

import os
import platform
import re
import shutil
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import CellAuditError
from .common import DEFAULT_TIMEOUT, pdk_file, pdk_root, require_file, run_tool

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
# Capacitance is computed only for the C and RC netlists (ext2spice lvs drops it): a routed block
# extracted for LVS alone takes 5 s instead of 2 min, with the same LVS netlist.
if {$env(CA_PARASITICS) eq "none"} { extract no capacitance; extract no coupling }
extract do local
# Pieces of one label that the layout does not connect stay apart (X and X_uq0): without this the
# netlist writer joins them by name, and a pin whose only contact is missing passes LVS.
extract unique
extract all
ext2spice lvs
ext2spice subcircuit top on
ext2spice -o $env(CA_LVS_OUT)
puts "CA_LVS_DONE"
set ca_fh [open $env(CA_LVS_OUT) r]
set ca_devices [regexp -line -nocase {^\s*[xmrcdq]} [read $ca_fh]]
close $ca_fh
if {!$ca_devices} { puts "CA_NO_DEVICES" }
if {$env(CA_PARASITICS) ne "none"} {
    # every capacitance once, no resistance, flat (ext2spice lvs left hierarchy on)
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice -o $env(CA_C_OUT)
    puts "CA_C_DONE"
}
# extresist crashes Magic 8.3 on a cell without devices (tap, fill): no RC netlist for those.
if {$env(CA_PARASITICS) eq "rc" && $ca_devices} {
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice extresist on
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


PARASITICS = ("none", "c", "rc")


@dataclass
class ExtractResult:
    """The files of one Magic extraction run, all from the same .ext."""
    cell: str
    lvs_netlist: Path                # ext2spice lvs
    c_netlist: Path | None           # every capacitance once, no resistance (parasitics c, rc)
    rc_raw: Path | None              # ext2spice after extresist, as Magic writes it (rc, devices)
    res_ext: Path | None             # extresist's subnodes with their capacitance share
    substrate: str | None            # the .ext's substrate node
    devices: bool = True
    log: str = ""


def _run(script: str, tag: str, top: str, gds: Path, work_dir: Path, env: dict, timeout: float):
    """Run `script` on `gds` (see the module's docstring); the files Magic writes (named
    relative to its folder in `env`) are moved to `work_dir`."""
    gds = require_file(gds, top, TOOL, "GDS")
    rc = pdk_file(MAGICRC, top, TOOL)
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    (work_dir / f"{top}.{tag}.tcl").write_text(script)
    log = work_dir / f"{top}.{tag}.magic.log"
    exe = shutil.which(TOOL)
    if exe is None:
        log.write_text(f"{TOOL}: not found on PATH\n")
        raise CellAuditError(f"{top}: {TOOL}: executable '{TOOL}' not found on PATH (log: {log})")
    with tempfile.TemporaryDirectory(prefix="cellaudit_magic_") as tmp:
        scratch = Path(tmp)
        shutil.copyfile(gds, scratch / "in.gds")
        (scratch / "run.tcl").write_text(script)
        own = {"PATH": os.pathsep.join((str(Path(exe).parent), "/usr/bin", "/bin")), "HOME": tmp,
               "PDK_ROOT": str(pdk_root(top, TOOL)), "LC_ALL": "C", "CA_GDS": "in.gds", "CA_TOP": top,
               **env}
        proc = run_tool(TOOL, ["setarch", platform.machine(), "-R", TOOL, "-dnull", "-noconsole",
                               "-rcfile", str(rc), "run.tcl"],
                        cwd=scratch, log_path=log, timeout=timeout, cell=top, env=own, clean_env=True)
        for f in scratch.iterdir():
            if f.name not in ("in.gds", "run.tcl"):
                shutil.move(str(f), str(work_dir / f.name))
    m = re.search(r"^CA_ERROR (.*)$", proc.stdout, re.M)
    if m:
        raise CellAuditError(f"{top}: {TOOL}: {m.group(1).replace('in.gds', str(gds))} (log: {log})")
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


def extract(gds: Path | str, top: str, work_dir: Path | str, parasitics: str = "rc",
            timeout: float = DEFAULT_TIMEOUT) -> ExtractResult:
    """One Magic run on `top` from the GDS alone, as a library user does, labels kept unique
    (`extract unique`): <work_dir>/<top>.lvs.spice (ext2spice lvs); with parasitics 'c' or 'rc'
    also <top>.c.spice (every capacitance, no resistance); with 'rc' and devices also
    <top>.rc_raw.spice and extresist's <top>.res.ext. The files are Magic's, unchanged:
    signoff/extraction.py makes the netlists the flows use from them."""
    if parasitics not in PARASITICS:
        raise CellAuditError(f"{top}: {TOOL}: parasitics '{parasitics}' unknown (known: {', '.join(PARASITICS)})")
    work_dir = Path(work_dir).resolve()
    outs = {"lvs": work_dir / f"{top}.lvs.spice",
            "c": work_dir / f"{top}.c.spice" if parasitics != "none" else None,
            "rc": work_dir / f"{top}.rc_raw.spice" if parasitics == "rc" else None}
    res_ext = work_dir / f"{top}.res.ext"
    for p in (*outs.values(), res_ext, work_dir / f"{top}.ext"):
        if p is not None and p.exists():
            p.unlink()
    env = {"CA_LVS_OUT": outs["lvs"].name, "CA_C_OUT": outs["c"].name if outs["c"] else "",
           "CA_RC_OUT": outs["rc"].name if outs["rc"] else "", "CA_PARASITICS": parasitics}
    out, log = _run(_EXTRACT, "extract", top, Path(gds), work_dir, env, timeout)
    devices = "CA_NO_DEVICES" not in out
    if not devices:
        outs["rc"] = None
    for p in outs.values():
        if p is not None and (not p.exists() or ".subckt" not in p.read_text().lower()):
            raise CellAuditError(f"{top}: {TOOL}: extraction wrote no netlist {p.name} (log: {log})")
    if outs["rc"] is not None and not res_ext.is_file():
        raise CellAuditError(f"{top}: {TOOL}: extresist wrote no {res_ext.name} (log: {log})")
    substrate = None
    if parasitics != "none":
        ext = work_dir / f"{top}.ext"
        m = ext.is_file() and re.search(r'^substrate "([^"]+)"', ext.read_text(), re.M)
        if not m:
            raise CellAuditError(f"{top}: {TOOL}: no substrate node in {ext.name} (log: {log})")
        substrate = m.group(1)
    for p in outs.values():
        if p is not None:
            diode_units(p)
    return ExtractResult(top, outs["lvs"], outs["c"], outs["rc"],
                         res_ext if outs["rc"] is not None else None, substrate, devices, str(log))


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
