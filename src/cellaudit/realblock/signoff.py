"""Sign-off of one ORFS run on its merged GDS and routed netlist, the same for both platforms.

* DRC: Magic drc(full) and the kit's KLayout deck on the merged GDS (tools.magic, tools.klayout).
* LVS: Magic extraction of the merged GDS against the routed netlist: OpenROAD's write_cdl of
  6_final.odb (fillers and taps included) over the cells' SPICE, compared by netgen with the kit
  setup (tools.netgen).
* Equivalence: the routed netlist (6_final.v, cell functions from the typical Liberty) against
  the RTL, both written as AIGER by Yosys after `setundef -init -zero` and compared by yosys-abc's
  `dsec` (ports and registers matched by name).
* Parasitics and power: OpenRCX extraction of 6_final.odb with the kit's rules at each RC corner
  (tech corner ss -> max, tt -> nom, ff -> min), and OpenROAD report_power at the typical corner
  with the same input activity on every platform.
* STA: OpenSTA (tools.sta) at every shipped corner on the routed netlist and its SPEF.
"""
from __future__ import annotations

import fnmatch
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import library, oppoints
from ..errors import CellAuditError
from ..tools import abc, iverilog, magic, netgen, openroad, sta, yosys
from ..tools import klayout as kl_tool
from ..tools.common import pdk_file, require_file

# the OpenRCX rules of each RC corner of the kit (a corner's `rc` in operating_points.yaml) (its *.calibre files; its *.spef_extractor
# files give about half the capacitance)
RCX_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
# switching activity of every input for the power figure, the same on both platforms
INPUT_ACTIVITY = 0.1
HD_DIR = "sky130A/libs.ref/sky130_fd_sc_hd"


@dataclass
class LibSpec:
    """What the sign-off needs of a cell library."""
    name: str                           # cell name prefix, e.g. splitclock_sc12t
    platform: str                       # ORFS platform name
    liberty: dict[str, Path]            # shipped corner -> Liberty
    masters: list[Path]                 # SPICE of every cell (.subckt per cell)
    no_function: list[str] = field(default_factory=list)   # cells without logic (fill, tap, decap)
    verilog: list[Path] = field(default_factory=list)       # the cells' Verilog models

    @property
    def typical(self) -> Path:
        return self.liberty[oppoints.typical().name]


def sc12t() -> LibSpec:
    from ..tech import ROOT
    lib = "splitclock_sc12t"
    liberty = {c: ROOT / "lib" / f"{lib}__{c}.lib" for c in oppoints.corners()}
    cells = library.discover()
    return LibSpec(lib, lib, liberty, [c.schematic for c in cells],
                   [c.full_name for c in cells if c.kind in ("WELLTAP", "SPACER")],
                   [ROOT / "lib" / f"{lib}.v"])


def sky130hd() -> LibSpec:
    liberty = {c: pdk_file(f"{HD_DIR}/lib/sky130_fd_sc_hd__{c}.lib", "sky130hd", "liberty")
               for c in oppoints.corners()}
    return LibSpec("sky130_fd_sc_hd", "sky130hd", liberty,
                   [pdk_file(f"{HD_DIR}/spice/sky130_fd_sc_hd.spice", "sky130hd", "netgen")],
                   ["sky130_fd_sc_hd__tapvpwrvgnd_*", "sky130_fd_sc_hd__fill_*", "sky130_fd_sc_hd__decap_*"])


LIBS = {"splitclock_sc12t": sc12t, "sky130hd": sky130hd}


def lib_spec(platform: str) -> LibSpec:
    if platform not in LIBS:
        raise CellAuditError(f"real blocks: no sign-off library for platform {platform}")
    return LIBS[platform]()


# --- LVS ------------------------------------------------------------------------------------

_NET_OK = re.compile(r"^[A-Za-z_][\w\[\]]*$")


