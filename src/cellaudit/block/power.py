"""OpenSTA report_power of a routed DSCRL block against its Magic-extracted ngspice energy (issue 17).

    python -m cellaudit.block.power --build build --block adder4 [--lib LIB] [--report reports/dscrl_power.md]

The block (flow/<block>/config.tcl, a mapped design) must be routed and simulated by block.run
(build/block/<block>/summary.json). Here:

* parasitics: OpenRCX on the routed database (build/block/<block>/<block>.odb) with the sky130
  metal stack's rules of OpenROAD-flow-scripts ($FLOW_HOME/platforms/sky130hd, the tech LEF the
  block is routed on), SPEF and the routed Verilog written under build/block/<block>/power;
* OpenSTA (`sta`) on the routed netlist with that SPEF and the Liberty (default the committed
  typical one), the asymmetric 4-phase power clock at T = dscrl.t_char (each clock's ramp as
  its transition), the block's outputs loaded as in ngspice (adder_spice.CL_PF), the primary
  inputs arriving as the previous phase's PCL outputs; activity: the power clocks' own (a rise
  and a fall a period) and every other pin at `set_power_activity -global` 1/period: a DSCRL
  cell evaluates every period and one of its two output rails pulses (each rail a pulse in half
  the periods, two transitions). report_power then sums, per DSCRL cell, the PCH and PCL pins'
  0 pF energy and the outputs' load-dependent energy at their routed loads (views/liberty.py
  DSCRL_NOTE); the same run checks that no DSCRL input is an unconstrained endpoint and that no
  pin violates max_slew or max_capacitance;
* ngspice: the block's energy per operation in steady state (adder_spice.steady_window: the
  periods in which every level evaluates a vector, one operation a period), the net energy of
  the four power-clock sources, from block.run's simulation when it ran at T = t_char, else
  simulated again on its extracted netlist.

The ratio report_power x period / ngspice energy per operation must lie within 1 +- TOLERANCE.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from .. import oppoints, unmet
from ..char import clocks, dscrl_lib
from ..errors import CellAuditError
from ..tech import ROOT
from ..tools import openroad, sta
from ..tools.common import require_file
from . import adder_spice

TOLERANCE = 0.15
LIBERTY = ROOT / "lib" / "splitclock_sc12t__tt_025C_1v80.lib"
RCX_RULES = "platforms/sky130hd/rcx_patterns.rules"
UNMET_SOURCE = "make dscrl-power"


def clock_sdc(t_ns: float) -> str:
    """create_clock of the four power clocks at their 50 % points (clocks.FOUR_PHASE), each with
    its ramp as clock transition (20-80 % of a linear ramp of T: 0.6 T)."""
    sys_ = clocks.FOUR_PHASE
    per = sys_.period(t_ns)
    out = []
    for k in range(sys_.n_phases):
        for kind, tr in (("pch", sys_.pch[k]), ("pcl", sys_.pcl[k])):
            rise = (tr.up - 0.5) * t_ns
            fall = (tr.up + tr.high + 0.5) * t_ns
            out.append(f"create_clock -name {kind}{k + 1} -period {per:g} -waveform {{{rise:g} {fall:g}}} "
                       f"[get_ports {kind.upper()}{k + 1}]")
    out.append(f"set_clock_transition {dscrl_lib.SLEW_FRAC * t_ns:g} [all_clocks]")
    return "\n".join(out) + "\n"


def parasitics(bdir: Path, block: str, timeout: float) -> tuple[Path, Path]:
    """(SPEF, routed Verilog) of the routed block, OpenRCX with the kit metal stack's rules."""
    from ..tools.orfs import flow_home
    odb = require_file(Path(bdir) / f"{block}.odb", block, "openroad", "routed database")
    rules = require_file(flow_home() / RCX_RULES, block, "openroad", "OpenRCX rules")
    work = (Path(bdir) / "power").resolve()
    work.mkdir(parents=True, exist_ok=True)
    spef, verilog = work / f"{block}.spef", work / f"{block}.routed.v"
    if all(f.is_file() and f.stat().st_mtime > odb.stat().st_mtime for f in (spef, verilog)):
        return spef, verilog            # extracted from this very database already
    tcl = work / "rcx.tcl"
    tcl.write_text(f"read_db {odb.resolve()}\n"
                   "define_process_corner -ext_model_index 0 X\n"
                   f"extract_parasitics -ext_model_file {rules}\n"
                   f"write_spef {spef}\nwrite_verilog {verilog}\nputs \"FLOW_DONE {block}\"\n")
    openroad.run(tcl, work, block, timeout=timeout, log_name=f"{block}.rcx.log")
    for f in (spef, verilog):
        require_file(f, block, "openroad", "OpenRCX output")
    return spef, verilog


