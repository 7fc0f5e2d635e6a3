"""Liberty views: OpenSTA reads and times them, they equal a fresh characterisation, and one
point per cell re-simulates within 10 % (a halved delay in a damaged copy is caught)."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from cellaudit import library
from cellaudit.char.corners import CORNERS
from cellaudit.char.liberty_run import run as liberty_run
from cellaudit.char.static_char import arcs_of
from cellaudit.char.verify import resim_point
from cellaudit.tech import ROOT
from cellaudit.tools import sta

LIBS = [ROOT / "lib" / f"splitclock_sc12t__{c}.lib" for c in CORNERS]
BUILD = ROOT / "build"
LOGIC = [c.name for c in library.discover() if arcs_of(c.spec) and not c.name.startswith("dscrl")]

CHAIN = """module chain (in, out);
  input in; output out; wire n1, n2;
  splitclock_sc12t__inv_1 u1 (.A(in), .Y(n1));
  splitclock_sc12t__buf_2 u2 (.A(n1), .X(n2));
  splitclock_sc12t__inv_4 u3 (.A(n2), .Y(out));
endmodule
"""


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem)
def test_opensta_reads_and_times(tmp_path, lib):
    (tmp_path / "chain.v").write_text(CHAIN)
    out = sta.run_script(
        f"read_liberty {lib}\nread_verilog chain.v\nlink_design chain\n"
        "create_clock -name vclk -period 10\nset_input_delay 0 -clock vclk [get_ports in]\n"
        "set_output_delay 0 -clock vclk [get_ports out]\nset_load 0.01 [get_ports out]\n"
        "report_checks -digits 4\n", tmp_path, "chain")
    m = re.search(r"([\d.]+)\s+data arrival time", out)
    assert m, out
    assert 0.01 < float(m.group(1)) < 5.0


NUM = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def same_liberty(a: str, b: str, rel: float = 1e-3, abs_tol: float = 1e-5) -> str:
    """'' when the texts are equal but for numbers within rel/abs tolerance (solver round-off
    in sub-nW leakage), else the first difference."""
    if NUM.split(a) != NUM.split(b):
        return "text differs"
    for x, y in zip(NUM.findall(a), NUM.findall(b)):
        fx, fy = float(x), float(y)
        if abs(fx - fy) > max(abs_tol, rel * max(abs(fx), abs(fy))):
            return f"{x} != {y}"
    return ""


def test_same_liberty_catches_a_changed_number():
    assert same_liberty('values ("0.1, 0.2")', 'values ("0.1, 0.2")') == ""
    assert same_liberty('values ("0.1, 0.2")', 'values ("0.1, 0.1")') != ""
    assert same_liberty('cell (a)', 'cell (b)') != ""


def test_committed_liberty_equals_regenerated(tmp_path):
    assert liberty_run(BUILD, jobs=2, lib_dir=tmp_path) == 0
    for lib in LIBS:
        diff = same_liberty((tmp_path / lib.name).read_text(), lib.read_text())
        assert diff == "", f"{lib.name} is stale ({diff}): run make liberty"


@pytest.mark.parametrize("cell", LOGIC)
def test_one_point_resimulates_within_10_percent(cell):
    res = resim_point(LIBS[0], cell, "tt_025C_1v80", BUILD)
    assert all(ok for *_, ok in res.values()), res


def test_halved_delay_is_caught(tmp_path):
    text = LIBS[0].read_text()
    cell = "splitclock_sc12t__inv_1"
    start = text.index(f"cell ({cell})")
    at = text.index("cell_rise", start)
    vals = text.index("values (", at)
    row3 = [m for m in re.finditer(r'"([^"]+)"', text[vals:vals + 600])][2]
    nums = row3.group(1).split(", ")
    nums[2] = f"{float(nums[2]) / 2:.6g}"
    a, b = vals + row3.start(1), vals + row3.end(1)
    damaged = tmp_path / LIBS[0].name
    damaged.write_text(text[:a] + ", ".join(nums) + text[b:])
    res = resim_point(damaged, "inv_1", "tt_025C_1v80", BUILD)
    assert not res["cell_rise"][3]
    assert all(ok for k, (*_, ok) in res.items() if k != "cell_rise")