def clean_cdl(text: str, masters: list[Path]) -> str:
    """write_cdl's netlist for netgen: the masters included, every net name with characters
    netgen reads differently (escaped names, '.', '$', '\\') renamed to a plain unique name."""
    lines = text.replace("\n+", " ").splitlines()
    ports: set[str] = set()
    for line in lines:
        if line.upper().startswith(".SUBCKT"):
            ports |= set(line.split()[2:])
    renamed: dict[str, str] = {}

    def net(tok: str) -> str:
        if tok in ports or _NET_OK.match(tok):
            return tok
        return renamed.setdefault(tok, f"cdl_net_{len(renamed)}")

    out = [f".include {m}" for m in masters]
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx":
            line = " ".join([words[0]] + [net(w) for w in words[1:-1]] + [words[-1]])
        out.append(line)
    return "\n".join(out) + "\n"


def routed_cdl(odb: Path, spec: LibSpec, top: str, work: Path, timeout: float) -> Path:
    """The routed netlist with its supplies and physical cells, as SPICE over the cells' SPICE."""
    odb, work = require_file(odb, top, "openroad", "routed database").resolve(), Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    raw = work / f"{top}.routed.cdl"
    tcl = work / "write_cdl.tcl"
    masters = " ".join(f"{{{m}}}" for m in spec.masters)
    tcl.write_text(f"read_db {{{odb}}}\nwrite_cdl -include_fillers -masters [list {masters}] {{{raw}}}\n"
                   "puts FLOW_DONE\n")
    openroad.run(tcl, work, top, timeout=timeout, log_name="write_cdl.openroad.log")
    out = work / f"{top}.sch.spice"
    out.write_text(clean_cdl(raw.read_text(), spec.masters))
    return out


def lvs(gds: Path, odb: Path, spec: LibSpec, top: str, work: Path, timeout: float) -> dict:
    t = time.monotonic()
    sch = routed_cdl(odb, spec, top, work, timeout)
    ext = magic.extract(gds, top, work, parasitics="none", timeout=timeout)
    res = netgen.lvs(ext.lvs_netlist, top, sch, top, work, timeout=timeout)
    return {"lvs": res.result, "lvs_reason": res.reason, "lvs_report": res.report,
            "time_lvs_s": round(time.monotonic() - t, 1)}


def drc(gds: Path, top: str, work: Path, timeout: float) -> dict:
    t = time.monotonic()
    m = magic.drc(gds, top, work / "drc_magic", timeout=timeout)
    k = kl_tool.run_deck(gds, top, work / "drc_klayout", threads=2, timeout=timeout)
    return {"drc_magic": m.count, "drc_magic_rules": m.rules, "drc_klayout": k.count,
            "drc_klayout_rules": k.rules, "time_drc_s": round(time.monotonic() - t, 1)}


# --- equivalence ------------------------------------------------------------------------------

def _aiger_tail(name: str) -> str:
    # async2sync: a register with an asynchronous reset becomes one AIGER latch with the reset
    # muxed onto its output, on both sides alike (dffunmap takes no asynchronous reset)
    return ("setundef -init -zero\nasync2sync\ndffunmap\naigmap\n"
            f"write_aiger -zinit -symbols {name}.aig\n")


