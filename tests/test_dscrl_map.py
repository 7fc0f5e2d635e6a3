"""`cellaudit dscrl-map`: the designs of designs/dscrl_map and designs the mapper
has never seen (random gate-level netlists written here) map with 0 phase problems and 0
self-check mismatches; damaged copies are caught (one gate's rails swapped: self-check; one
buffer removed: phase check); unsupported input is refused with the construct and its line."""
from __future__ import annotations

import json
import random
import re
import shutil

import pytest

from cellaudit import cli as main_cli
from cellaudit.block import lef as lefmod
from cellaudit.dscrl_map import cells, cli, levels, phase, selfcheck
from cellaudit.tech import ROOT

CASES = ROOT / "tests" / "cases" / "dscrl_map"      # the unsupported inputs
DESIGNS_DIR = ROOT / "designs" / "dscrl_map"        # the designs `make dscrl-map` maps
DESIGNS = sorted(p.stem for p in DESIGNS_DIR.glob("*.v"))
MACROS = lefmod.read(cells.CELL_LEF)


@pytest.fixture(scope="session", autouse=True)
def _tools():
    for t in ("yosys", "iverilog", "vvp"):
        if shutil.which(t) is None:
            pytest.fail(f"{t} not on PATH")


@pytest.fixture(scope="session")
def mapped(tmp_path_factory):
    """Every design of designs/dscrl_map mapped once: {name: (Result, out dir)}."""
    base = tmp_path_factory.mktemp("dscrl_map")
    return {d: (cli.map_design([DESIGNS_DIR / f"{d}.v"], d, base / d), base / d) for d in DESIGNS}


def _selfcheck(r, out, verilog=None, **kw):
    return selfcheck.run(r.sources, r.graph, verilog or r.verilog, r.info, out / "selfcheck", **kw)


def test_case_designs_present():
    assert {"adder4", "cmp8", "mul4", "alu4", "parity_gates"} <= set(DESIGNS)


@pytest.mark.parametrize("design", DESIGNS)
def test_case_design_maps_phase_clean_and_equal(mapped, design):
    r, out = mapped[design]
    assert cli.phase_problems(r) == []
    n, bad = _selfcheck(r, out)
    n_in = len(r.info["inputs"])
    assert n == (2 ** n_in if n_in <= selfcheck.EXHAUSTIVE_MAX else selfcheck.RANDOM_VECTORS)
    assert bad == 0
    # our cells only, every instance a DSCRL cell on PCH1/PCL1 or PCH2/PCL2
    text = r.verilog.read_text()
    for cell in re.findall(r"^\s+(\S+)\s+l\d+_\w+\s*\(", text, re.M):
        assert cell in MACROS and MACROS[cell].is_dscrl, cell


def test_adder4_json_as_specified(mapped):
    r, out = mapped["adder4"]
    j = json.loads((out / "adder4_dscrl.json").read_text())
    assert set(j) == {"top", "latency_phases", "inputs", "outputs", "input_phase", "cells", "levels",
                      "buffers"}
    assert j["top"] == "adder4" and j["input_phase"] == "1"
    assert j["inputs"]["a_0"] == ["a_0", "a_0_N"] and j["inputs"]["cin"] == ["cin", "cin_N"]
    assert list(j["outputs"]) == ["s_0", "s_1", "s_2", "s_3", "cout"]
    # the ripple adder: carry one level a bit, 4 levels, as the hand-made block had
    assert j["levels"] == j["latency_phases"] == 4
    assert j["cells"] == {"dscrl_buf_1": 18, "dscrl_maj3_1": 4, "dscrl_xor2_1": 8}
    assert j["buffers"] == 18
    v = (out / "adder4_dscrl.v").read_text()
    ports = re.search(r"module adder4 \((.*?)\);", v, re.S).group(1)
    assert re.findall(r"input (PC[HL][12])", ports) == ["PCH1", "PCL1", "PCH2", "PCL2"]
    assert "output cout_N" in ports and "input b_3_N" in ports


# --- designs the mapper has never seen ---------------------------------------------------

PRIMS = ("and", "or", "nand", "nor", "xor", "xnor", "not", "buf")


def random_netlist(seed: int, n_in: int, n_gates: int, n_out: int) -> str:
    """A random DAG of Verilog primitives (1-3 inputs each) over n_in inputs."""
    rng = random.Random(seed)
    sigs = [f"i[{k}]" for k in range(n_in)]
    body = []
    for g in range(n_gates):
        kind = rng.choice(PRIMS)
        k = 1 if kind in ("not", "buf") else rng.choice((2, 2, 3))
        ins = [rng.choice(sigs[-12:] if rng.random() < 0.7 else sigs) for _ in range(k)]
        body.append(f"    {kind} g{g} (w{g}, {', '.join(ins)});")
        sigs.append(f"w{g}")
    outs = rng.sample(sigs[n_in:], n_out)
    return (f"module rnd{seed} (input [{n_in - 1}:0] i, output [{n_out - 1}:0] o);\n"
            + "".join(f"    wire w{g};\n" for g in range(n_gates)) + "\n".join(body) + "\n"
            + "".join(f"    assign o[{k}] = {s};\n" for k, s in enumerate(outs)) + "endmodule\n")


