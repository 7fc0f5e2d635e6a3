"""DSCRL cells in the Liberty views (char/dscrl_lib.py, views/liberty.py DSCRL groups), at every
shipped corner: the typical corner's DSCRL library characterised afresh by the Liberty flow in
the session's one characterisation (conftest.py dscrl_typical_lib, tests/liberty_session.py, no
cache), the other corners' committed lib/*.lib: clocked arcs from
PCL, internal_power on PCH and PCL, setup/hold of every input rail against PCH, max_transition /
max_capacitance; OpenSTA on a DSCRL-only pipeline finds no unconstrained DSCRL input and no
max-slew violation at the characterised conditions and its report_power is the tables' energy;
Damaged copies: the DSCRL max_transition removed, the setup/hold arcs removed, are each caught.
(One arc and both energies of every DSCRL cell re-simulated: tests/test_resim.py.) (The committed lib/*.lib
against a fresh characterisation: tests/test_liberty.py's regeneration test; the static+DSCRL
netlist on the committed libraries: test_opensta_times_*.)"""
from __future__ import annotations

import re

import numpy as np
import pytest

from cellaudit import library, oppoints
from cellaudit.char import clocks, dscrl_lib
from cellaudit.char.corners import CORNERS
from cellaudit.tech import ROOT
from cellaudit.block import power
from cellaudit.block.power import clock_sdc
from cellaudit.tools import sta
from cellaudit.views.liberty_read import tables

LIBS = [ROOT / "lib" / f"splitclock_sc12t__{c}.lib" for c in CORNERS]
DSCRL = [c for c in library.discover() if c.name.startswith("dscrl")]


@pytest.fixture(scope="module")
def dlibs(dscrl_typical_lib):
    """{corner: path} of a Liberty holding the DSCRL cells, per shipped corner: the typical one
    written afresh by the Liberty flow, the others committed."""
    typical = oppoints.typical().name
    return {c: dscrl_typical_lib if c == typical else ROOT / "lib" / f"splitclock_sc12t__{c}.lib"
            for c in CORNERS}




# in the static + DSCRL netlist: in -> inv_1 -> (A, via inv_2 A_N) DSCRL buf (PCH1/PCL1) -> X ->
# inv_1 -> out; X_N -> DSCRL and2 (phase 2) -> X -> buf_2 -> out2
MIXED = """module mixed (in, PCH1, PCL1, PCH2, PCL2, out, out2);
  input in, PCH1, PCL1, PCH2, PCL2; output out, out2;
  wire a, an, x, xn, y, yn;
  splitclock_sc12t__inv_1 u1 (.A(in), .Y(an));
  splitclock_sc12t__inv_2 u2 (.A(an), .Y(a));
  splitclock_sc12t__dscrl_buf_1 d1 (.A(a), .A_N(an), .X(x), .X_N(xn), .PCH(PCH1), .PCL(PCL1));
  splitclock_sc12t__inv_1 u3 (.A(x), .Y(out));
  splitclock_sc12t__dscrl_and2_1 d2 (.A(xn), .A_N(x), .B(xn), .B_N(x), .X(y), .X_N(yn), .PCH(PCH2), .PCL(PCL2));
  splitclock_sc12t__buf_2 u4 (.A(y), .X(out2));
endmodule
"""

# a DSCRL-only pipeline: buf (phase 1) -> xor2 (phase 2) -> and2 (phase 1)
CHAIN = """module chain (a, an, PCH1, PCL1, PCH2, PCL2, x, xn);
  input a, an, PCH1, PCL1, PCH2, PCL2; output x, xn;
  wire p, pn, q, qn;
  splitclock_sc12t__dscrl_buf_1 d1 (.A(a), .A_N(an), .X(p), .X_N(pn), .PCH(PCH1), .PCL(PCL1));
  splitclock_sc12t__dscrl_xor2_1 d2 (.A(p), .A_N(pn), .B(pn), .B_N(p), .X(q), .X_N(qn), .PCH(PCH2), .PCL(PCL2));
  splitclock_sc12t__dscrl_and2_1 d3 (.A(q), .A_N(qn), .B(q), .B_N(qn), .X(x), .X_N(xn), .PCH(PCH1), .PCL(PCL1));
endmodule
"""
CHAIN_CELLS = {"d1": "dscrl_buf_1", "d2": "dscrl_xor2_1", "d3": "dscrl_and2_1"}
CHAIN_INPUTS = [f"{i}/{p}" for i, p in (("d1", "A"), ("d1", "A_N"), ("d2", "A"), ("d2", "A_N"),
                                        ("d2", "B"), ("d2", "B_N"), ("d3", "A"), ("d3", "A_N"),
                                        ("d3", "B"), ("d3", "B_N"))]


