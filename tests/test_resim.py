"""The arc resim gate (char/resim.py, docs/spec.md 6.8): one arc of every cell with timing groups
re-simulated by the engine at one table point against the committed lib/*.lib, each fresh value
within TOLERANCE of its table (a DSCRL cell's E_PCH and E_PCL within ENERGY_TOLERANCE). The
fresh values are simulated once (fixture `gate`, two ngspice runs at a time) and written to
build/resim/arcs.md; each damaged Liberty copy (tests/faults.py) is compared with those same
values: it must fail the damaged cell, by name, while every other cell passes. The fail-closed
cases (a cell or arc the Liberty lacks, a deck ngspice refuses, a measure with no crossing, an
unreadable Liberty, a missing file) each give one line naming the cell, corner and arc."""
from __future__ import annotations

import shutil
from collections import Counter
from pathlib import Path

import pytest

import faults
from cellaudit import library, oppoints
from cellaudit.char import liberty_run, resim
from cellaudit.char.corners import LIBERTY_CORNERS
from cellaudit.tech import ROOT
from cellaudit.views.liberty_read import tables

LIB_DIR = ROOT / "lib"
LEF = LIB_DIR / "splitclock_sc12t.lef"
BUILD = ROOT / "build"
TABLE = BUILD / "resim" / "arcs.md"


@pytest.fixture(scope="module")
def gate():
    """Every pick simulated afresh against the committed Liberty; the table under build/."""
    res = resim.run(BUILD, LIB_DIR, LEF, jobs=2)
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text(resim.table_md(res, "pytest tests/test_resim.py (fixture gate)"))
    return res


def _pick(gate, short: str) -> resim.Pick:
    return next(p for p in gate.picks if p.short == short)


def _damaged_dir(tmp_path: Path, corner: str, text: str) -> Path:
    """A lib dir: the damaged Liberty at `corner`, the committed ones elsewhere."""
    d = tmp_path / "lib"
    d.mkdir()
    for c in LIBERTY_CORNERS:
        src = resim.lib_path(LIB_DIR, c)
        if c == corner:
            (d / src.name).write_text(text)
        else:
            (d / src.name).symlink_to(src)
    shutil.copy(LEF, d / LEF.name)
    return d


def _failing_cells(gate, lib_dir: Path) -> dict[str, list[str]]:
    rows = resim.check(gate.picks, lib_dir, gate.fresh)
    out: dict = {}
    for line in resim.failures(rows):
        out.setdefault(line.split(":", 1)[0], []).append(line)
    return out


# ---------------------------------------------------------------- the rule

def test_the_rule_picks_every_cell_with_timing_groups_once():
    ps = resim.picks()
    assert ps == resim.picks()                                   # no draw
    names = [p.cell for p in ps]
    assert names == sorted(names) and len(set(names)) == len(names)
    typical = tables(resim.lib_path(LIB_DIR, oppoints.typical().name))
    assert set(names) == {c for c, arcs in typical.items() if arcs}
    assert len(ps) == 89


def test_every_shipped_corner_is_used_by_at_least_ten_cells():
    count = Counter(p.corner for p in resim.picks())
    assert set(count) == set(LIBERTY_CORNERS)
    assert min(count.values()) >= 10, count


def test_each_point_is_off_the_first_row_and_column():
    for p in resim.picks():
        assert p.j >= 1, p
        assert p.i >= 1 or p.kind == "dscrl", p                 # a DSCRL table has one slew


def test_registers_latch_and_clock_gate_pick_their_clock_to_output_arc():
    seq = [p for p in resim.picks() if p.kind == "seq"]
    assert len(seq) == 10
    for p in seq:
        cell = library.discover(p.short)[0]
        assert p.related == cell.spec["sequential"]["clock"], p
        want = "combinational" if cell.spec["sequential"]["type"] == "icg" else "rising_edge"
        assert {t for _, t in p.types} == {want}, p


def test_a_dscrl_pick_takes_the_rise_from_rising_edge_and_the_fall_from_falling_edge():
    for p in (p for p in resim.picks() if p.kind == "dscrl"):
        assert p.related == "PCL" and p.out in ("X", "X_N")
        assert dict(p.types) == {"cell_rise": "rising_edge", "rise_transition": "rising_edge",
                                 "cell_fall": "falling_edge", "fall_transition": "falling_edge"}