def equivalence(rtl: list[Path], netlist: Path, spec: LibSpec, top: str, work: Path,
                timeout: float) -> dict:
    """dsec of the routed netlist against the RTL: {'equivalence': 'proven'|'not equivalent'|...}."""
    t = time.monotonic()
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    netlist = require_file(netlist, top, "yosys", "routed netlist").resolve()
    reads = "\n".join(f'read_verilog "{require_file(p, top, "yosys", "RTL").resolve()}"' for p in rtl)
    yosys.run(f"{reads}\nsynth -flatten -top {top}\n" + _aiger_tail("gold"), work, top, "gold", timeout)
    removed = []
    text = netlist.read_text()
    for cell in set(re.findall(r"^\s*(\S+)\s+\S+\s*\(", text, re.M)):
        if any(fnmatch.fnmatch(cell, p) for p in spec.no_function):
            removed.append(cell)
    deletes = "".join(f"delete t:{c}\n" for c in sorted(removed))
    yosys.run(f'read_liberty -ignore_miss_func "{spec.typical}"\nread_verilog "{netlist}"\n'
              f"hierarchy -check -top {top}\n{deletes}flatten\nsynth -top {top}\n" + _aiger_tail("gate"),
              work, top, "gate", timeout)
    out = abc.run("dsec gold.aig gate.aig", work, top, "dsec", timeout)
    if "has no latches" in out:          # a combinational block: ABC's combinational check
        out = abc.run("cec gold.aig gate.aig", work, top, "cec", timeout)
    if "Networks are equivalent" in out:
        verdict = "proven"
    elif "NOT EQUIVALENT" in out:
        verdict = "not equivalent"
    else:
        verdict = "undecided"
    line = next((l.strip() for l in out.splitlines() if "quivalen" in l or "UNDECIDED" in l), "no verdict")
    return {"equivalence": verdict, "equivalence_detail": line, "removed_for_equivalence": sorted(removed),
            "time_equivalence_s": round(time.monotonic() - t, 1)}


# --- simulation against the RTL ---------------------------------------------------------------

_PORT = re.compile(r"^\s*(input|output)\s+(?:wire\s+|reg\s+)?(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*;", re.M)


def netlist_ports(netlist: Path, top: str) -> list[tuple[str, str, int]]:
    """(direction, name, width) of the top module's ports, from the routed netlist."""
    text = Path(netlist).read_text()
    m = re.search(rf"^module\s+{re.escape(top)}\b(.*?)^endmodule", text, re.M | re.S)
    if not m:
        raise CellAuditError(f"{top}: no module {top} in {netlist}")
    return [(d, n, abs(int(a) - int(b)) + 1 if a else 1) for d, a, b, n in _PORT.findall(m.group(1))]


def clock_port(sdc: Path, top: str) -> str:
    m = re.search(r"create_clock\b.*get_ports\s+\{?(\w+)\}?", Path(sdc).read_text())
    if not m:
        raise CellAuditError(f"{top}: no create_clock on a port in {sdc}")
    return m.group(1)


def testbench(top: str, ports: list[tuple[str, str, int]], clock: str, reset: tuple[str, int] | None,
              cycles: int, seed: int = 1) -> str:
    """The RTL (module <top>__rtl) and the routed netlist side by side, the same random inputs
    changed at each falling clock edge (the reset held active for the first 3 cycles and then
    asserted at random 1 cycle in 64), every output compared with === just before each rising
    edge; prints SIM_MISMATCHES <n> and SIM_CYCLES <n>."""
    ins = [(n, w) for d, n, w in ports if d == "input" and n != clock]
    outs = [(n, w) for d, n, w in ports if d == "output"]
    decl = lambda w: f"[{w - 1}:0] " if w > 1 else ""
    conn = lambda suffix: ", ".join([f".{clock}({clock})"] + [f".{n}({n})" for n, _ in ins] +
                                    [f".{n}({n}{suffix})" for n, _ in outs])
    lines = ["`timescale 1ns/1ps", "module tb;", f"    reg {clock} = 1'b0;"]
    lines += [f"    reg {decl(w)}{n};" for n, w in ins]
    lines += [f"    wire {decl(w)}{n}_rtl, {n}_net;" for n, w in outs]
    lines += [f"    {top}__rtl rtl ({conn('_rtl')});", f"    {top} net ({conn('_net')});",
              f"    integer seed = {seed}, cyc, bad = 0;", f"    always #5 {clock} = ~{clock};",
              "    initial begin"]
    for cyc_body in ("    for (cyc = 0; cyc < %d; cyc = cyc + 1) begin" % cycles,):
        lines.append(cyc_body)
    lines.append(f"        @(negedge {clock});")
    # the reset is set once a cycle: a zero-width pulse on an asynchronous reset is an event
    lines += [f"        {n} = $random(seed);" for n, _ in ins if not reset or n != reset[0]]
    if reset:
        r, act = reset
        lines += [f"        if (cyc < 3 || ($random(seed) & 63) == 0) {r} = 1'b{act};",
                  f"        else {r} = 1'b{1 - act};"]
    lines.append("        #4.9;")
    lines += [f"        if (cyc >= 3 && {n}_net !== {n}_rtl) begin bad = bad + 1; "
              f"if (bad <= 5) $display(\"SIM_DIFF cycle %0d {n} net %h rtl %h\", cyc, {n}_net, {n}_rtl); end"
              for n, _ in outs]
    lines += ["    end", '    $display("SIM_MISMATCHES %0d", bad);', f'    $display("SIM_CYCLES %0d", {cycles});',
              "    $finish;", "    end", "endmodule"]
    return "\n".join(lines) + "\n"