def _chain_script(lib, load: float = 0.01) -> str:
    t_ns = oppoints.dscrl_point().t * 1e9
    return (f"read_liberty {lib}\nread_verilog chain.v\nlink_design chain\n" + clock_sdc(t_ns) +
            # the primary inputs arrive as a phase-2 stage's outputs: launched by PCL2
            "set_input_delay 0.2 -clock pcl2 [get_ports {a an}]\n"
            f"set_input_transition {dscrl_lib.SLEW_FRAC * t_ns:g} [get_ports {{a an}}]\n"
            "set_output_delay 0 -clock pch2 [get_ports {x xn}]\n"
            f"set_load {load:g} [get_ports {{x xn}}]\n")


def _dscrl_cell_text(text: str, full: str) -> str:
    start = text.index(f"cell ({full})")
    nxt = text.find("\n  cell (", start + 1)
    return text[start:nxt if nxt > 0 else len(text)]


def test_every_dscrl_cell_has_clocked_arcs_energy_constraints_and_limits(dlibs):
    for corner, lib in dlibs.items():
        text = lib.read_text()
        tabs = tables(lib)
        for c in DSCRL:
            body = _dscrl_cell_text(text, c.full_name)
            for pin in ("PCH", "PCL"):
                assert re.search(rf"pin \({pin}\) {{[^}}]*clock : true;", body), (c.name, pin)
                e = dscrl_lib.energy_table(lib, c.full_name, pin)
                assert e["index_2"] == list(dscrl_lib.LOADS_PF), (corner, c.name, pin)
            e_pcl = dscrl_lib.energy_table(lib, c.full_name, "PCL")["values"][0]
            assert e_pcl == sorted(e_pcl), (corner, c.name, e_pcl)   # heavier load, more E_PCL
            # VPWR and VPB on the DSCRL rail (at VDH or above: no forward bias), grounds as declared
            for pg, typ, vn in (("VPWR", "primary_power", "DSCRL_VPWR"), ("VGND", "primary_ground", "VGND"),
                                ("VPB", "nwell", "DSCRL_VPWR"), ("VNB", "pwell", "VNB")):
                assert re.search(rf"pg_pin \({pg}\) {{\s*pg_type : {typ};\s*voltage_name : {vn};", body), (c.name, pg)
            # four timing arcs from PCL and the two outputs' internal_power (random-data energy
            # at the output load, views/liberty.output_energy)
            assert body.count('related_pin : "PCL";') == 6 and body.count("timing_type : rising_edge;") == 2
            for out in ("X", "X_N"):
                oe = dscrl_lib.output_energy_table(lib, c.full_name, out)
                assert oe["index_2"] == list(dscrl_lib.LOADS_PF) and oe["values"][0][0] < 0, (c.name, out, oe)
            n_in = sum(1 for d in c.spec["pins"].values() if d == "INPUT")
            assert body.count("timing_type : setup_rising;") == n_in
            assert body.count("timing_type : hold_rising;") == n_in
            assert body.count('related_pin : "PCH";') == 2 * n_in
            for out in ("X", "X_N"):
                rise = tabs[c.full_name][(out, "PCL", None, "rising_edge")]
                fall = tabs[c.full_name][(out, "PCL", None, "falling_edge")]
                assert set(rise) == {"cell_rise", "rise_transition"} and set(fall) == {"cell_fall", "fall_transition"}
                t = {**rise, **fall}
                d = t["cell_rise"]["values"][0]
                assert len(d) == len(dscrl_lib.LOADS_PF) and all(x > 0 for x in d)
                assert d == sorted(d), (c.name, out, d)        # heavier load, longer delay
                m = re.search(rf"pin \({out}\) {{[^{{]*max_capacitance : ([\d.e-]+);\s*"
                              rf"max_transition : ([\d.e-]+);", body)
                assert m, (c.name, out)
                cmax, tmax = float(m.group(1)), float(m.group(2))
                j = dscrl_lib.LOADS_PF.index(cmax)
                assert tmax == pytest.approx(max(t[k]["values"][0][i] for k in ("rise_transition", "fall_transition")
                                                 for i in range(j + 1)), rel=1e-5)


