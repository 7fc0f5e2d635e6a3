"""DSCRL cells in the Liberty views: clocked arcs from PCL read and timed by OpenSTA in a netlist
with static cells, the tables are well formed, one arc per DSCRL cell re-simulates from scratch
within 10 %, and a halved delay in a damaged copy is caught. (That the committed Liberty equals a
fresh characterisation, DSCRL part included, is tests/test_liberty.py's regeneration test.)"""
from __future__ import annotations

import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from cellaudit import library
from cellaudit.char import dscrl_lib
from cellaudit.char.corners import CORNERS
from cellaudit.tech import ROOT
from cellaudit.tools import sta
from cellaudit.views.liberty_read import tables

LIBS = [ROOT / "lib" / f"splitclock_sc12t__{c}.lib" for c in CORNERS]
BUILD = ROOT / "build"
DSCRL = [c for c in library.discover() if c.name.startswith("dscrl")]

# in -> inv_1 -> (A, via inv_2 A_N) DSCRL buf (PCH1/PCL1) -> X -> inv_1 -> out; X_N -> DSCRL and2
# (phase 2) -> X -> buf_2 -> out2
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


def _dscrl_cell_text(text: str, full: str) -> str:
    start = text.index(f"cell ({full})")
    nxt = text.find("\n  cell (", start + 1)
    return text[start:nxt if nxt > 0 else len(text)]


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem)
def test_every_dscrl_cell_has_clocked_arcs(lib):
    text = lib.read_text()
    tabs = tables(lib)
    for c in DSCRL:
        body = _dscrl_cell_text(text, c.full_name)
        for pin in ("PCH", "PCL"):
            assert re.search(rf"pin \({pin}\) {{[^}}]*clock : true;", body), (c.name, pin)
        for pg, typ in (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")):
            assert re.search(rf"pg_pin \({pg}\) {{\s*pg_type : {typ};", body), (c.name, pg)
        assert body.count('related_pin : "PCL";') == 4 and body.count("timing_type : rising_edge;") == 2
        for out in ("X", "X_N"):
            t = tabs[c.full_name][(out, "PCL")]
            assert set(t) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}
            d = t["cell_rise"]["values"][0]
            assert len(d) == len(dscrl_lib.LOADS_PF) and all(x > 0 for x in d)
            assert d == sorted(d), (c.name, out, d)        # heavier load, longer delay


def test_dscrl_area_is_lef_size():
    from cellaudit.area import lef_sizes
    sizes = lef_sizes(ROOT / "lib" / "splitclock_sc12t.lef")
    text = LIBS[0].read_text()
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
        + "".join(f"report_checks -{e}_through [get_pins {i}/X] -digits 4\n"
                  for i in ("d1", "d2") for e in ("rise", "fall")),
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


@pytest.fixture(scope="module")
def resims():
    """One arc (PCL rise -> X, PCL fall -> X) per DSCRL cell at the middle load, every cell a new
    deck; two runs at a time."""
    with ThreadPoolExecutor(2) as ex:
        res = list(ex.map(lambda c: dscrl_lib.resim_point(LIBS[0], c.name, BUILD), DSCRL))
    return dict(zip((c.name for c in DSCRL), res))


@pytest.mark.parametrize("cell", [c.name for c in DSCRL])
def test_dscrl_arc_resimulates_within_10_percent(resims, cell):
    assert all(ok for *_, ok in resims[cell].values()), resims[cell]


def test_dscrl_halved_delay_is_caught(tmp_path):
    text = LIBS[0].read_text()
    full = "splitclock_sc12t__dscrl_buf_1"
    start = text.index(f"cell ({full})")
    pin = text.index("pin (X) {", start)
    vals = text.index("values (", text.index("cell_rise", pin))
    row = re.search(r'"([^"]+)"', text[vals:vals + 300])
    nums = row.group(1).split(", ")
    nums[2] = f"{float(nums[2]) / 2:.6g}"
    a, b = vals + row.start(1), vals + row.end(1)
    damaged = tmp_path / LIBS[0].name
    damaged.write_text(text[:a] + ", ".join(nums) + text[b:])
    assert tables(damaged)[full][("X", "PCL")]["cell_rise"]["values"][0][2] == pytest.approx(
        tables(LIBS[0])[full][("X", "PCL")]["cell_rise"]["values"][0][2] / 2, rel=1e-5)
    res = dscrl_lib.resim_point(damaged, "dscrl_buf", BUILD)
    assert not res["cell_rise"][3]
    assert res["cell_fall"][3]