def cosimulate(rtl: list[Path], netlist: Path, sdc: Path, spec: LibSpec, top: str, work: Path,
               cycles: int, reset: tuple[str, int] | None, timeout: float) -> dict:
    """The routed netlist (the cells' Verilog models) against the RTL in Icarus, `cycles` clock
    cycles of random inputs: {'simulation': 'match'|'mismatch', 'sim_mismatches': n, ...}."""
    t = time.monotonic()
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    rtl_text = "".join(require_file(p, top, "iverilog", "RTL").read_text() for p in rtl)
    rtl_copy = work / f"{top}__rtl.v"
    rtl_copy.write_text(re.sub(rf"\bmodule\s+{re.escape(top)}\b", f"module {top}__rtl", rtl_text))
    tb = work / "tb.v"
    tb.write_text(testbench(top, netlist_ports(netlist, top), clock_port(sdc, top), reset, cycles))
    out = iverilog.simulate([*spec.verilog, rtl_copy, require_file(netlist, top, "iverilog", "routed netlist"), tb],
                            work, top, "cosim", timeout)
    m, n = re.search(r"SIM_MISMATCHES (\d+)", out), re.search(r"SIM_CYCLES (\d+)", out)
    if not (m and n):
        raise CellAuditError(f"{top}: co-simulation printed no result (log: {work / 'vvp_cosim.log'})")
    bad = int(m.group(1))
    first = next((l for l in out.splitlines() if l.startswith("SIM_DIFF")), "")
    return {"simulation": "match" if bad == 0 else "mismatch", "sim_cycles": int(n.group(1)),
            "sim_mismatches": bad, "sim_first_difference": first,
            "time_simulation_s": round(time.monotonic() - t, 1)}


# --- parasitics, power, STA ------------------------------------------------------------------