def test_dscrl_rail_is_declared_at_the_characterised_supply(dlibs):
    op = oppoints.dscrl_point()
    for corner, lib in dlibs.items():
        text = lib.read_text()
        m = re.search(r"voltage_map \(DSCRL_VPWR, ([\d.]+)\);", text)
        assert m and float(m.group(1)) == op.vpwr >= op.vdh, (corner, m and m.group(0))
        # the static rails keep the corner's VDD
        vdd = oppoints.corner(corner).vdd
        assert re.search(rf"voltage_map \(VPWR, {vdd:g}\);", text), corner


def test_a_forward_biasing_vdh_is_refused(monkeypatch):
    from cellaudit.errors import CellAuditError
    data = dict(oppoints._data())
    data["dscrl"] = dict(data["dscrl"], vdh=data["dscrl"]["vpwr"] + 0.1)
    monkeypatch.setattr(oppoints, "_data", lambda: data)
    with pytest.raises(CellAuditError, match="forward-biases"):
        oppoints.dscrl_point("ss")


def test_dscrl_area_is_lef_size(dlibs):
    from cellaudit.area import lef_sizes
    sizes = lef_sizes(ROOT / "lib" / "splitclock_sc12t.lef")
    text = dlibs[oppoints.typical().name].read_text()
    for c in DSCRL:
        w, h = sizes[c.full_name]
        area = float(re.search(r"area : ([\d.]+);", _dscrl_cell_text(text, c.full_name)).group(1))
        assert abs(area - w * h) < 1e-3, c.name


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem)
def test_opensta_times_static_and_dscrl(tmp_path, lib):
    (tmp_path / "mixed.v").write_text(MIXED)
    out = sta.run_script(
        f"read_liberty {lib}\nread_verilog mixed.v\nlink_design mixed\n"
        "create_clock -name pcl1 -period 32 -waveform {14 22} [get_ports PCL1]\n"
        "create_clock -name pch1 -period 32 -waveform {2 26} [get_ports PCH1]\n"
        "create_clock -name pcl2 -period 32 -waveform {30 38} [get_ports PCL2]\n"
        "create_clock -name pch2 -period 32 -waveform {18 42} [get_ports PCH2]\n"
        "set_clock_transition 2.4 [get_clocks {pcl1 pcl2}]\n"
        "set_output_delay 0 -clock pcl1 [get_ports out]\nset_output_delay 0 -clock pcl2 [get_ports out2]\n"
        "set_load 0.01 [get_ports {out out2}]\n"
        # to the static output each DSCRL stage drives (d1's X also reaches d2's input, a setup
        # check against PCH2: its own path group)
        + "".join(f"report_checks -{e}_through [get_pins {i}/X] -to [get_ports {o}] -digits 4\n"
                  for i, o in (("d1", "out"), ("d2", "out2")) for e in ("rise", "fall")),
        tmp_path, "mixed")
    assert "Warning" not in out and "Error" not in out, out
    paths = out.split("Startpoint:")[1:]
    assert len(paths) == 4, out
    k = 0
    for inst in ("d1", "d2"):
        for edge, arrow in (("rising", "^"), ("falling", "v")):
            p = paths[k]
            k += 1
            # launched by PCL: the rise of X by PCL rise, the return to zero by PCL fall
            assert p.strip().startswith(f"{inst} ({edge} edge-triggered"), p
            m = re.search(r"([\d.]+)\s+([\d.]+)\s+" + re.escape(arrow) + r"\s+" + inst + r"/X \(", p)
            assert m, p
            assert 0.0 < float(m.group(1)) < 1.0, p          # the PCL -> X table delay, ns
            assert "slack (MET)" in p, p


def _sta_chain(tmp_path, lib, name, extra: str) -> str:
    (tmp_path / "chain.v").write_text(CHAIN)
    return sta.run_script(_chain_script(lib) + extra, tmp_path, name)


CHECKS = power.check_commands(CHAIN_INPUTS)
_checks = power.endpoint_checks


def _unconstrained_and_slew(out: str) -> tuple[list[str], list[str]]:
    """(DSCRL input pins without a setup and a hold check against a power clock, max-slew
    violator lines)."""
    slew = out.split("max slew", 1)[1].splitlines() if "max slew" in out else []
    return power.unconstrained(out, CHAIN_INPUTS), [l for l in slew if "VIOLATED" in l]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_opensta_constrains_every_dscrl_input_without_slew_violation(tmp_path, dlibs, corner):
    out = _sta_chain(tmp_path, dlibs[corner], "chain", CHECKS)
    assert "Error" not in out, out
    uncon, slew = _unconstrained_and_slew(out)
    assert not uncon, out
    assert not slew and "VIOLATED" not in out, out
    # every DSCRL input is the end of a setup and a hold check against its PCH, met
    ch = _checks(out)
    for p in CHAIN_INPUTS:
        pch = "pch2" if p.startswith("d2") else "pch1"
        for k in ("min_delay/hold", "max_delay/setup"):
            assert ch[(p, k)][0] == pch and ch[(p, k)][2] == "MET" and float(ch[(p, k)][1]) > 0, (p, k, out)