def instances(verilog: Path) -> dict[str, str]:
    """{instance: cell} of a flat structural Verilog netlist."""
    text = Path(verilog).read_text()
    return dict((i, c) for c, i in re.findall(r"^\s*(splitclock_sc12t__\w+)\s+(\S+)\s*\(", text, re.M))


def dscrl_input_pins(verilog: Path) -> list[str]:
    """inst/pin of every data input rail of every DSCRL instance (not PCH, PCL, X, X_N)."""
    text = Path(verilog).read_text()
    pins = []
    for inst, conns in re.findall(r"^\s*splitclock_sc12t__dscrl_\w+\s+(\S+)\s*\((.*?)\);", text, re.M | re.S):
        pins += [f"{inst}/{p}" for p in re.findall(r"\.(\w+)\s*\(", conns) if p not in ("PCH", "PCL", "X", "X_N")]
    return pins


SECTION = re.compile(r"^(min_delay/hold|max_delay/setup) group (\S+)\s*$", re.M)
ENDPOINT = re.compile(r"^(\S+/\S+) \(\S+\)\s+(\S+)\s+(\S+)\s+(\S+) \((\w+)\)\s*$", re.M)


def endpoint_checks(out: str) -> dict:
    """{(endpoint pin, 'min_delay/hold'|'max_delay/setup'): (path group, slack, MET|VIOLATED)}
    from `report_checks -format end` output."""
    heads = list(SECTION.finditer(out))
    res = {}
    for k, h in enumerate(heads):
        body = out[h.end():heads[k + 1].start() if k + 1 < len(heads) else len(out)]
        for m in ENDPOINT.finditer(body):
            res.setdefault((m.group(1), h.group(1)), (h.group(2), m.group(4), m.group(5)))
    return res


def unconstrained(out: str, pins: list[str]) -> list[str]:
    """The pins without both a setup and a hold check against a power clock (PCH)."""
    ch = endpoint_checks(out)
    return [p for p in pins if not all(ch.get((p, k), ("unconstrained",))[0].startswith("pch")
                                       for k in ("min_delay/hold", "max_delay/setup"))]


def check_commands(pins: list[str]) -> str:
    """The checks of every DSCRL input (its setup and hold paths, each end with its group) and
    the max_slew / max_capacitance violators."""
    return (f"report_checks -unconstrained -path_delay min_max -format end -group_path_count {4 * len(pins) + 10} "
            f"-to [get_pins {{{' '.join(pins)}}}]\n"
            "report_check_types -max_slew -max_capacitance -violators\n")


def sta_script(lib: Path, verilog: Path, spef: Path | None, top: str, info: dict, t_ns: float,
               load_pf: float, pins: list[str]) -> str:
    """Constraints and activity of the block (see the module text), then report_power per
    instance, the unconstrained endpoints and the slew / capacitance violators."""
    per = clocks.FOUR_PHASE.period(t_ns)
    p_in = int(info["input_phase"])
    prev = clocks.FOUR_PHASE.prev_phase(p_in)
    nxt = adder_spice.output_phase(info) % clocks.FOUR_PHASE.n_phases + 1
    ins = [r for pair in info["inputs"].values() for r in pair]
    outs = [r for pair in info["outputs"].values() for r in pair]
    return (f"read_liberty {Path(lib).resolve()}\nread_verilog {Path(verilog).resolve()}\n"
            f"link_design {top}\n" + (f"read_spef {Path(spef).resolve()}\n" if spef else "") +
            clock_sdc(t_ns) +
            f"set_input_delay 0.2 -clock pcl{prev} [get_ports {{{' '.join(ins)}}}]\n"
            f"set_input_transition {dscrl_lib.SLEW_FRAC * t_ns:g} [get_ports {{{' '.join(ins)}}}]\n"
            f"set_output_delay 0 -clock pch{nxt} [get_ports {{{' '.join(outs)}}}]\n"
            f"set_load {load_pf:g} [get_ports {{{' '.join(outs)}}}]\n"
            f"set_power_activity -global -density {1 / per:.9g}\n"
            "puts POWER_BEGIN\nreport_power -digits 6\n"
            "report_power -instances [get_cells *] -digits 6\nputs POWER_END\n"
            + check_commands(pins) +
            "report_worst_slack -max -digits 4\nreport_worst_slack -min -digits 4\n")


