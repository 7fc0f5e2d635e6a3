"""Phase 2: Eq. (1) model, its committed fit (reports/phase2_fit.json, written by
`make phase2`), and the fitted model against fresh simulations at three held-out (CL, T) points
that are not in the fit grid. The slow test runs ngspice (3 runs, 2 in parallel)."""
import json
import math
import os
import shutil
from pathlib import Path

import pytest

from cellaudit.errors import CellAuditError
from cellaudit.char import dscrl_bench as b
from cellaudit.char import phase2 as p2
from cellaudit.char import phase2_fit as fm
from cellaudit.char import phase2_params as pp

ROOT = Path(__file__).resolve().parents[1]
FIT_JSON = ROOT / "reports/phase2_fit.json"
BUILD = ROOT / "build"

have_models = (shutil.which("ngspice") is not None and bool(os.environ.get("PDK_ROOT"))
               and (Path(os.environ.get("PDK_ROOT", "/")) / "sky130A").is_dir())




def fit_params(cell="dscrl_buf"):
    data = json.loads(FIT_JSON.read_text())
    return data, data["cells"][cell]["fitted"]


def held_out_errors(params, sims):
    return [fm.rel_err(fm.predict(params, e.cl_pf * 1e-12, e.t)["e_tot"], e.e_tot) for e in sims]


# ------------------------------------------------------------------------ quick
def test_held_out_points_are_not_in_the_fit_grid():
    data, _ = fit_params()
    grid = {(round(c, 6), round(t, 6)) for c in data["fit_CL_pF"] for t in data["fit_T_ns"]}
    ho = [(round(h["cl_pf"], 6), round(h["t_ns"], 6)) for h in data["held_out"]]
    assert len(ho) == 3 and not set(ho) & grid
    assert all(h[0] not in data["fit_CL_pF"] and h[1] not in data["fit_T_ns"] for h in ho)
    assert ho == [(c, round(t * 1e9, 6)) for c, t in p2.HELD_OUT]


def test_eq1_terms_scale_as_written():
    p = {"r_n": 2e3, "c_out": 0.0, "r_p": 1e4, "c_int": 5e-15, "vtp": 0.8}
    t1, t2, t3 = fm.terms(p, 0.1e-12, 10e-9)
    assert math.isclose(t1, 2 * 2e3 * 0.1e-12 / 10e-9 * 0.1e-12 * fm.VDL ** 2)
    assert math.isclose(t3, 0.64 * 5e-15)
    # doubling T halves the adiabatic terms, leaves the |Vtp|^2 C_INT term
    u1, u2, u3 = fm.terms(p, 0.1e-12, 20e-9)
    assert math.isclose(u1, t1 / 2) and math.isclose(u2, t2 / 2) and u3 == t3


def test_fit_recovers_known_parameters():
    true = {"r_n": 2.1e3, "c_out": 1.5e-15, "r_p": 2e4, "c_int": 5e-15, "vtp": 0.85}
    data = []
    for t in (3e-9, 8e-9, 30e-9):
        for cl in (0.01e-12, 0.2e-12, 0.9e-12):
            pr = fm.predict(true, cl, t)
            data.append((cl, t, pr["e_pch"], pr["e_pcl"]))
    start = {"r_n": 4e3, "c_out": 1e-15, "r_p": 2.5e4, "c_int": 5.2e-15, "vtp": 0.87}
    got, info = fm.fit(start, data)
    assert info["cost_end"] < info["cost_start"]
    for cl, t, e_pch, e_pcl in data:
        assert abs(fm.rel_err(fm.predict(got, cl, t)["e_tot"], e_pch + e_pcl)) < 0.02
    assert abs(got["r_n"] / true["r_n"] - 1) < 0.05


def test_topology_finds_nodes_on_the_schematic():
    topo = pp.topology(ROOT / "cells/dscrl_buf/dscrl_buf.spice", "splitclock_sc12t__dscrl_buf_1")
    assert (topo.na, topo.nb) == ("na", "nb")
    assert topo.n4.name.upper() == "XN4" and topo.p1.name.upper() == "XP1"


def test_eff_resistance_series_parallel():
    res = [("a", "b", 100.0), ("b", "c", 100.0), ("b", "c", 100.0)]
    assert math.isclose(pp.eff_resistance(res, "a", "c"), 150.0, rel_tol=1e-9)
    assert pp.eff_resistance(res, "a", "a") == 0.0