# ---------------------------------------------------------------- the reader: no group dropped

def test_every_when_group_is_kept_by_its_own_key():
    """xor2_1's X from A: one timing group when B, one when !B, different tables; both kept."""
    arcs = tables(resim.lib_path(LIB_DIR, oppoints.typical().name))["splitclock_sc12t__xor2_1"]
    b, nb = arcs[("X", "A", "B", "combinational")], arcs[("X", "A", "!B", "combinational")]
    assert b["cell_fall"]["values"] != nb["cell_fall"]["values"]
    assert sum(1 for k in arcs if k[:2] == ("X", "A")) == 2


def test_two_groups_with_one_key_and_a_group_without_related_pin_are_refused(tmp_path):
    from cellaudit.errors import CellAuditError
    lib = resim.lib_path(LIB_DIR, oppoints.typical().name)
    full = "splitclock_sc12t__xor2_1"
    text = lib.read_text()
    twice = tmp_path / "twice.lib"
    twice.write_text(faults.rewhen_arc(text, full, ("X", "A", "B", "combinational"), "!B"))
    with pytest.raises(CellAuditError, match=f"cell {full}: pin X: timing A combinational when !B: two timing groups"):
        tables(twice)
    bare = tmp_path / "bare.lib"
    bare.write_text(faults.drop_related_pin(text, full, ("X", "A", "B", "combinational")))
    with pytest.raises(CellAuditError, match=f"cell {full}: pin X: a timing group without related_pin"):
        tables(bare)


def test_a_liberty_cut_short_is_refused(tmp_path):
    from cellaudit.errors import CellAuditError
    text = resim.lib_path(LIB_DIR, oppoints.typical().name).read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(CellAuditError, match="ends inside a group"):
        tables(cut)


# ---------------------------------------------------------------- the gate on the committed Liberty

def test_every_cell_resimulates_within_the_tolerance(gate):
    assert not gate.failures, "\n".join(gate.failures)
    assert len({r.pick.cell for r in gate.rows}) == 89
    kinds = Counter(r.kind for r in gate.rows)
    assert kinds == {**{k: 89 for k in resim.KINDS}, "E_PCH": 14, "E_PCL": 14}, kinds
    assert TABLE.is_file()


def test_the_table_reports_the_largest_deviation_each_side():
    """table_md's largest deviation on each side, on unequal rows in both orders."""
    p = resim.picks()[0]
    a = resim.Row(p, "cell_rise", 1.0, 1.02, 0.02, slew=0.04, load=0.01)
    b = resim.Row(p, "cell_fall", 1.0, 1.05, 0.05, slew=0.04, load=0.01)
    c = resim.Row(p, "rise_transition", 1.0, 0.97, 0.03, slew=0.04, load=0.01)
    d = resim.Row(p, "fall_transition", 1.0, 0.99, 0.01, slew=0.04, load=0.01)
    for rows in ([a, b, c, d], [d, c, b, a]):
        md = resim.table_md(resim.Result([p], {}, rows), "test")
        assert "fresh above the table: 0.05000 " in md and "fresh below the table: 0.03000 " in md, md


# ---------------------------------------------------------------- damaged copies (the same fresh values)

DAMAGED = ("inv_1", "dfxtp_1", "dscrl_buf")      # a combinational, a register and a DSCRL cell