@pytest.mark.parametrize("seed,n_in,n_gates,n_out", [(1, 6, 25, 4), (2, 12, 60, 6), (3, 22, 80, 8)])
def test_unseen_random_netlists(tmp_path, seed, n_in, n_gates, n_out):
    src = tmp_path / f"rnd{seed}.v"
    src.write_text(random_netlist(seed, n_in, n_gates, n_out))
    r = cli.map_design([src], f"rnd{seed}", tmp_path / "out")
    assert cli.phase_problems(r) == []
    n, bad = _selfcheck(r, tmp_path / "out")
    assert n == (2 ** n_in if n_in <= 16 else selfcheck.RANDOM_VECTORS) and bad == 0


def test_constants_repeated_and_passed_through_outputs(tmp_path):
    """Constant outputs (xor2 of an input with itself), an input straight to two outputs, an
    output that is another's complement: each output gets its own level-L instance."""
    src = tmp_path / "odd.v"
    src.write_text("module odd (input a, input b, output one, output zero, output y, output z, output w, "
                   "output [1:0] q);\n  assign one = 1'b1;\n  assign zero = a & ~a;\n  assign y = a;\n"
                   "  assign z = a;\n  assign w = ~a;\n  assign q = {a ^ b, ~(a ^ b)};\nendmodule\n")
    r = cli.map_design([src], "odd", tmp_path / "out")
    assert cli.phase_problems(r) == []
    assert _selfcheck(r, tmp_path / "out") == (4, 0)
    drivers = re.findall(r"\.X\((\w+)\), \.X_N\((\w+)\)", r.verilog.read_text())
    outs = [x for pair in drivers for x in pair if not x.startswith("dscrl_n")]
    assert len(outs) == len(set(outs)) == 2 * 7


def test_input_phase_2(tmp_path):
    r = cli.map_design([DESIGNS_DIR / "adder4.v"], "adder4", tmp_path / "p2", input_phase=2)
    assert r.info["input_phase"] == "2"
    assert cli.phase_problems(r) == []
    assert _selfcheck(r, tmp_path / "p2") == (512, 0)
    # read as if the input phase were 1, every first-level cell is wrong
    probs = phase.check(r.verilog.read_text(), MACROS, 1)
    assert any("primary input" in p for p in probs)


# --- fan-out sizing ------------------------------------------------------------------------

FAN = "module fan (input a, input b, input [{n}:0] c, output [{n}:0] y);\n  assign y = {{{m}{{a & b}}}} ^ c;\nendmodule\n"


@pytest.mark.parametrize("n,want", [(8, {"dscrl_and2_1": 1}), (30, {"dscrl_and2_2": 1}), (60, {"dscrl_and2_2": 2})])
def test_fanout_sizing(tmp_path, n, want):
    """One AND2 driving n XOR2 inputs: drive 1, drive 2, then two drive-2 copies sharing the load."""
    src = tmp_path / "fan.v"
    src.write_text(FAN.format(n=n - 1, m=n))
    r = cli.map_design([src], "fan", tmp_path / "out")
    assert {k: v for k, v in r.info["cells"].items() if "and2" in k} == want
    assert cli.phase_problems(r) == []
    assert _selfcheck(r, tmp_path / "out", n_random=500)[1] == 0


def test_overload_check_catches_undersized_driver(tmp_path):
    from cellaudit.dscrl_map import frontend
    gates = cells.choose(cells.gate_set())
    src = tmp_path / "fan.v"
    src.write_text(FAN.format(n=29, m=30))
    g = frontend.read_design([src], "fan", tmp_path / "w", gates)
    m = levels.build(g, gates, 0.01)
    assert levels.overloads(m, 0.01) == []
    big = next(i for i in m.insts.values() if i.function == "AND2")
    big.variant = gates["AND2"][0]          # back to drive 1
    bad = levels.overloads(m, 0.01)
    assert len(bad) == 1 and "dscrl_and2_1" in bad[0]


# --- damaged copies ------------------------------------------------------------------------