def test_gate_functions_from_cell_logic():
    from cellaudit import library
    mux_c, maj_c = (library.discover(n)[0] for n in ("dscrl_mux2", "dscrl_maj3"))
    mux = b.cell_spec(mux_c, mux_c.schematic)
    env = lambda **v: tuple(v[p] for p in mux.inputs)
    assert mux.func(*env(A0=1, A1=0, S=0)) and not mux.func(*env(A0=1, A1=0, S=1))
    assert mux.func(*env(A0=0, A1=1, S=1))
    maj = b.cell_spec(maj_c, maj_c.schematic)
    assert [maj.func(*v) for v in ((1, 1, 0), (1, 0, 0), (0, 1, 1))] == [True, False, True]
    # a logic key that names a pin the cell does not have is refused
    import copy
    bad = copy.deepcopy(maj_c)
    bad.spec["logic"]["X"] = "A & D"
    with pytest.raises(CellAuditError, match="not true-rail inputs"):
        b.cell_spec(bad, maj_c.schematic)


def test_committed_fit_beats_extracted_on_committed_held_out_run():
    data, fitted = fit_params()
    rows = data["cells"]["dscrl_buf"]["held_out_run"]
    assert len(rows) == 3
    assert all(abs(r["err"]) <= data["held_out_tol"] for r in rows)


# ------------------------------------------------------------------------ slow: fresh sims
@pytest.mark.slow
def test_fitted_model_predicts_fresh_held_out_sims(tmp_path):
    from cellaudit import library
    from cellaudit.char.liberty_run import extract_rc
    cell = [c for c in library.discover("dscrl_buf") if c.name == "dscrl_buf"][0]
    assert (BUILD / "gds" / f"{cell.full_name}.gds").is_file(), "no build/gds: run `make cells` first"
    spec = b.cell_spec(cell, extract_rc(cell, BUILD))
    data, fitted = fit_params()
    tol = data["held_out_tol"]
    points = [(h["cl_pf"], h["t_ns"] * 1e-9) for h in data["held_out"]]
    sims = p2.simulate_points(spec, points, tmp_path, jobs=2)
    errs = held_out_errors(fitted, sims)
    assert all(abs(e) <= tol for e in errs), f"fitted Eq. (1) errors {errs} exceed +-{tol}"
    # damaged: the same check must catch perturbed fit parameters
    for k, f in (("r_n", 1.6), ("c_int", 1.6), ("c_out", 30.0)):
        bad = dict(fitted, **{k: fitted[k] * f})
        assert max(abs(e) for e in held_out_errors(bad, sims)) > tol, f"{k} x{f} not caught"


# ------------------------------------------------------------------------ slow: C_INT, residue
@pytest.fixture(scope="module")
def node_charges():
    """phase2_params.node_charge of every DSCRL cell on its RC extraction (3 runs a cell, three
    cells at a time)."""
    from concurrent.futures import ThreadPoolExecutor
    from cellaudit import oppoints
    from cellaudit.char.liberty_run import extract_rc
    cells = p2.dscrl_cells()
    assert (BUILD / "gds").is_dir(), "no build/gds: run `make cells` first"
    op = oppoints.dscrl_point()

    def one(c):
        spec = b.cell_spec(c, extract_rc(c, BUILD))
        return c.name, spec, pp.node_charge(spec, BUILD / "phase2_test" / c.name, op,
                                            pp.topology(spec.netlist, spec.cell))
    with ThreadPoolExecutor(3) as ex:
        return {n: (s, r) for n, s, r in ex.map(one, cells)}