def test_damaged_libraries_are_caught_by_sta(tmp_path, dlibs):
    lib = dlibs[oppoints.typical().name]
    text = lib.read_text()
    i = text.index("  /* DSCRL cells")
    # the DSCRL pins' max_transition removed: the library default applies and the PCL-following
    # edges violate it
    no_mt = tmp_path / "no_max_transition.lib"
    no_mt.write_text(text[:i] + re.sub(r"\n\s*max_transition : [\d.e-]+;", "", text[i:]))
    out = _sta_chain(tmp_path, no_mt, "no_mt", CHECKS)
    assert _unconstrained_and_slew(out)[1], out
    # the setup/hold arcs removed: the DSCRL inputs are unconstrained endpoints again
    body = re.sub(r'\n      timing \(\) {\n        related_pin : "PCH";.*?\n      }(?=\n)', "", text[i:], flags=re.S)
    assert "timing_type : setup_rising" not in body and "timing_type : hold_rising" not in body
    no_cons = tmp_path / "no_constraints.lib"
    no_cons.write_text(text[:i] + body)
    out = _sta_chain(tmp_path, no_cons, "no_cons", CHECKS)
    assert set(_unconstrained_and_slew(out)[0]) == set(CHAIN_INPUTS), out


# the chain's output rails and the input pins each drives (their Liberty capacitance is the load)
CHAIN_LOADS = {("d1", "X"): [("d2", "A"), ("d2", "B_N")], ("d1", "X_N"): [("d2", "A_N"), ("d2", "B")],
               ("d2", "X"): [("d3", "A"), ("d3", "B")], ("d2", "X_N"): [("d3", "A_N"), ("d3", "B_N")],
               ("d3", "X"): [], ("d3", "X_N"): []}
CHAIN_PORT_LOAD = 0.01


def _chain_energy(path, loads: bool) -> float:
    """What report_power must give for the pipeline (W), from the Liberty's tables: per cell
    E_PCH + E_PCL at 0 pF (the clock pins), and with `loads` per output rail at its load C
    (Liberty pin capacitances, or the port load) and one transition a period, the output's
    internal_power per transition + the 0.5 C V^2 STA books as switching."""
    from cellaudit.views.liberty_read import pin_capacitances
    caps = pin_capacitances(path)
    v = oppoints.dscrl_point().vpwr
    full = {i: f"splitclock_sc12t__{c}" for i, c in CHAIN_CELLS.items()}
    tot = 0.0
    for inst, cell in full.items():
        e = [dscrl_lib.energy_table(path, cell, pin) for pin in ("PCH", "PCL")]
        assert all(t["index_2"][0] == 0.0 for t in e)
        tot += sum(t["values"][0][0] for t in e)
        if loads:
            for out in ("X", "X_N"):
                c = sum(caps[full[i]][p] for i, p in CHAIN_LOADS[(inst, out)]) or CHAIN_PORT_LOAD
                t = dscrl_lib.output_energy_table(path, cell, out)
                tot += np.interp(c, t["index_2"], t["values"][0]) + 0.5 * c * v * v
    return tot * 1e-12 / clocks.FOUR_PHASE.period(oppoints.dscrl_point().t)


