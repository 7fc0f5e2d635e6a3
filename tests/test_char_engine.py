"""The characterisation engine and the static characteriser on small inputs: functions parsed
and printed for Liberty, arcs and `when` conditions per sensitisation, the cache (a one-cell
change re-simulates that cell only), bad input named (function, pin, no crossing,
non-convergence), and no half-written Liberty."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from cellaudit.char import boolexpr, engine, liberty_run, static_char
from cellaudit.errors import CellAuditError

INV = """.subckt t_inv A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
"""


def cell(text: str, name: str, fn: dict) -> static_char.CharCell:
    return static_char.from_netlist(f"{name}.spice", name, fn, netlist_text=text)


def _ports(ins, outs):
    return f".subckt x {' '.join(ins + outs)} VPWR VGND VPB VNB\n.ends\n"


@pytest.mark.parametrize("expr", ["~(A & B)", "S ? A1 : A0", "A ^ B ^ CIN", "!((A1&A2) | B1)",
                                  "(A&B) | (A&C) | (B&C)", "A1' + B*C"])
def test_liberty_string_has_the_same_truth_table(expr):
    n = boolexpr.parse(expr, "t")
    back = boolexpr.parse(boolexpr.liberty(n), "t")
    names = sorted(n.names())
    assert [v for _, v in boolexpr.truth(n, names)] == [v for _, v in boolexpr.truth(back, names)]
    assert "?" not in boolexpr.liberty(n) and "~" not in boolexpr.liberty(n)


@pytest.mark.parametrize("bad", ["A & (B", "A &", "A ? B", "A $ B", ""])
def test_unparsable_function_names_cell_and_pin(bad):
    with pytest.raises(CellAuditError, match=r"x pin Y: cannot parse function"):
        boolexpr.parse(bad, "x pin Y")


def test_function_pin_not_in_netlist():
    with pytest.raises(CellAuditError, match=r"t_inv.*names B, not an input port"):
        cell(INV, "t_inv", {"Y": "~(A & B)"})
    with pytest.raises(CellAuditError, match=r"output Z is not a port"):
        cell(INV, "t_inv", {"Z": "~A"})


@pytest.mark.parametrize("fn,ins,outs,want", [
    ({"Y": "~(A&B)"}, ["A", "B"], ["Y"], ["A->Y", "B->Y"]),
    ({"Y": "~((A1&A2)|B1)"}, ["A1", "A2", "B1"], ["Y"],
     ["A1->Y", "A2->Y", "B1->Y when !A1&!A2", "B1->Y when !A1&A2", "B1->Y when A1&!A2"]),
    ({"X": "A^B"}, ["A", "B"], ["X"], ["A->X when !B", "A->X when B", "B->X when !A", "B->X when A"]),
    ({"X": "S ? A1 : A0"}, ["A0", "A1", "S"], ["X"],
     ["A0->X when !A1&!S", "A0->X when A1&!S", "A1->X when !A0&S", "A1->X when A0&S",
      "S->X when !A0&A1", "S->X when A0&!A1"]),
    ({"COUT": "A&B", "SUM": "A^B"}, ["A", "B"], ["COUT", "SUM"],
     ["A->COUT", "B->COUT", "A->SUM when !B", "A->SUM when B", "B->SUM when !A", "B->SUM when A"]),
    ({"HI": "1'b1", "LO": "1'b0"}, [], ["HI", "LO"], []),
])
def test_arcs_per_sensitisation(fn, ins, outs, want):
    c = cell(_ports(ins, outs).replace(".subckt x", ".subckt x"), "x", fn)
    arcs = static_char.arcs_of(c)
    assert [a.label for a in arcs] == want
    for a in arcs:     # the sense follows the function under the arc's side values
        f = boolexpr.parse(fn[a.out])
        env = dict(a.side)
        assert f.eval({**env, a.pin: 1}) != f.eval({**env, a.pin: 0})
        assert a.positive == bool(f.eval({**env, a.pin: 1}))


def test_full_adder_has_eighteen_arcs():
    c = cell(_ports(["A", "B", "CIN"], ["COUT", "SUM"]), "x",
             {"COUT": "(A&B)|(A&CIN)|(B&CIN)", "SUM": "A^B^CIN"})
    arcs = static_char.arcs_of(c)
    assert len(arcs) == 6 + 12 and all(a.when for a in arcs)


def _square(x):
    return {"results": {f"k{x}": x * x}, "cpu": 0.5 + x, "runs": 1}


def test_cache_reruns_only_what_changed(tmp_path):
    """Only items whose key is not cached are submitted; a changed netlist changes one key."""
    cache = engine.Cache(tmp_path)
    jobs = [engine.Job(f"j{x}", _square, (x,), (f"k{x}",)) for x in range(3)]
    with engine.client(workers=1) as c:
        s1 = engine.Stats()
        assert engine.run(jobs, cache=cache, dask_client=c, progress=False, stats=s1) == \
            {"k0": 0, "k1": 1, "k2": 4}
        hit, miss = engine.fetch(["k0", "k1", "k2", "k3"], cache)
        assert hit == {"k0": 0, "k1": 1, "k2": 4} and miss == ["k3"]
    # each cached item keeps the cost of the job that made it: a run served from the cache
    # still sums what its results cost; an item without its cost is counted as such
    s2 = engine.Stats()
    engine.fetch(["k0", "k1", "k2"], cache, s2)
    assert s2.cached == 3 and s2.uncosted == 0 and s2.cached_cpu == pytest.approx(s1.cpu)
    (tmp_path / "k1"[:2] / "k1.cost").unlink()
    s3 = engine.Stats()
    engine.fetch(["k0", "k1", "k2"], cache, s3)
    assert s1.cpu == pytest.approx(4.5) and s3.uncosted == 1 and s3.cached_cpu == pytest.approx(3.0)
    a = cell(INV, "t_inv", {"Y": "~A"})
    b = cell(INV.replace("w=1.0", "w=1.2"), "t_inv", {"Y": "~A"})
    assert static_char.cache_key(a, "tt_025C_1v80") != static_char.cache_key(b, "tt_025C_1v80")
    assert static_char.cache_key(a, "tt_025C_1v80") == static_char.cache_key(
        cell(INV, "t_inv", {"Y": "~A"}), "tt_025C_1v80")
    assert static_char.cache_key(a, "tt_025C_1v80") != static_char.cache_key(a, "ss_100C_1v60")
    items = [(a, "tt_025C_1v80", "ka"), (cell(INV.replace("t_inv", "t_inv2"), "t_inv2", {"Y": "~A"}),
                                        "tt_025C_1v80", "kb")]
    jobs = liberty_run.static_jobs(items[1:], Path(tmp_path))
    assert len(jobs) == 1 and jobs[0].keys == ("kb",)


@pytest.fixture(scope="module")
def ngspice_ok():
    assert shutil.which("ngspice"), "ngspice not on PATH"


def test_no_crossing_names_cell_corner_arc_point(ngspice_ok, tmp_path):
    """Y is held at VGND by a resistor: the function says it follows A, the measure cannot."""
    stuck = INV.replace("t_inv", "t_stuck").replace("XMP Y A VPWR", "XMP nc A VPWR") \
               .replace("XMN Y A VGND", "XMN nc A VGND") + ""
    stuck = stuck.replace(".ends", "R1 Y VGND 100\n.ends")
    c = cell(stuck, "t_stuck", {"Y": "~A"})
    with pytest.raises(CellAuditError, match=r"t_stuck: corner tt_025C_1v80: arc A->Y: "
                                             r"(max_capacitance probe|settling probe|point)"):
        static_char.simulate([c], "tt_025C_1v80", tmp_path, "stuck")


def test_non_convergence_names_the_cell_in_a_batch(ngspice_ok, tmp_path):
    """Two contradicting sources in one cell: ngspice stops; the batch is split and the error
    names that cell (not its healthy batch mate), the corner and where it stopped."""
    bad = ".subckt t_bad A Y VPWR VGND VPB VNB\nV1 Y VGND 0\nV2 Y VGND 1\nR1 A Y 1k\n.ends\n"
    cells = [cell(INV, "t_inv", {"Y": "~A"}), cell(bad, "t_bad", {"Y": "A"})]
    with pytest.raises(static_char.SolverError, match=r"^t_bad: corner tt_025C_1v80: arc\(s\) A->Y: .*ngspice"):
        static_char.simulate(cells, "tt_025C_1v80", tmp_path, "bad")


def test_no_half_written_liberty(tmp_path, monkeypatch):
    """A failure while writing the second corner leaves the first complete, the second's old
    file untouched and no temp file."""
    from cellaudit.views import liberty
    from cellaudit import library
    corners = list(liberty_run.LIBERTY_CORNERS)[:2]
    old = tmp_path / f"splitclock_sc12t__{corners[1]}.lib"
    old.write_text("old\n")
    calls = []

    def fake_library(name, *a, **k):
        calls.append(name)
        if len(calls) == 2:
            raise CellAuditError("writer failed")
        return "library (x) {\n}\n"
    monkeypatch.setattr(liberty, "library", fake_library)
    cells = [c for c in library.discover("tap_1")]
    res = liberty_run.RunResult({c: {} for c in corners}, {c: {} for c in corners}, engine.Stats(), 0)
    with pytest.raises(CellAuditError, match="writer failed"):
        liberty_run.write_libs(cells, res, tmp_path, corners)
    assert (tmp_path / f"splitclock_sc12t__{corners[0]}.lib").read_text() == "library (x) {\n}\n"
    assert old.read_text() == "old\n"
    assert not list(tmp_path.glob("*.tmp*"))