@pytest.mark.parametrize("short", DAMAGED)
@pytest.mark.parametrize("side", ("below", "above"))
@pytest.mark.parametrize("deviation, caught", ((0.105, True), (0.095, False)))
def test_a_delay_table_scaled_just_past_the_tolerance_is_caught(gate, tmp_path, short, side,
                                                                 deviation, caught):
    """cell_rise of the picked arc scaled so that the table sits `deviation` (of itself) below or
    above the fresh value: 0.105 fails that cell alone, 0.095 passes."""
    p = _pick(gate, short)
    fresh = gate.fresh[p.cell].values["cell_rise"]
    now = tables(resim.lib_path(LIB_DIR, p.corner))[p.cell][p.key("cell_rise")]["cell_rise"]["values"][p.i][p.j]
    want = fresh / (1 + deviation) if side == "below" else fresh / (1 - deviation)
    text = faults.scale_arc_table(resim.lib_path(LIB_DIR, p.corner).read_text(), p.cell,
                                  p.key("cell_rise"), "cell_rise", want / now)
    failing = _failing_cells(gate, _damaged_dir(tmp_path, p.corner, text))
    if caught:
        assert list(failing) == [short], failing
        assert "cell_rise" in failing[short][0] and f"corner {p.corner}" in failing[short][0]
    else:
        assert failing == {}, failing


def test_rise_and_fall_exchanged_are_caught(gate, tmp_path):
    """cell_rise and cell_fall exchanged on the picked arc whose two delays differ most (by more
    than 25 %)."""
    p = max((p for p in gate.picks if p.kind == "static"),
            key=lambda p: max(gate.fresh[p.cell].values["cell_rise"] / gate.fresh[p.cell].values["cell_fall"],
                              gate.fresh[p.cell].values["cell_fall"] / gate.fresh[p.cell].values["cell_rise"]))
    v = gate.fresh[p.cell].values
    assert max(v["cell_rise"], v["cell_fall"]) > 1.25 * min(v["cell_rise"], v["cell_fall"])
    text = faults.swap_rise_fall(resim.lib_path(LIB_DIR, p.corner).read_text(), p.cell, p.key("cell_rise"))
    failing = _failing_cells(gate, _damaged_dir(tmp_path, p.corner, text))
    assert list(failing) == [p.short], failing
    assert {line.split(": ")[3].split()[0] for line in failing[p.short]} == {"cell_rise", "cell_fall"}


def test_a_register_arc_retyped_falling_edge_is_caught(gate, tmp_path):
    p = _pick(gate, "dfxtp_1")
    text = faults.retype_arc(resim.lib_path(LIB_DIR, p.corner).read_text(), p.cell,
                             p.key("cell_rise"), "falling_edge")
    failing = _failing_cells(gate, _damaged_dir(tmp_path, p.corner, text))
    assert list(failing) == ["dfxtp_1"], failing
    assert "no timing group (Q, CLK, None, rising_edge)" in failing["dfxtp_1"][0]


@pytest.mark.parametrize("side", ("below", "above"))
@pytest.mark.parametrize("deviation, caught", ((0.0105, True), (0.0095, False)))
def test_a_dscrl_energy_just_past_its_tolerance_is_caught(gate, tmp_path, side, deviation, caught):
    """dscrl_buf_1's E_PCL at the picked load set `deviation` (of itself) below or above the fresh
    value: 0.0105 fails that cell alone, 0.0095 passes."""
    from cellaudit.char import dscrl_lib
    p = _pick(gate, "dscrl_buf")
    path = resim.lib_path(LIB_DIR, p.corner)
    fresh = gate.fresh[p.cell].values["E_PCL"]
    e = dscrl_lib.energy_table(path, p.cell, "PCL")
    now = e["values"][0][e["index_2"].index(gate.fresh[p.cell].load)]
    want = fresh / (1 + deviation) if side == "below" else fresh / (1 - deviation)
    text = faults.scale_pin_energy(path.read_text(), p.cell, "PCL", p.j, want / now)
    failing = _failing_cells(gate, _damaged_dir(tmp_path, p.corner, text))
    if caught:
        assert list(failing) == ["dscrl_buf"] and len(failing["dscrl_buf"]) == 1, failing
        assert "E_PCL" in failing["dscrl_buf"][0]
    else:
        assert failing == {}, failing


def test_a_halved_dscrl_energy_is_caught(gate, tmp_path):
    p = _pick(gate, "dscrl_buf")
    text = faults.scale_pin_energy(resim.lib_path(LIB_DIR, p.corner).read_text(), p.cell, "PCL", p.j, 0.5)
    failing = _failing_cells(gate, _damaged_dir(tmp_path, p.corner, text))
    assert list(failing) == ["dscrl_buf"], failing
    assert len(failing["dscrl_buf"]) == 1 and "E_PCL" in failing["dscrl_buf"][0]