def _report_power(tmp_path, lib, name, activity: bool) -> float:
    per_ns = clocks.FOUR_PHASE.period(oppoints.dscrl_point().t) * 1e9
    act = f"set_power_activity -global -density {1 / per_ns:.9g}\n" if activity else ""
    out = _sta_chain(tmp_path, lib, name, act + "report_power -digits 6\n")
    return float(re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", out, re.M).group(4))


def test_report_power_is_the_tables_energy_at_the_loads_and_halved_e_pch_shows(tmp_path, dlibs):
    """report_power of the pipeline with every non-clock pin at -global 1/period: per cell the
    PCH and PCL pins' 0 pF energy and, per output rail, its internal_power at the rail's load
    plus the switching STA books, per period, to 0.1 %; the outputs lower it (random data: a
    cell whose value repeats takes far less than the alternating E_PCH of the pin tables).
    Without that activity OpenSTA gives the outputs none (their only arc comes from PCL) and
    report_power is the pins' 0 pF energy alone. A copy with E_PCH halved in one cell reports
    its own smaller energy."""
    lib = dlibs[oppoints.typical().name]
    got = _report_power(tmp_path, lib, "power", True)
    assert got == pytest.approx(_chain_energy(lib, True), rel=1e-3)
    assert _report_power(tmp_path, lib, "power0", False) == pytest.approx(_chain_energy(lib, False), rel=1e-3)
    assert got < _chain_energy(lib, False) * 0.8
    full = "splitclock_sc12t__dscrl_xor2_1"
    damaged = dscrl_lib.scaled_energy_copy(lib, tmp_path / "halved.lib", "PCH", 0.5, [full])
    assert dscrl_lib.energy_table(damaged, full, "PCH")["values"][0][3] == \
        pytest.approx(dscrl_lib.energy_table(lib, full, "PCH")["values"][0][3] / 2, rel=1e-5)
    bad = _report_power(tmp_path, damaged, "halved", True)
    assert bad < got * 0.95
    assert bad == pytest.approx(_chain_energy(damaged, True), rel=1e-3)


def test_energy_table_of_a_pin_without_internal_power_is_refused(tmp_path, dlibs):
    from cellaudit.errors import CellAuditError
    lib = dlibs[oppoints.typical().name]
    text = lib.read_text()
    full = "splitclock_sc12t__dscrl_buf_1"
    start = text.index(f"cell ({full})")
    pcl = text.index("pin (PCL) {", start)
    a = text.index("      internal_power () {", pcl)
    b = text.index("\n      }\n", a) + len("\n      }\n")
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:a] + text[b:])
    with pytest.raises(CellAuditError, match=f"{full}: .*no internal_power on pin PCL"):
        dscrl_lib.energy_table(bad, full, "PCL")



def test_datasheet_verdict_per_corner_reads_max_capacitance(tmp_path, dlibs):
    """The datasheet's pass/fail per cell and corner: both outputs keep the stated swing up to
    0.1 pF (their max_capacitance). A copy with one output's max_capacitance cut is a FAIL."""
    from cellaudit.char import datasheet
    for corner, lib in dlibs.items():
        caps = datasheet.max_capacitances(lib)
        assert set(caps) == {c.full_name for c in DSCRL}, corner
        assert all(datasheet.swing_verdict(v).startswith("pass") for v in caps.values()), (corner, caps)
    lib = dlibs[oppoints.typical().name]
    text = lib.read_text()
    start = text.index("cell (splitclock_sc12t__dscrl_and2_1)")
    i = text.index("max_capacitance : ", text.index("pin (X_N) {", start))
    j = text.index(";", i)
    bad = tmp_path / lib.name
    bad.write_text(text[:i] + "max_capacitance : 0.05" + text[j:])
    v = datasheet.swing_verdict(datasheet.max_capacitances(bad)["splitclock_sc12t__dscrl_and2_1"])
    assert v == "FAIL (0.05)"
    assert datasheet.swing_verdict(None) == "-"


def test_output_energy_is_the_random_data_energy_less_the_switching():
    """Per output transition: half of E_rand(CL) - E_PCH(0) - E_PCL(0), E_rand the mean of the
    alternating and the repeated-value energy of both clocks, less 0.5 CL V^2 (V: DSCRL_VPWR);
    tables without the repeated-value energy or without a 0 pF point are refused."""
    from cellaudit.errors import CellAuditError
    from cellaudit.views.liberty import output_energy
    v = oppoints.dscrl_point().vpwr
    tabs = {"PCH": {"energy": [6.0, 6.0], "energy_repeat": [1.4, 1.4]},
            "PCL": {"energy": [0.02, 10.0], "energy_repeat": [0.02, 10.2]}}
    got = output_energy(tabs, (0.0, 0.1))
    assert got[0] == pytest.approx(((6.0 + 1.4 + 0.02 + 0.02) / 2 - 6.02) / 2)
    assert got[1] == pytest.approx(((6.0 + 1.4 + 10.0 + 10.2) / 2 - 6.02) / 2 - 0.5 * 0.1 * v * v)
    with pytest.raises(CellAuditError, match="0 pF as their first load"):
        output_energy(tabs, (0.005, 0.1))
    with pytest.raises(CellAuditError, match="repeated-value energy"):
        output_energy({"PCH": {"energy": [1, 1]}, "PCL": {"energy": [1, 1]}}, (0.0, 0.1))