def parasitics_and_power(odb: Path, sdc: Path, spec: LibSpec, top: str, work: Path,
                         timeout: float) -> tuple[dict[str, Path], dict]:
    """SPEF of each RC corner of the shipped corners and OpenROAD's report_power at the typical
    corner (nominal RC, input activity INPUT_ACTIVITY). Returns ({corner: spef}, power dict)."""
    odb = require_file(odb, top, "openroad", "routed database").resolve()
    sdc = require_file(sdc, top, "openroad", "SDC").resolve()
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    rc = sorted({c.rc for c in oppoints.corners().values()})
    rules = {r: pdk_file(RCX_RULES.format(r), top, "openroad") for r in rc}
    lines = [f"read_liberty {{{spec.typical}}}", f"read_db {{{odb}}}", f"read_sdc {{{sdc}}}",
             "set_propagated_clock [all_clocks]", "define_process_corner -ext_model_index 0 X"]
    for r in rc:
        lines += [f"extract_parasitics -ext_model_file {{{rules[r]}}}",
                  f"write_spef {{{work / (top + '.' + r + '.spef')}}}"]
    typ_rc = oppoints.typical().rc
    lines += [f"read_spef {{{work / (top + '.' + typ_rc + '.spef')}}}",
              # the input activity is per clock period; a block without a clock keeps OpenSTA's default
              f"if {{[llength [all_clocks]]}} {{ set_power_activity -input -activity {INPUT_ACTIVITY} }}",
              'puts "CA_CLOCKS [llength [all_clocks]]"',
              "report_power", "puts FLOW_DONE"]
    tcl = work / "power.tcl"
    tcl.write_text("\n".join(lines) + "\n")
    res = openroad.run(tcl, work, top, timeout=timeout, log_name="power.openroad.log")
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", res.output, re.M)
    if not m:
        raise CellAuditError(f"{top}: openroad: no 'Total' line in report_power (log: {res.log})")
    internal, switching, leakage, total = (float(v) for v in m.groups())
    clocked = re.search(r"^CA_CLOCKS (\d+)", res.output, re.M).group(1) != "0"
    spefs = {c: work / f"{top}.{k.rc}.spef" for c, k in oppoints.corners().items()}
    return spefs, {"power_total_w": total, "power_internal_w": internal, "power_switching_w": switching,
                   "power_leakage_w": leakage, "input_activity": INPUT_ACTIVITY if clocked else None}


def _num(pattern: str, text: str) -> float | None:
    m = re.search(pattern, text, re.M)
    if not m or m.group(1) in ("INF", "-INF", "inf"):
        return None
    return float(m.group(1))


def sta_corner(netlist: Path, sdc: Path, liberty: Path, spef: Path, top: str, work: Path,
               name: str, timeout: float) -> dict:
    """OpenSTA on the routed netlist at one corner: worst setup/hold slack, TNS, min period."""
    netlist, sdc, liberty, spef = (require_file(p, top, "sta").resolve() for p in (netlist, sdc, liberty, spef))
    script = "\n".join([
        f"read_liberty {{{liberty}}}", f"read_verilog {{{netlist}}}", f"link_design {top}",
        f"read_sdc {{{sdc}}}", "set_propagated_clock [all_clocks]", f"read_spef {{{spef}}}",
        "report_checks -path_delay max -digits 4", "report_checks -path_delay min -digits 4",
        'puts "CA_SETUP_WS [sta::format_time [sta::worst_slack_cmd max] 4]"',
        'puts "CA_HOLD_WS [sta::format_time [sta::worst_slack_cmd min] 4]"',
        'puts "CA_SETUP_TNS [sta::format_time [sta::total_negative_slack_cmd max] 4]"',
        'puts "CA_PERIOD [expr {[llength [all_clocks]] ? [get_property [lindex [all_clocks] 0] period] : "none"}]"',
        "report_clock_min_period", "report_check_types -max_slew -max_capacitance -violators",
        'puts "CA_DONE"', ""])
    out = sta.run_script(script, work, f"sta_{name}", cell=top, timeout=timeout)
    if "CA_DONE" not in out:
        raise CellAuditError(f"{top}: sta: corner {name} did not finish (log: {work / f'sta_{name}.sta.log'})")
    unlinked = re.search(r"^Warning: .*(module|cell) .* not found", out, re.M)
    if unlinked:
        raise CellAuditError(f"{top}: sta: corner {name}: {unlinked.group(0)}")
    period = _num(r"period_min\s*=\s*(\S+)", out)
    return {"setup_ws_ns": _num(r"^CA_SETUP_WS\s+(\S+)", out), "hold_ws_ns": _num(r"^CA_HOLD_WS\s+(\S+)", out),
            "setup_tns_ns": _num(r"^CA_SETUP_TNS\s+(\S+)", out), "min_period_ns": period,
            "clock_period_ns": _num(r"^CA_PERIOD\s+([\d.eE+-]+)", out)}