def parse_power(out: str, cells: dict[str, str]) -> dict:
    """Per-instance report_power lines summed: DSCRL cells and the others (W), and the design
    Total row (internal, switching, leakage, total)."""
    body = out.split("POWER_BEGIN", 1)[-1].split("POWER_END", 1)[0]
    tot = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", body, re.M)
    if not tot:
        raise CellAuditError(f"sta: no report_power Total row in its output")
    per = {}
    for m in re.finditer(r"^\s*(-?[\d.]+e[-+]\d+)\s+(-?[\d.]+e[-+]\d+)\s+(-?[\d.]+e[-+]\d+)\s+"
                         r"(-?[\d.]+e[-+]\d+)\s+(\S+)\s*$", body, re.M):
        per[m.group(5)] = [float(m.group(k)) for k in range(1, 5)]
    missing = [i for i, c in cells.items() if "dscrl" in c and i not in per]
    if missing:
        raise CellAuditError(f"sta: report_power lists no power for {len(missing)} instances "
                             f"({', '.join(missing[:3])} ...)")
    dscrl = [v for i, v in per.items() if "dscrl" in cells.get(i, "")]
    return {"total_w": [float(x) for x in tot.groups()],
            "dscrl_w": [sum(v[k] for v in dscrl) for k in range(4)],
            "dscrl_instances": len(dscrl),
            "other_w": sum(v[3] for i, v in per.items() if "dscrl" not in cells.get(i, ""))}


def parse_checks(out: str, pins: list[str]) -> dict:
    """DSCRL input pins without a setup and a hold check against PCH, slew / capacitance
    violators, worst setup and hold slack."""
    tail = out.split("POWER_END", 1)[-1]
    viol = tail.split("max slew", 1)[1].splitlines() if "max slew" in tail else []
    slack = [float(x) for x in re.findall(r"^worst slack (?:max|min) (-?[\d.]+)", tail, re.M)]
    checked = endpoint_checks(tail)
    return {"dscrl_inputs": len(pins), "unconstrained_dscrl_inputs": unconstrained(tail, pins),
            "violated_checks": sorted(p for (p, _), v in checked.items() if v[2] != "MET"),
            "violators": [l.strip() for l in viol if "VIOLATED" in l], "worst_slack_ns": slack}


def run(block: str, build: Path, lib: Path = LIBERTY, timeout: float = 3600.0) -> dict:
    from ..dscrl_map import blocks
    bdir = (Path(build) / "block" / block).resolve()
    s_path = bdir / "summary.json"
    if not s_path.is_file():
        raise CellAuditError(f"{block}: {s_path} missing: route the block first "
                             f"(python -m cellaudit.block.run --blocks {block})")
    summary = json.loads(s_path.read_text())
    if "map" not in summary:
        raise CellAuditError(f"{block}: {s_path}: not a mapped DSCRL block")
    info = summary["map"]
    t = oppoints.dscrl_point().t
    t_ns = t * 1e9
    # ngspice: block.run's simulation when it ran at t_char with the window, else again
    sp = summary.get("spice") or {}
    if not (sp.get("ok") and sp.get("t_part_ns") == round(t_ns, 6) and sp.get("window")):
        ext = sp.get("netlist")
        sp = blocks.spice(bdir, blocks.load(block, bdir), t=t, timeout=timeout,
                          extracted=Path(ext) if ext and Path(ext).is_file() else None,
                          name=f"{block}_power_T{t_ns:g}ns")
    return compare(bdir, info, sp, lib, timeout)


