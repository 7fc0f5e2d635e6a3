"""Static-cell characterisation on the RC-extracted netlist: one ngspice run per cell and corner
holds every (slew, load) point of the NLDM tables, unrolled into one .control block.

Per point the input ramps up, holds, ramps down; we measure the 50 % delays and 20-80 %
transitions of the output, the supply charge in each half (internal energy = supply energy minus
the energy the load takes from the supply), the input charge (pin capacitance) and the supply
current in both steady states (leakage)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..errors import CellAuditError
from ..tools import ngspice
from .corners import CORNERS, DELAY_TH, LOADS_PF, SLEW_HI, SLEW_LO, SLEWS_NS

RAMP = 1.0 / (SLEW_HI - SLEW_LO)   # 0-100 % ramp time per unit of 20-80 % slew
T_START = 0.5e-9                    # input rises here
T_HOLD = 6e-9                       # input high this long after its ramp
TSTEP = "5p"                        # print step; also the largest internal step ngspice takes


@dataclass
class Arc:
    pin: str
    out: str
    positive: bool       # output follows the input (buffer) or inverts it


def arcs_of(spec: dict) -> list[Arc]:
    """Single-input logic cells: the arc sense from the Verilog expression."""
    out = []
    inputs = [p for p, d in (spec.get("pins") or {}).items() if d == "INPUT"]
    for o, expr in (spec.get("logic") or {}).items():
        expr = expr.replace(" ", "")
        for pin in inputs:
            if expr == pin:
                out.append(Arc(pin, o, True))
            elif expr in (f"~{pin}", f"!{pin}"):
                out.append(Arc(pin, o, False))
    return out


def _port_nodes(ports: list[str], arc: Arc) -> list[str]:
    m = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", arc.pin: "in", arc.out: "out"}
    return [m.get(p, f"nc_{p.lower()}") for p in ports]


def deck(netlist: Path, subckt: str, ports: list[str], arc: Arc, corner: str,
         slews=SLEWS_NS, loads=LOADS_PF, cell: str = "-") -> tuple[str, list[tuple[int, int]]]:
    model, temp, vdd = CORNERS[corner]
    rise_out = "rise" if arc.positive else "fall"    # output edge on input rise
    fall_out = "fall" if arc.positive else "rise"
    lines = [f"* characterisation of {subckt} {arc.pin}->{arc.out} at {corner}",
             ngspice.model_line(model, cell), f".include {netlist.resolve()}",
             f".temp {temp}", ".options savecurrents=0",
             f"vdd vdd 0 {vdd}", f"vin in 0 pulse(0 {vdd} {T_START} 1e-10 1e-10 {T_HOLD} 1)",
             f"xdut {' '.join(_port_nodes(ports, arc))} {subckt}", "cl out 0 1f",
             ".control", "set noaskquit"]
    points = []
    for i, s in enumerate(slews):
        ramp = s * 1e-9 * RAMP
        t_fall = T_START + ramp + T_HOLD
        stop = t_fall + ramp + T_HOLD
        for j, c in enumerate(loads):
            k = f"{i}_{j}"
            points.append((i, j))
            lines += [f"alter @vin[pulse] = [ 0 {vdd} {T_START} {ramp} {ramp} {T_HOLD} 1 ]",
                      f"alter cl {c}p", f"tran {TSTEP} {stop}",
                      f"meas tran dr_{k} trig v(in) val={DELAY_TH * vdd} rise=1 targ v(out) val={DELAY_TH * vdd} {rise_out}=1",
                      f"meas tran df_{k} trig v(in) val={DELAY_TH * vdd} fall=1 targ v(out) val={DELAY_TH * vdd} {fall_out}=1",
                      f"meas tran tr_{k} trig v(out) val={SLEW_LO * vdd} rise=1 targ v(out) val={SLEW_HI * vdd} rise=1",
                      f"meas tran tf_{k} trig v(out) val={SLEW_HI * vdd} fall=1 targ v(out) val={SLEW_LO * vdd} fall=1",
                      f"meas tran qa_{k} integ i(vdd) from={T_START} to={t_fall}",
                      f"meas tran qb_{k} integ i(vdd) from={t_fall} to={stop}",
                      f"meas tran qin_{k} integ i(vin) from={T_START} to={T_START + ramp}",
                      f"meas tran ilo_{k} find i(vdd) at={T_START * 0.9}",
                      f"meas tran ihi_{k} find i(vdd) at={t_fall * 0.999}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", points


def characterise(netlist: Path, subckt: str, ports: list[str], arc: Arc, corner: str,
                 work: Path, slews=SLEWS_NS, loads=LOADS_PF) -> dict:
    """Tables (ns, pF, pJ, nW) of one arc at one corner, indexed [slew][load]."""
    text, points = deck(netlist, subckt, ports, arc, corner, slews, loads, cell=subckt)
    res = ngspice.run(text, work, f"{subckt}_{arc.pin}_{arc.out}_{corner}", cell=subckt,
                      timeout=600)
    m = res.measures
    vdd = CORNERS[corner][2]
    n_s, n_l = len(slews), len(loads)
    tab = {k: [[0.0] * n_l for _ in range(n_s)] for k in
           ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    qin, leak_lo, leak_hi = [], [], []
    for i, j in points:
        k = f"{i}_{j}"
        try:
            d_in_rise, d_in_fall = m[f"dr_{k}"], m[f"df_{k}"]
            tr, tf = m[f"tr_{k}"], m[f"tf_{k}"]
            qa, qb = m[f"qa_{k}"], m[f"qb_{k}"]
        except KeyError as exc:
            raise CellAuditError(f"{subckt}: ngspice: measure {exc.args[0]} missing at {corner} "
                                 f"(log: {res.log_path})") from None
        # output rises on input rise for a buffer, on input fall for an inverter
        rise_d, fall_d = (d_in_rise, d_in_fall) if arc.positive else (d_in_fall, d_in_rise)
        q_rise_half, q_fall_half = (qa, qb) if arc.positive else (qb, qa)
        e_load = loads[j] * 1e-12 * vdd * vdd
        e_rise = -q_rise_half * vdd - e_load          # supply energy beyond charging the load
        e_fall = -q_fall_half * vdd
        tab["cell_rise"][i][j] = rise_d * 1e9
        tab["cell_fall"][i][j] = fall_d * 1e9
        tab["rise_transition"][i][j] = tr * 1e9
        tab["fall_transition"][i][j] = tf * 1e9
        tab["rise_power"][i][j] = e_rise * 1e12
        tab["fall_power"][i][j] = e_fall * 1e12
        qin.append(abs(m[f"qin_{k}"]))
        leak_lo.append(abs(m[f"ilo_{k}"]) * vdd)
        leak_hi.append(abs(m[f"ihi_{k}"]) * vdd)
    tab["capacitance"] = sorted(qin)[len(qin) // 2] / vdd * 1e12       # pF, median
    tab["leakage"] = {f"!{arc.pin}": leak_lo[0] * 1e9, arc.pin: leak_hi[0] * 1e9}   # nW
    tab["seconds"] = res.seconds
    return tab