def test_gate_rails_swapped_fails_selfcheck(mapped, tmp_path):
    r, out = mapped["adder4"]
    v = r.verilog.read_text()
    line = next(l for l in v.splitlines() if "dscrl_xor2" in l and " l2_" in l)
    x, xn = re.search(r"\.X\((\w+)\), \.X_N\((\w+)\)", line).groups()
    bad = tmp_path / "adder4_dscrl.v"
    bad.write_text(v.replace(line, line.replace(f".X({x}), .X_N({xn})", f".X({xn}), .X_N({x})")))
    assert cli.phase.check(bad.read_text(), MACROS) == []       # phases untouched
    n, mism = _selfcheck(r, tmp_path, verilog=bad)
    assert n == 512 and mism > 0


def test_buffer_removed_fails_phase_check(mapped):
    r, _ = mapped["adder4"]
    v = r.verilog.read_text()
    line = next(l for l in v.splitlines() if "dscrl_buf_1" in l and " l2_" in l)
    a, an = re.search(r"\.A\((\w+)\), \.A_N\((\w+)\)", line).groups()
    x, xn = re.search(r"\.X\((\w+)\), \.X_N\((\w+)\)", line).groups()
    bad = v.replace(line + "\n", "")
    bad = re.sub(rf"\(({x})\)", f"({a})", bad)
    bad = re.sub(rf"\(({xn})\)", f"({an})", bad)
    probs = phase.check(bad, MACROS)
    assert probs and any("both on phase" in p for p in probs), probs
    assert any("level(s) short" in p for p in probs), probs


def test_phase_check_other_damage(mapped):
    r, _ = mapped["adder4"]
    v = r.verilog.read_text()
    line = next(l for l in v.splitlines() if " l3_" in l)
    probs = phase.check(v.replace(line, line.replace(".PCL(PCL1)", ".PCL(PCL2)")), MACROS)
    assert any("are not one phase" in p for p in probs)
    moved = phase.check(v.replace(line, line.replace(".PCH(PCH1), .PCL(PCL1)", ".PCH(PCH2), .PCL(PCL2)")), MACROS)
    assert any("both on phase 2" in p for p in moved)


# --- refused input -------------------------------------------------------------------------

@pytest.mark.parametrize("case,what,line", [
    ("latch", "latch", 3), ("dff", "flip-flop", 3), ("tristate", "tri-state", 3),
    ("bufif", "tri-state", 3), ("xconst", "x constant", 3), ("loop", "combinational loop", 4),
    ("inout", "inout port", 2)])
def test_unsupported_refused(tmp_path, capsys, case, what, line):
    rc = main_cli.main(["dscrl-map", str(CASES / "unsupported" / f"{case}.v"), "--top", "bad",
                        "--out", str(tmp_path)])
    err = capsys.readouterr().err.strip().splitlines()
    assert rc == 2 and len(err) == 1
    assert f"{case}.v:{line}:" in err[0] and what in err[0], err[0]
    assert not list(tmp_path.glob("*_dscrl.*"))


def test_bad_input_one_line(tmp_path, capsys):
    src = tmp_path / "syntax.v"
    src.write_text("module s (input a, output y);\n  assign y = a &;\nendmodule\n")
    assert main_cli.main(["dscrl-map", str(src), "--top", "s", "--out", str(tmp_path)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "syntax.v" in err[0] and "yosys" in err[0]
    assert main_cli.main(["dscrl-map", str(tmp_path / "none.v"), "--top", "s", "--out", str(tmp_path)]) == 2
    assert "design file missing" in capsys.readouterr().err


def test_cli_prints_and_exits(tmp_path, capsys):
    rc = main_cli.main(["dscrl-map", str(DESIGNS_DIR / "parity_gates.v"), "--top", "parity_gates", "--out", str(tmp_path)])
    out = capsys.readouterr().out
    assert rc == 0 and "256 vectors, 0 mismatches" in out and "phase check: 0 problems" in out
    assert (tmp_path / "parity_gates_dscrl.v").is_file() and (tmp_path / "parity_gates_dscrl.json").is_file()


def test_gate_set_from_the_library():
    gs = cells.gate_set()
    fn = {v.cell.split("__")[1]: v for v in gs}
    assert fn["dscrl_mux2_1"].function == "MUX2" and fn["dscrl_mux2_1"].pins == {"A": "A0", "B": "A1", "S": "S"}
    assert fn["dscrl_and2_2"].drive == 2 and fn["dscrl_or2_lvt_1"].lvt
    assert fn["dscrl_and2_2"].max_load > 1.5 * fn["dscrl_and2_1"].max_load
    assert cells.match(["A", "B"], {(False, False): True, (False, True): True, (True, False): True,
                                    (True, True): False}) is None        # NAND: not a cell function
    ch = cells.choose(gs, lvt=True)
    assert ch["AND2"][0].cell.endswith("dscrl_and2_lvt_1") and ch["AND2"][-1].drive == 2