def compare(bdir: Path, info: dict, sp: dict, lib: Path = LIBERTY, timeout: float = 3600.0,
            name: str | None = None) -> dict:
    """report_power of the routed block in `bdir` (mapping `info`) with Liberty `lib` against
    the ngspice result `sp` (adder_spice.simulate_extracted at T = t_char)."""
    bdir = Path(bdir).resolve()
    block = info["top"]
    lib = require_file(lib, block, "sta", "Liberty").resolve()
    t_ns = oppoints.dscrl_point().t * 1e9
    if sp.get("t_part_ns") != round(t_ns, 6) or not sp.get("window"):
        raise CellAuditError(f"{block}: the ngspice result is not a steady-state run at T = {t_ns:g} ns "
                             f"(dscrl.t_char)")
    if not sp["ok"]:
        raise CellAuditError(f"{block}: ngspice: {sp['errors']} output rails wrong at T = {t_ns:g} ns "
                             f"(log: {sp['log']}): no energy to compare")
    spef, verilog = parasitics(bdir, block, timeout)
    cells = instances(verilog)
    pins = dscrl_input_pins(verilog)
    name = name or f"{block}_power"
    log = bdir / "power" / f"{name}.sta.log"
    out = sta.run_script(sta_script(lib, verilog, spef, block, info, t_ns, adder_spice.CL_PF, pins),
                         bdir / "power", name, cell=block, timeout=timeout)
    if re.search(r"^Error", out, re.M):
        raise CellAuditError(f"{block}: sta: {re.search(r'^Error.*$', out, re.M).group(0)} (log: {log})")
    pw = parse_power(out, cells)
    chk = parse_checks(out, pins)
    per_s = clocks.FOUR_PHASE.period(t_ns * 1e-9)
    e_sta = pw["dscrl_w"][3] * per_s * 1e15
    e_spice = sp["window"]["energy_per_op_fj"]
    ratio = e_sta / e_spice
    return {"block": block, "liberty": str(lib.relative_to(ROOT) if lib.is_relative_to(ROOT) else lib),
            "t_ns": t_ns, "period_ns": per_s * 1e9, "density_per_ns": 1 / (per_s * 1e9),
            "sta": pw, "checks": chk, "sta_fj_per_op": round(e_sta, 3),
            "sta_internal_fj": round(pw["dscrl_w"][0] * per_s * 1e15, 3),
            "sta_switching_fj": round(pw["dscrl_w"][1] * per_s * 1e15, 3),
            "spice": {k: sp[k] for k in ("window", "energy_per_op_fj", "checks", "errors", "cl_pf",
                                         "vdl", "parasitics")},
            "spice_fj_per_op": e_spice, "ratio": round(ratio, 4),
            "within": abs(ratio - 1) <= TOLERANCE,
            "spef": str(spef), "sta_log": str(log)}


