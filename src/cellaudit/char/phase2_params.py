"""Eq. (1) parameters of a DSCRL cell taken from its RC-extracted netlist, not fitted:

  R_n    on-resistance of N4 (PCL -> X, gate node A at VDH): DC run of the extracted device
         (its W, L, ad/as/pd/ps), source swept over the output swing 0..VDL with 10 mV Vds;
         R_n = mean of R(V) over the swing (a linear ramp charging C through R(V) dissipates
         (C VDL / T)^2 * integral R dt = C^2 VDL^2 / T * mean R), plus the extracted series
         resistance PCL port -> N4 and N4 -> X port (effective resistance of the R network).
  R_p    on-resistance of P1 (PCH -> node A, gate node B at 0, body at VPB): the same, node
         side swept over the node residue .. VDH (P1 charges the node from its residue), plus
         PCH port -> P1.
  C_INT and the node residue |Vtp|: one definition for every cell and node, from the bench's
         own transient (dscrl_bench, policy 'alternate', measure "nodes", CL = 0): in the cycle
         that leaves node A (B) high, the residue is the node's voltage when PCH has fallen (P1
         (P2) cuts off: the |Vtp| of the paper), and C_INT is the charge PCH takes back on that
         falling ramp over the swing the node makes on it, Q / (VDH - residue): only the high
         node is connected to PCH then (the inputs and PCL are low). Checked against the
         simulated E_PCH: what the flips cost, the alternating E_PCH minus the repeated-value
         E_PCH (a node starting from its residue), against term 3 of Eq. (1) once a flip,
         C_INT_A V_A^2 + C_INT_B V_B^2 over the two cycles. `vtp` and `c_int` of the fit are the
         means over A and B at T = dscrl.t_char; the same at the longest T of dscrl.t_values
         (the residue falls as PCH's ramp slows) for the report.
  C_out  the output's own capacitance: small-signal AC (1 MHz) at the X port of a copy of the
         extracted netlist with nodes A/B made ports (node A at VDH: N4 on), PCL at the X bias,
         averaged over 0..VDL; C_L of Eq. (1) = bench CL + C_out.
Paths of devices are found by topology: N4 = the NMOS between PCL and X, node A = its gate,
node B = N3's gate (PCL -> X_N), P1 = the PMOS between PCH and node A.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np

from .. import oppoints
from ..errors import CellAuditError
from ..tools import ngspice
from . import dscrl_bench as b


@dataclass
class Device:
    name: str
    d: str
    g: str
    s: str
    body: str
    model: str
    params: dict


def base(node: str) -> str:
    return node.split(".")[0]


def parse(netlist: Path):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    devs, res, subckt = [], [], None
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        k = tok[0][0].upper()
        if tok[0].lower() == ".subckt":
            subckt = tok
        elif k == "X" and len(tok) >= 6:
            params = dict(t.split("=", 1) for t in tok[6:] if "=" in t)
            devs.append(Device(tok[0], tok[1], tok[2], tok[3], tok[4], tok[5], params))
        elif k == "R" and len(tok) >= 4:
            res.append((tok[1], tok[2], float(tok[3])))
    if subckt is None:
        raise CellAuditError(f"{netlist}: no .subckt line")
    return subckt, devs, res


def eff_resistance(res, a: str, z: str) -> float:
    """Effective resistance between nodes a and z of the resistor network (0 if same node)."""
    if a == z:
        return 0.0
    nodes = sorted({n for r in res for n in r[:2]})
    if a not in nodes or z not in nodes:
        return 0.0
    idx = {n: i for i, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for p, q, r in res:
        if p == q or r <= 0:
            continue
        i, j = idx[p], idx[q]
        g[i, i] += 1 / r
        g[j, j] += 1 / r
        g[i, j] -= 1 / r
        g[j, i] -= 1 / r
    ground = idx[z]
    keep = [i for i in range(len(nodes)) if i != ground]
    inj = np.zeros(len(nodes))
    inj[idx[a]] = 1.0
    try:
        v = np.linalg.lstsq(g[np.ix_(keep, keep)], inj[keep], rcond=None)[0]
    except np.linalg.LinAlgError:
        return float("nan")
    return float(v[keep.index(idx[a])])


@dataclass
class Topology:
    n4: Device
    p1: Device
    na: str          # full node names at the devices (node A at P1, node B at P1's gate)
    nb: str
    n4_pcl: str
    n4_x: str
    p1_pch: str
    p1_na: str


def topology(netlist: Path, cell: str) -> Topology:
    _, devs, _ = parse(netlist)
    nf = [d for d in devs if "nfet" in d.model]
    pf = [d for d in devs if "pfet" in d.model]

    def pass_dev(out):
        for d in nf:
            ends = {base(d.d), base(d.s)}
            if ends == {"PCL", out}:
                return d
        raise CellAuditError(f"{cell}: {netlist}: no NMOS between PCL and {out}")
    n4, n3 = pass_dev("X"), pass_dev("X_N")
    na, nb = base(n4.g), base(n3.g)
    for d in pf:
        if base(d.g) == nb and {base(d.d), base(d.s)} == {"PCH", na}:
            p1 = d
            break
    else:
        raise CellAuditError(f"{cell}: {netlist}: no PMOS between PCH and node A ({na})")
    pick = lambda d, bn: d.d if base(d.d) == bn else d.s
    return Topology(n4, p1, na, nb, pick(n4, "PCL"), pick(n4, "X"), pick(p1, "PCH"), pick(p1, na))


def _dev_params(d: Device) -> str:
    return " ".join(f"{k}={v}" for k, v in d.params.items())


@dataclass
class Extracted:
    cell: str
    r_n: float          # ohm (device mean + series)
    r_n_dev: float
    r_n_series: float
    r_n_vs0: float      # device R at Vs = 0 (for reference)
    r_p: float
    r_p_dev: float
    r_p_series: float
    vtp: float          # V, node residue, mean of A and B
    c_int: float        # F, mean of A and B
    c_int_a: float
    c_int_b: float
    c_out: float        # F
    v_res_a: float      # V
    v_res_b: float
    de_pch: float       # J over two cycles: E_PCH alternating - repeated (simulated)
    de_model: float     # J: C_INT_A V_A^2 + C_INT_B V_B^2
    t_long: float       # s: the longest T of dscrl.t_values
    v_res_long: float   # V: residue (mean of A and B) at t_long
    c_int_long: float   # F: C_INT (mean of A and B) at t_long

    def as_dict(self):
        return asdict(self)


@dataclass
class NodeCharge:
    v_res_a: float
    v_res_b: float
    c_int_a: float
    c_int_b: float
    de_pch: float
    de_model: float


def node_nodes(netlist: Path, cell: str, topo: Topology) -> tuple[str, str]:
    """(node A at P1's drain, node B at P2's drain): P2 is the PMOS between PCH and node B,
    gate node A."""
    _, devs, _ = parse(netlist)
    p2 = [d for d in devs if "pfet" in d.model and base(d.g) == topo.na
          and {base(d.d), base(d.s)} == {"PCH", topo.nb}]
    if not p2:
        raise CellAuditError(f"{cell}: {netlist}: no PMOS between PCH and node B")
    return topo.p1_na, p2[0].d if base(p2[0].d) == topo.nb else p2[0].s


def node_charge(spec: b.GateSpec, work: Path, op, topo: Topology) -> NodeCharge:
    """C_INT and the residue of node A and B from the bench's transient at CL = 0, and the
    flip energy: alternating against repeated-value E_PCH (module text)."""
    probe = node_nodes(spec.netlist, spec.cell, topo)
    one, zero = b.one_and_zero(spec)
    n = b.SETTLE + 4
    runs = {}
    for tag, stim, meas in (("alt", b.stimulus(spec, "alternate", op.system), ("energy", "nodes")),
                            ("rep1", b.Stimulus("repeat_1", (one,) * n), ("energy",)),
                            ("rep0", b.Stimulus("repeat_0", (zero,) * n), ("energy",))):
        bench = b.Bench(spec, op, stim, (0.0,), meas, probe=probe)
        runs[tag] = b.run(bench, work, f"nodes_{spec.cell}_{op.corner}_{tag}").values[0.0]
    alt = runs["alt"]
    v, c = {}, {}
    for tag in ("na", "nb"):
        v[tag] = alt[f"v_{tag}"]
        if not 0.05 < v[tag] < op.vdh - 0.05:
            raise CellAuditError(f"{spec.cell}: node {tag[1].upper()} left at {v[tag]:.3f} V when PCH "
                                 f"has fallen: no residue to measure (probe {probe})")
        c[tag] = alt[f"q_{tag}"] / (op.vdh - v[tag])    # i(vpch1) > 0: charge back into PCH
    de = 2 * alt["e_pch"] - runs["rep1"]["e_pch"] - runs["rep0"]["e_pch"]
    return NodeCharge(v["na"], v["nb"], c["na"], c["nb"], de, c["na"] * v["na"] ** 2 + c["nb"] * v["nb"] ** 2)


def ported_copy(netlist: Path, cell: str, topo: Topology, out: Path) -> Path:
    """Copy of the extracted netlist with node A / node B (P1, P2 drain terminals) as extra
    ports NA_P NB_P appended to the .subckt line."""
    # the port list may go on over '+' lines (Magic wraps long ones): join them, so the node
    # ports come last (appended to the first line they landed before VNB, which the AC deck
    # then drove as node B: the 17-27 fF "node B" of an older reports/phase2.md)
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    pat = re.compile(rf"^(\.subckt\s+{re.escape(cell)}\b[^\n]*)$", re.M | re.I)
    if not pat.search(text):
        raise CellAuditError(f"{cell}: {netlist}: no .subckt line")
    nb_node = node_nodes(netlist, cell, topo)[1]
    text = pat.sub(lambda m: m.group(1) + f" {topo.p1_na} {nb_node}", text, count=1)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def extract(spec: b.GateSpec, work: Path, corner: str | None = None) -> Extracted:
    """Eq. (1) parameters at the DSCRL operating point of `corner` (default the typical one)."""
    op = oppoints.dscrl_point(corner)
    vdl, vdh, vpb = op.vdl, op.vdh, op.vpwr
    cell, netlist = spec.cell, spec.netlist
    topo = topology(netlist, cell)
    _, _, res = parse(netlist)
    r_n_series = eff_resistance(res, "PCL", topo.n4_pcl) + eff_resistance(res, "X", topo.n4_x)
    r_p_series = eff_resistance(res, "PCH", topo.p1_pch)
    work.mkdir(parents=True, exist_ok=True)

    # ---- DC: device R(V) of N4 and P1 (one run, one swept source)
    dv, step = 0.01, 0.005
    lines = [f"* phase2 DC device runs {cell}", ngspice.model_line(op.model, cell),
             f".temp {op.temp:g}", f"Vsw vsw 0 0", f"Vg g 0 {vdh}", f"Vb vb 0 {vpb:g}",
             "En sn 0 vsw 0 1", f"Vdn dn sn {dv}",
             f"XN dn g sn 0 {topo.n4.model} {_dev_params(topo.n4)}",
             "Ep np 0 vsw 0 1", f"Vsp sp np {dv}",
             f"XP np 0 sp vb {topo.p1.model} {_dev_params(topo.p1)}",
             ".control", "set noaskquit", "set wr_singlescale", f"dc Vsw 0 {vdh} {step}",
             "wrdata dc_dev.txt i(Vdn) i(Vsp)", ".endc", ".end"]
    r = ngspice.run("\n".join(lines) + "\n", work, f"dc_{cell}", cell=cell, timeout=300)
    dat = ngspice.read_wrdata(work / "dc_dev.txt", cell)
    v, i_n, i_p = dat[:, 0], np.abs(dat[:, 1]), np.abs(dat[:, 2])
    nc = node_charge(spec, work, op, topo)
    vtp = (nc.v_res_a + nc.v_res_b) / 2
    t_long = max(float(x) for x in oppoints.dscrl("t_values"))
    nl = node_charge(spec, work / "t_long", oppoints.dscrl_point(corner, t=t_long), topo)
    sel_n = v <= vdl + 1e-9
    r_n_curve = dv / np.maximum(i_n[sel_n], 1e-15)
    r_n_dev = float(np.trapezoid(r_n_curve, v[sel_n]) / (v[sel_n][-1] - v[sel_n][0]))
    sel_p = (v >= vtp) & (v <= vdh - dv + 1e-9)
    r_p_curve = dv / np.maximum(i_p[sel_p], 1e-15)
    r_p_dev = float(np.trapezoid(r_p_curve, v[sel_p]) / (v[sel_p][-1] - v[sel_p][0]))

    # ---- AC: C of the X output over its bias (ported copy: node A held at VDH, N4 on)
    ported = ported_copy(netlist, cell, topo, work / f"{cell}.ported.spice")
    ports = b.subckt_ports(ported, cell)
    nodes = {p_.upper(): p_.lower() for p_ in ports}
    f = 1e6
    bias_out = [round(x, 3) for x in np.linspace(0, vdl, 6)]
    lines = [f"* phase2 AC output capacitance {cell}", ngspice.model_line(op.model, cell),
             f".temp {op.temp:g}", f".include {ported.resolve()}",
             f"Vvpwr vpwr 0 {vpb:g}", f"Vvpb vpb 0 {vpb:g}", "Vvgnd vgnd 0 0", "Vvnb vnb 0 0",
             "Vpch pch 0 0", "Vpcl pcl 0 0", "Va a_in 0 0", "Vb b_in 0 0",
             "Vna na 0 0 ac 1", "Vnb nb 0 0 ac 0", "Vx x 0 0 ac 0", "Vxn x_n 0 0"]
    conn = {}
    for p_ in ports:
        up = p_.upper()
        if up in ("VPWR", "VPB", "VGND", "VNB", "PCH", "PCL"):
            conn[up] = up.lower()
        elif up == "X":
            conn[up] = "x"
        elif up == "X_N":
            conn[up] = "x_n"
        elif p_ == topo.p1_na or up == topo.p1_na.upper():
            conn[up] = "na"
        elif p_ == ports[-1]:
            conn[up] = "nb"
        elif up.endswith("_N"):
            conn[up] = "b_in"
        else:
            conn[up] = "a_in"
    conn[ports[-2].upper()] = "na"
    conn[ports[-1].upper()] = "nb"
    lines.append("Xdut " + " ".join(conn[p_.upper()] for p_ in ports) + f" {cell}")
    ctl = [".control", "set noaskquit"]
    ctl += ["alter vna ac = 0", "alter vnb ac = 0", "alter vx ac = 1",
            f"alter vna dc = {vdh}", "alter vnb dc = 0", f"alter vpch dc = {vdh}"]
    for vb_ in bias_out:
        ctl += [f"alter vx dc = {vb_}", f"alter vpcl dc = {vb_}", f"ac lin 1 {f:g} {f:g}",
                f"let c = -imag(i(vx))/(2*pi*{f:g})", f"echo CAP X {vb_} $&c", "destroy all"]
    ctl += [".endc", ".end"]
    r = ngspice.run("\n".join(lines + ctl) + "\n", work, f"ac_{cell}", cell=cell, timeout=300)
    caps: dict[str, list[tuple[float, float]]] = {}
    for m in re.finditer(r"^CAP\s+(\w+)\s+(\S+)\s+(\S+)\s*$", r.stdout, re.M):
        caps.setdefault(m.group(1), []).append((float(m.group(2)), float(m.group(3))))
    if set(caps) != {"X"}:
        raise CellAuditError(f"{cell}: ngspice: AC capacitance results missing (log: {r.log_path})")

    def mean_c(pts):
        x = np.array([q[0] for q in pts]); y = np.array([q[1] for q in pts])
        return float(np.trapezoid(y, x) / (x[-1] - x[0]))
    cx = mean_c(caps["X"])
    return Extracted(cell, r_n_dev + r_n_series, r_n_dev, r_n_series, float(r_n_curve[0]),
                     r_p_dev + r_p_series, r_p_dev, r_p_series, vtp, (nc.c_int_a + nc.c_int_b) / 2,
                     nc.c_int_a, nc.c_int_b, cx, nc.v_res_a, nc.v_res_b, nc.de_pch, nc.de_model,
                     t_long, (nl.v_res_a + nl.v_res_b) / 2, (nl.c_int_a + nl.c_int_b) / 2)
