"""DSCRL function test on the RC-extracted netlists (sign-off step, cellaudit.char.dscrl_rc).

Each cell is drawn and extracted (Magic, R and C) into tmp here. Damaged cases: node B cut in
the extracted netlist of AND2 (and XOR2) fails; MUX2 with its S and S_N nets exchanged inside
the cell fails; the clean cells pass; the runner fails a cell whose RC function fails; a logic
key that disagrees with the Verilog model is refused. Kit-model tests are marked `slow`."""
from __future__ import annotations

import copy
import os
import shutil
from pathlib import Path

import pytest

import faults

from cellaudit import library
from cellaudit.char import dscrl_bench as b
from cellaudit.char import dscrl_rc as rc
from cellaudit.errors import CellAuditError
from cellaudit.signoff import extraction

have_tools = all(shutil.which(t) for t in ("ngspice", "magic", "iverilog"))
have_pdk = (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A").is_dir()


def cell(name: str) -> library.CellSpec:
    (c,) = library.discover(name)
    return c


def extract(c: library.CellSpec, tmp: Path) -> Path:
    tmp.mkdir(parents=True, exist_ok=True)
    gds = tmp / f"{c.full_name}.gds"
    library.draw(c).write_gds(gds)
    ext = extraction.extract(gds, c.full_name, tmp, "rc", library.pin_order(c))
    assert ext.rc_netlist is not None
    return ext.rc_netlist


# ------------------------------------------------------------------ quick (no kit models)
def test_logic_key_parser():
    mux = rc.logic_function("S ? A1 : A0")
    assert mux({"S": 1, "A1": 0, "A0": 1}) is False and mux({"S": 0, "A1": 0, "A0": 1}) is True
    maj = rc.logic_function("~((A & B) | (A & C) | (B & C))")
    assert [maj(dict(A=a, B=bb, C=cc)) for a, bb, cc in [(1, 1, 0), (1, 0, 0)]] == [False, True]
    assert rc.logic_function("A ^ B")({"A": 1, "B": 1}) is False
    with pytest.raises(CellAuditError):
        rc.logic_function("A & & B")
    with pytest.raises(CellAuditError):
        rc.logic_function("(A | B")


def test_every_dscrl_cell_has_dual_rail_pins_and_a_truth_table():
    cells = [c for c in library.discover("dscrl*")]
    assert 12 <= len(cells) <= 16          # 12 to 16 DSCRL cells (docs/spec.md 2; 14 now)
    for c in cells:
        t = rc.logic_truth(c)
        assert len(t) == 2 ** len(rc.dual_rail_inputs(c)) and len(set(t.values())) == 2
    bad = copy.deepcopy(cell("dscrl_and2"))
    bad.spec["logic"]["X_N"] = "A & B"                  # not the complement
    with pytest.raises(CellAuditError, match="complement"):
        rc.logic_truth(bad)


def test_sequence_enters_every_value_from_both_output_values():
    for n, f in ((1, lambda a: a), (2, lambda a, c: a ^ c), (3, lambda a, c, d: (a + c + d) >= 2),
                 (3, lambda s, a1, a0: a1 if s else a0)):
        seq, rep = rc.sequence_for(n, f)
        seq = seq * rep
        pairs = {(v, bool(f(*u))) for u, v in zip(seq, seq[1:])}
        vals = {v for v in seq}
        assert len(vals) == 2 ** n
        assert all((v, h) in pairs for v in vals for h in (False, True))
        if n == 3:
            assert len(seq) <= 2 ** (n + 1) + 3     # short enough for sign-off
    # a damaged sequence (one value dropped) does not have the property
    seq, _ = rc.sequence_for(3, lambda a, c, d: (a + c + d) >= 2)
    short = [v for v in seq if v != (True, True, True)]
    assert len({v for v in short}) < 8


def test_cut_and_swap_edit_the_netlist():
    text = """.subckt g A A_N B B_N X X_N PCH PCL VPWR VGND VPB VNB
X0 PCH.t0 nb.t1 na.t0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 nb.t0 na.t1 PCH.t1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 X_N.t0 nb.t2 PCL VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 X na.t2 PCL VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 nb.t3 A.t0 m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 nb.t4 na.t3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 A A.t0 10
.ends g
"""
    assert faults.node_b(text) == "nb"
    cut = faults.cut_node_b(text)
    lines = {l.split()[0]: l for l in cut.splitlines() if l.startswith("X")}
    assert "nb_cut" in lines["X1"] and "nb_cut" in lines["X4"]          # P2, tree: moved
    assert "nb_cut" not in lines["X0"] + lines["X2"] + lines["X5"]       # P1, N3, N7: kept
    sw = faults.swap_nets(text, "g", "A", "B")
    assert "R0 B B.t0 10" in sw and ".subckt g A A_N B B_N" in sw and "B.t0 m" in sw
    with pytest.raises(ValueError, match="no node S or S_N"):
        faults.swap_nets(text, "g", "S", "S_N")
    with pytest.raises(ValueError, match="no N3"):
        faults.node_b(text.replace("PCL", "VGND"))


# ------------------------------------------------------------------ slow (extraction + kit models)
@pytest.mark.slow
def test_verilog_model_is_the_reference_and_a_wrong_logic_key_is_refused(tmp_path):
    c = cell("dscrl_mux2")
    truth, how = rc.reference(c, tmp_path / "ok")
    assert truth[(True, False, False)] is True and truth[(False, True, True)] is True   # A0=1 S=0 ; A1=1 S=1
    bad = copy.deepcopy(c)
    bad.spec["logic"] = {"X": "S ? A0 : A1", "X_N": "~(S ? A0 : A1)"}
    assert how.startswith("Verilog"), how   # the library's model is the reference
    with pytest.raises(CellAuditError, match="disagree"):
        rc.reference(bad, tmp_path / "bad")


@pytest.mark.slow
def test_and2_rc_passes_and_node_b_cut_fails(tmp_path):
    c = cell("dscrl_and2")
    net = extract(c, tmp_path / "ext")
    good = rc.run_corner(c, net, "tt", tmp_path / "good")
    assert good.ok, good.detail
    assert good.min_high_frac >= b.SWING_HIGH_FRAC and good.max_low_v <= b.SWING_LOW_V
    cut = tmp_path / "cut.spice"
    cut.write_text(faults.cut_node_b(net.read_text()))
    bad = rc.run_corner(c, cut, "tt", tmp_path / "bad")
    assert not bad.ok, bad.detail


@pytest.mark.slow
def test_xor2_rc_ss_passes_and_node_b_cut_fails(tmp_path):
    c = cell("dscrl_xor2")
    net = extract(c, tmp_path / "ext")
    good = rc.run_corner(c, net, "ss", tmp_path / "good")
    assert good.ok, good.detail
    cut = tmp_path / "cut.spice"
    cut.write_text(faults.cut_node_b(net.read_text()))
    assert not rc.run_corner(c, cut, "ss", tmp_path / "bad").ok


@pytest.mark.slow
def test_mux2_rc_passes_and_select_rails_swapped_fails(tmp_path):
    c = cell("dscrl_mux2")
    net = extract(c, tmp_path / "ext")
    good = rc.run_corner(c, net, "tt", tmp_path / "good")
    assert good.ok, good.detail
    sw = tmp_path / "swapped.spice"
    sw.write_text(faults.swap_nets(net.read_text(), c.full_name, "S", "S_N"))
    bad = rc.run_corner(c, sw, "tt", tmp_path / "bad")
    assert not bad.ok, bad.detail


@pytest.mark.slow
def test_runner_records_rc_function_and_fails_a_damaged_cell(tmp_path, monkeypatch):
    from cellaudit.signoff import runner
    c = cell("dscrl_buf")
    gds_dir = tmp_path / "gds"
    gds_dir.mkdir()
    for name in ("dscrl_buf", "tap_1"):
        x = cell(name)
        library.draw(x).write_gds(gds_dir / f"{x.full_name}.gds")
    gds = gds_dir / f"{c.full_name}.gds"
    real = rc.run_cell
    monkeypatch.setattr(rc, "run_cell", lambda s, n, w, **k: real(s, n, w, corners=("tt",)))
    e = runner.signoff_cell(str(gds), str(tmp_path / "so"), str(c.folder))
    assert e["rc_function"] == {"tt": "pass"} and e["ok"], e["errors"]

    def damaged(s, n, w, **k):
        cut = Path(w).parent / "cut.spice"
        cut.write_text(faults.cut_node_b(Path(n).read_text()))
        return real(s, cut, w, corners=("tt",))
    monkeypatch.setattr(rc, "run_cell", damaged)
    e = runner.signoff_cell(str(gds), str(tmp_path / "so2"), str(c.folder))
    assert e["rc_function"] == {"tt": "fail"} and not e["ok"]
    assert any(": rc_function: " in x for x in e["errors"])