def report(r: dict, path: Path, unmet_path: Path | None = None) -> Path:
    w = r["spice"]["window"]
    chk = r["checks"]
    figure = f"{r['block']}: OpenSTA report_power against the Magic-extracted ngspice energy"
    L = [f"# {r['block']}: OpenSTA report_power against ngspice", "",
         "Written by `make dscrl-power` (src/cellaudit/block/power.py) from fresh runs: the block",
         "routed and signed off by the block flow (flow/<block>/config.tcl), its wires extracted by",
         "OpenRCX (SPEF) and timed by OpenSTA (`sta`) with the Liberty below; the same routed GDS",
         "Magic-extracted (devices and parasitic C) and simulated in ngspice (tt) with the 16",
         "random vectors of dscrl_map.blocks. Both at the characterisation clock: the asymmetric",
         f"4-phase power clock, T = {r['t_ns']:g} ns, period {r['period_ns']:g} ns, "
         f"{r['spice']['cl_pf'] * 1e3:g} fF on every output rail.", "",
         "Liberty: the committed typical one unless `make dscrl-power DSCRL_POWER_LIB=...` names",
         "another (the path in the table). report_power: the power clocks at their own activity",
         f"(a rise and a fall a period), every other pin at `set_power_activity -global -density "
         f"{r['density_per_ns']:.6g}`",
         "(1/period: one output pulse a DSCRL cell and period over its two rails; OpenSTA gives a",
         "DSCRL output no other activity, its only arcs come from PCL). Per DSCRL cell it sums the",
         "PCH and PCL pins' 0 pF energy (alternating data) and the outputs' internal_power at their",
         "routed loads: what a cycle at random data (the value changes every other cycle) takes",
         "beyond that, less the 0.5 C V^2 STA books as switching (lib/*.lib DSCRL note); the",
         "internal column is therefore negative. ngspice: the net energy of the four power-clock",
         f"sources over the {w['periods']} whole periods in which every level evaluates a vector",
         f"({w['start_ns']:g}-{w['end_ns']:g} ns), per period (one operation a period).", "",
         "| block | Liberty | report_power fJ/op (internal / switching) | ngspice fJ/op (steady state) "
         "| ratio | ngspice fJ/op (whole run / vectors) | rails right |",
         "|---|---|---|---|---|---|---|",
         f"| {r['block']} | {r['liberty']} | {r['sta_fj_per_op']:.2f} ({r['sta_internal_fj']:.2f} / "
         f"{r['sta_switching_fj']:.2f}) | {r['spice_fj_per_op']:.2f} | {r['ratio']:.3f} | "
         f"{r['spice']['energy_per_op_fj']:.2f} | {r['spice']['checks'] - r['spice']['errors']}/"
         f"{r['spice']['checks']} |", "",
         f"DSCRL instances {r['sta']['dscrl_instances']}; other cells (taps, fillers) "
         f"{r['sta']['other_w'] * 1e9:.3f} nW, not counted (ngspice counts the power clocks only).",
         f"Timing of the routed block (same run): DSCRL inputs among the unconstrained endpoints: "
         f"{len(chk['unconstrained_dscrl_inputs'])}; max_slew / max_capacitance violators: "
         f"{len(chk['violators'])}; worst setup / hold slack "
         f"{' / '.join(f'{x:g}' for x in chk['worst_slack_ns'])} ns.", "",
         f"## Goal: report_power within {TOLERANCE:.0%} of the ngspice energy", ""]
    ok = r["within"] and not chk["unconstrained_dscrl_inputs"] and not chk["violators"]
    L.append("Met." if ok else f"**Unmet**: ratio {r['ratio']:.3f}, "
             f"{len(chk['unconstrained_dscrl_inputs'])} unconstrained DSCRL inputs, "
             f"{len(chk['violators'])} slew / capacitance violators.")
    L.append("")
    path.write_text("\n".join(L))
    where = str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)
    unmet.record(UNMET_SOURCE, [] if ok else [unmet.Row(
        figure, f"within {TOLERANCE:.0%}",
        f"{r['ratio']:.3f}x ({r['sta_fj_per_op']:.2f} fJ/op report_power vs {r['spice_fj_per_op']:.2f} "
        f"fJ/op ngspice steady state); {len(chk['unconstrained_dscrl_inputs'])} unconstrained DSCRL "
        f"inputs, {len(chk['violators'])} slew/cap violators", where)], unmet_path)
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="cellaudit.block.power", description=__doc__.splitlines()[0])
    ap.add_argument("--build", default="build")
    ap.add_argument("--block", default="adder4")
    ap.add_argument("--lib", default=str(LIBERTY), help="Liberty (default: the committed typical one)")
    ap.add_argument("--report", default=None, help="write the markdown report here and record UNMET.md")
    ap.add_argument("--timeout", type=float, default=3600.0)
    args = ap.parse_args(argv)
    try:
        r = run(args.block, Path(args.build), Path(args.lib), args.timeout)
    except CellAuditError as exc:
        print(f"cellaudit.block.power: error: {exc}", file=sys.stderr)
        return 2
    out = Path(args.build) / "block" / args.block / "power" / "power.json"
    out.write_text(json.dumps(r, indent=1) + "\n")
    print(f"{args.block}: report_power {r['sta_fj_per_op']:.2f} fJ/op, ngspice {r['spice_fj_per_op']:.2f} "
          f"fJ/op (steady state), ratio {r['ratio']:.3f}; unconstrained DSCRL inputs "
          f"{len(r['checks']['unconstrained_dscrl_inputs'])}, violators {len(r['checks']['violators'])}")
    if args.report:
        report(r, Path(args.report))     # a miss is a row of UNMET.md, not a failed run
        return 0
    return 0 if r["within"] else 1


if __name__ == "__main__":
    sys.exit(main())