def test_a_moved_slew_axis_is_caught(gate, tmp_path):
    """The table's slew at the point is not the one simulated: the point moved, not a value."""
    p = _pick(gate, "inv_1")
    text = faults.shift_slew_axis(resim.lib_path(LIB_DIR, p.corner).read_text(), p.cell,
                                  p.key("cell_rise"), p.i, 1.01)
    failing = _failing_cells(gate, _damaged_dir(tmp_path, p.corner, text))
    assert list(failing) == ["inv_1"], failing
    assert "the table's point is" in failing["inv_1"][0]


# ---------------------------------------------------------------- fail closed

def test_a_lef_cell_missing_from_the_liberty_fails(gate, tmp_path):
    p = _pick(gate, "nand2_1")
    text = faults.drop_cell(resim.lib_path(LIB_DIR, p.corner).read_text(), p.cell)
    d = _damaged_dir(tmp_path, p.corner, text)
    assert list(_failing_cells(gate, d)) == ["nand2_1"]
    lines = resim.lef_faults(d / LEF.name, d)
    assert len(lines) == 1 and lines[0].startswith(f"{p.cell}: corner {p.corner}: in "), lines


def test_a_liberty_that_does_not_parse_fails_every_pick_of_its_corner(gate, tmp_path):
    corner = oppoints.typical().name
    text = resim.lib_path(LIB_DIR, corner).read_text()
    failing = _failing_cells(gate, _damaged_dir(tmp_path, corner, text[:len(text) // 2]))
    assert set(failing) == {p.short for p in gate.picks if p.corner == corner}


def _with_netlist(monkeypatch, tmp_path, short: str, damage) -> None:
    """resim's extraction of `short` replaced by a damaged copy of its RC netlist."""
    real = liberty_run.extract_rc

    def damaged(cell, build):
        rc = real(cell, build)
        if cell.name != short:
            return rc
        out = tmp_path / rc.name
        out.write_text(damage(rc.read_text(), cell.full_name))
        return out
    monkeypatch.setattr(resim.liberty_run, "extract_rc", damaged)


def test_a_deck_ngspice_refuses_fails_with_one_line(gate, tmp_path, monkeypatch):
    p = _pick(gate, "inv_1")
    _with_netlist(monkeypatch, tmp_path, "inv_1", lambda text, full: faults.garble_device(text))
    fresh = resim.simulate_all([p], LIB_DIR, BUILD, jobs=1)
    line = fresh[p.cell]
    assert isinstance(line, str) and line.startswith(f"inv_1: corner {p.corner}: arc A->Y"), line
    assert "ngspice: Error: unknown subckt" in line, line         # ngspice ran and refused it
    assert resim.failures(resim.check([p], LIB_DIR, fresh)) == [line]


def test_a_measure_that_never_triggers_fails_with_one_line(gate, tmp_path, monkeypatch):
    p = _pick(gate, "inv_1")
    _with_netlist(monkeypatch, tmp_path, "inv_1", lambda text, full: faults.tie_input_low(text, "A"))
    fresh = resim.simulate_all([p], LIB_DIR, BUILD, jobs=1)
    line = fresh[p.cell]
    assert isinstance(line, str) and line.startswith(f"inv_1: corner {p.corner}: arc A->Y"), line
    assert "found no value" in line, line


def test_the_command_refuses_a_missing_liberty_with_one_line(tmp_path):
    import subprocess
    import sys
    d = tmp_path / "lib"
    d.mkdir()
    shutil.copy(LEF, d / LEF.name)
    proc = subprocess.run([sys.executable, "-m", "cellaudit.cli", "resim", "--build", str(tmp_path / "b"),
                           "--lib-dir", str(d)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    lines = [l for l in proc.stderr.splitlines() if l.strip()]
    assert proc.returncode == 2 and len(lines) == 1, proc.stderr
    assert lines[0].startswith("cellaudit resim: error: ") and ".lib: missing" in lines[0], lines
    assert not (tmp_path / "b").exists()