@pytest.mark.slow
def test_c_int_and_residue_against_the_simulated_flip_energy(node_charges):
    """One definition for every cell (phase2_params.node_charge): the residues lie between the
    lvt and the standard P thresholds' range (0.3-1.2 V), the lvt gates, whose P1/P2 alone
    differ, keep the C_INT of their standard twin (within 15 %) with a lower residue; term 3
    of Eq. (1) once a flip (C_INT V_res^2, node A + node B) against the simulated flip energy
    (alternating minus repeated-value E_PCH): the committed reports/phase2.md shows these very
    ratios (within 2 %) and UNMET.md lists exactly the cells outside FLIP_TOL."""
    import re
    from cellaudit import unmet
    from cellaudit.char import phase2_report as rep
    assert len(node_charges) == len(p2.dscrl_cells())
    for n, (_, r) in node_charges.items():
        assert r.de_pch > 0 and 0.3 < min(r.v_res_a, r.v_res_b) and max(r.v_res_a, r.v_res_b) < 1.2, (n, r)
        twin = n.replace("_lvt", "")
        if n != twin:
            s = node_charges[twin][1]
            assert max(r.v_res_a, r.v_res_b) < min(s.v_res_a, s.v_res_b), (n, r, s)
    text = (ROOT / "reports/phase2.md").read_text()
    ratio = {n: r.de_model / r.de_pch for n, (_, r) in node_charges.items()}
    for n, x in ratio.items():
        m = re.search(rf"^\| {n} \| [\d.]+ \| [\d.]+ \| ([\d.]+) \|$", text, re.M)
        assert m and float(m.group(1)) == pytest.approx(x, rel=0.02), (n, x, m and m.group(0))
    miss = {n for n, x in ratio.items() if abs(x - 1) > rep.FLIP_TOL}
    rows = [r for r in unmet.read() if r.source == rep.UNMET_SOURCE]
    flip_rows = [r for r in rows if "flip energy" in r.figure]
    listed = set(re.findall(r"(dscrl_\w+) [\d.]+x", flip_rows[0].measured)) if flip_rows else set()
    assert listed == miss, (listed, miss)
    # the lvt gates keep their standard twin's C_INT within TWIN_TOL, or UNMET.md lists them
    twins = {n: (r.c_int_a + r.c_int_b) / (node_charges[n.replace("_lvt", "")][1].c_int_a
                                           + node_charges[n.replace("_lvt", "")][1].c_int_b)
             for n, (_, r) in node_charges.items() if n.endswith("_lvt")}
    twin_miss = {n for n, x in twins.items() if abs(x - 1) > rep.TWIN_TOL}
    twin_rows = [r for r in rows if "standard twin" in r.figure]
    listed = set(re.findall(r"(dscrl_\w+) [\d.]+x", twin_rows[0].measured)) if twin_rows else set()
    assert listed == twin_miss, (listed, twin_miss)


@pytest.mark.slow
def test_probes_on_the_wrong_nodes_are_refused(node_charges, tmp_path):
    """A topology with node A and node B exchanged probes node B in the cycle that leaves it
    low: no residue there, refused with a one-line error (a damaged definition must not
    pass)."""
    import dataclasses
    from cellaudit import oppoints
    spec, _ = node_charges["dscrl_buf"]
    topo = pp.topology(spec.netlist, spec.cell)
    a, bnode = pp.node_nodes(spec.netlist, spec.cell, topo)
    swapped = dataclasses.replace(topo, na=topo.nb, nb=topo.na, p1_na=bnode)
    with pytest.raises(CellAuditError, match="no residue to measure|no PMOS between PCH"):
        pp.node_charge(spec, tmp_path, oppoints.dscrl_point(), swapped)


def test_ported_copy_puts_the_node_ports_last_on_a_wrapped_subckt_line(tmp_path):
    """Magic wraps a long port list onto '+' lines; the node ports go after all of it (they once
    landed before a wrapped VNB, and the AC deck drove the p-well as node B)."""
    src = (ROOT / "cells/dscrl_buf/dscrl_buf.spice").read_text()
    cell = "splitclock_sc12t__dscrl_buf_1"
    line = next(l for l in src.splitlines() if l.lower().startswith(".subckt"))
    head, last = line.rsplit(" ", 1)
    wrapped = tmp_path / "wrapped.spice"
    wrapped.write_text(src.replace(line, f"{head}\n+ {last}"))
    topo = pp.topology(wrapped, cell)
    ported = pp.ported_copy(wrapped, cell, topo, tmp_path / "ported.spice")
    ports = b.subckt_ports(ported, cell)
    assert ports[-2:] == [topo.p1_na, pp.node_nodes(wrapped, cell, topo)[1]]
    assert ports[-3] == last and len(ports) == len(line.split()) - 2 + 2
