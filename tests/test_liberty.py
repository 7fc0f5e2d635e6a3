"""Liberty views: OpenSTA reads every shipped corner; every committed cell was made from the
current inputs (its input key); a sample of cells, one of each way a cell is characterised,
equals a fresh characterisation (damaged copies: a leakage x10, a halved delay, a halved setup are
caught); a Dask scheduler in a second process gives the same tables as the local cluster; yosys
maps a design onto our cells and OpenSTA times every path of it.

The fresh characterisation is the session's one run (conftest.py liberty_session, made in the
background: tests/liberty_session.py), without the cache under build/char/cache: every table of
the sample is simulated again, in the batches `make liberty` uses, together with every DSCRL cell
at the typical corner (so the sample's DSCRL cells there are simulated once)."""
from __future__ import annotations

import dataclasses
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from cellaudit import library
from cellaudit.char import liberty_run
from cellaudit.char.corners import LIBERTY_CORNERS
from cellaudit.tech import ROOT
from cellaudit.tools import sta, yosys

LIB = "splitclock_sc12t"
LIBS = [ROOT / "lib" / f"{LIB}__{c}.lib" for c in LIBERTY_CORNERS]
BUILD = ROOT / "build"
TT = "tt_025C_1v80"


def _need(*tools):
    missing = [t for t in tools if shutil.which(t) is None]
    assert not missing, f"tool(s) not on PATH: {', '.join(missing)}"


NUM = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def same_liberty(a: str, b: str, rel: float = 1e-3, abs_tol: float = 1e-9) -> str:
    """'' when the texts are equal but for numbers within rel/abs tolerance, else the first
    difference. The same batches on the same extraction give the same numbers (the extraction
    writes its parasitics in one order: signoff/extraction.build_rc; before that an internal
    energy moved by up to 0.6 % between two extractions of one GDS). Magic still moves a parasitic
    by one unit of its 4th digit with the directory it runs in (nand2_2: 0.08547 against 0.08548
    fF, the same GDS), which moved Liberty numbers by up to 1.1e-5 between a fresh clone and the
    committed files: the tolerance is 1e-3."""
    if NUM.split(a) != NUM.split(b):
        return "text differs"
    for x, y in zip(NUM.findall(a), NUM.findall(b)):
        fx, fy = float(x), float(y)
        if abs(fx - fy) > max(abs_tol, rel * max(abs(fx), abs(fy))):
            return f"{x} != {y}"
    return ""


_LEAK = re.compile(r"((?:leakage_power \(\) \{\n(?:\s+when : \"[^\"]*\";\n)?\s+value|cell_leakage_power) : )"
                   r"([-+\d.eE]+)")


LEAK_ABS_NW = 5e-4


def same_cell(a: str, b: str) -> str:
    """same_liberty for one cell group, its leakage values compared within LEAK_ABS_NW (0.5 pW)
    as well: a register's leakage, averaged over a transient window, moves by a few 0.01 pW with
    the extraction (dfrtp_1 at ff_n40C_1v95: 0.0088946 against 0.0089470 nW, a relative 0.6 %),
    far below the simulator's current tolerance (abstol 1 pA, 2 pW at 1.95 V)."""
    la, lb = [float(m.group(2)) for m in _LEAK.finditer(a)], [float(m.group(2)) for m in _LEAK.finditer(b)]
    if len(la) != len(lb):
        return "leakage states differ"
    for x, y in zip(la, lb):
        if abs(x - y) > max(LEAK_ABS_NW, 1e-3 * max(abs(x), abs(y))):
            return f"leakage {x:g} != {y:g}"
    strip = lambda s: _LEAK.sub(lambda m: m.group(1) + "LEAK", s)
    return same_liberty(strip(a), strip(b))


def test_same_liberty_catches_a_changed_number():
    assert same_liberty('values ("0.1, 0.2")', 'values ("0.1, 0.2")') == ""
    assert same_liberty('values ("0.1, 0.2")', 'values ("0.1, 0.1")') != ""
    assert same_liberty('cell (a)', 'cell (b)') != ""


SAMPLE = liberty_run.ci_sample()   # {cell: corners} re-simulated here; every other pair by its input key


def sample_cells():
    cells = {c.name: c for c in liberty_run.liberty_cells(library.discover())}
    missing = [n for n in SAMPLE if n not in cells]
    assert not missing, f"sample cells not in the library: {missing}"
    return [cells[n] for n in SAMPLE]


@pytest.fixture(scope="module")
def regenerated(liberty_session):
    """The sample cells characterised afresh, each at its own corners of CI_SAMPLE (one library a
    corner, holding the cells sampled there), and the run's result."""
    _need("ngspice", "magic")
    made = liberty_session()
    return made["sample"], made["result"]


def test_the_sample_covers_every_corner_and_kind():
    """Every shipped corner is re-simulated for at least two cells, one of them with timing arcs;
    every sample cell at the typical corner."""
    for corner in LIBERTY_CORNERS:
        at = [c for c in sample_cells() if corner in SAMPLE[c.name]]
        assert len(at) >= 2, corner
        assert any(liberty_run.functions_of(c) and "INPUT" in liberty_run.pins_of(c).values()
                   for c in at), corner
    assert all(TT in v for v in SAMPLE.values())


def test_a_sample_that_leaves_a_corner_thin_is_refused(monkeypatch):
    thin = {n: tuple(co for co in v if co != "ff_100C_1v95") for n, v in liberty_run.CI_SAMPLE.items()}
    thin["inv_1"] = thin["inv_1"] + ("ff_100C_1v95",)
    monkeypatch.setattr(liberty_run, "CI_SAMPLE", thin)
    with pytest.raises(liberty_run.CellAuditError, match="ff_100C_1v95 re-simulated for fewer than two"):
        liberty_run.ci_sample()


def cell_text(text: str, cell: str) -> str:
    """One cell group of a Liberty text we wrote (from `  cell (name) {` to its `  }`)."""
    m = re.search(rf"^  cell \({re.escape(cell)}\) \{{\n.*?^  \}}\n", text, re.M | re.S)
    assert m, f"no cell {cell}"
    return m.group(0)


def _pins(cell: str):
    """(pin name, direction, chunk) of each pin group of one cell group we wrote."""
    for chunk in cell.split("\n    pin (")[1:]:
        m = re.match(r"(\w+)\) \{\n\s+direction : (\w+);", chunk)
        if m:
            yield m.group(1), m.group(2), chunk


_LIMIT = re.compile(r"max_transition : ([-+\d.eE]+);")


def dscrl_input_limits(text: str) -> tuple[set, float]:
    """(the max_transition values of every DSCRL input and power-clock pin, the largest DSCRL
    output max_transition) of a Liberty text we wrote."""
    ins, outs = set(), []
    for name in re.findall(r"^  cell \((\S+__dscrl_\S+)\) \{", text, re.M):
        for _, d, chunk in _pins(cell_text(text, name)):
            m = _LIMIT.search(chunk)
            if m:
                (ins.add(float(m.group(1))) if d == "input" else outs.append(float(m.group(1))))
    return ins, max(outs, default=0.0)


def mask_dscrl_input_limits(cell: str) -> str:
    """A DSCRL cell group with its input pins' max_transition masked: that limit is the whole
    library's largest DSCRL output max_transition (a DSCRL output may drive any DSCRL input), not
    the cell's, so a sample of cells cannot make it; test_dscrl_input_limit_is_the_librarys
    checks it on the committed files."""
    out = cell
    for _, d, chunk in _pins(cell):
        if d == "input":
            out = out.replace(chunk, _LIMIT.sub("max_transition : LIBRARY;", chunk, count=1), 1)
    return out


def test_committed_liberty_equals_regenerated(regenerated):
    """Each sample cell's group at each of its corners equals a fresh characterisation; so does
    the library header at the typical corner, where the sample holds a cell of every kind; at the
    other corners every line of the fresh header (operating conditions, the templates its cells
    use) stands in the committed one."""
    out, _ = regenerated
    for lib in LIBS:
        assert lib.is_file(), f"{lib} missing: run make liberty"
        corner = lib.stem.split("__")[-1]
        fresh, committed = (out / lib.name).read_text(), lib.read_text()
        head = lambda s: s[:s.index("  cell (")]
        if corner == TT:
            assert same_liberty(head(fresh), head(committed)) == "", f"{lib.name}: header differs"
        else:
            lines = set(head(committed).splitlines())
            missing = [l for l in head(fresh).splitlines() if l not in lines]
            assert not missing, f"{lib.name}: header lines differ, first {missing[:2]}"
        for c in sample_cells():
            if corner in SAMPLE[c.name]:
                a, b = cell_text(fresh, c.full_name), cell_text(committed, c.full_name)
                if liberty_run.is_dscrl(c):
                    a, b = mask_dscrl_input_limits(a), mask_dscrl_input_limits(b)
                diff = same_cell(a, b)
                assert diff == "", f"{lib.name} {c.name} is stale ({diff}): run make liberty"


def test_dscrl_input_limit_is_the_librarys():
    """Every DSCRL input and power-clock pin of a committed Liberty takes the library's largest
    DSCRL output max_transition. Damaged: one input limit lowered is caught."""
    for lib in LIBS:
        ins, top = dscrl_input_limits(lib.read_text())
        assert top > 0 and ins == {top}, f"{lib.name}: DSCRL input limits {sorted(ins)[:4]} against {top}"
    text = LIBS[0].read_text()
    _, top = dscrl_input_limits(text)
    damaged = text.replace(f"max_transition : {top:g};", f"max_transition : {top / 2:g};", 1)
    ins, _ = dscrl_input_limits(damaged)
    assert ins != {top}


def test_every_committed_cell_was_made_from_the_current_inputs():
    """Every cell of every committed Liberty carries the input key of its GDS, schematic,
    function, corner, characteriser source and tools (liberty_run.input_key); a cell whose
    inputs changed since its tables were made is stale."""
    cells = liberty_run.liberty_cells(library.discover())
    for lib in LIBS:
        corner = lib.stem.split("__")[-1]
        keys = {c.full_name: liberty_run.input_key(c, BUILD, corner) for c in cells}
        stale = liberty_run.stale_cells(lib.read_text(), keys)
        assert not stale, f"{lib.name}: {len(stale)} stale cells, first {stale[:3]}: run make liberty"


def test_a_changed_input_key_is_caught():
    lib = LIBS[0]
    text = lib.read_text()
    cells = liberty_run.liberty_cells(library.discover())
    keys = {c.full_name: liberty_run.input_key(c, BUILD, TT) for c in cells}
    k = keys[f"{LIB}__nand2_1"]
    assert k in text
    assert liberty_run.stale_cells(text.replace(k, "0" * len(k)), keys) == [f"{LIB}__nand2_1"]
    # and the key follows the cell's description: another function, another key
    nand = next(c for c in cells if c.name == "nand2_1")
    other = dataclasses.replace(nand, spec={**nand.spec, "function": {"Y": "~(A | B)"}})
    assert liberty_run.input_key(other, BUILD, TT) != k


def _damage(text: str, cell: str, group: str, scale: float) -> str:
    """The first non-zero number of `group` (e.g. 'leakage_power', 'cell_rise') in `cell`, times
    scale."""
    start = text.index(f"cell ({cell})")
    at = text.index(group, start)
    assert at < text.index("cell (", start + 1), f"no {group} in {cell}"
    key = "value :" if group == "leakage_power" else "values ("
    v = text.index(key, at) + len(key)
    m = NUM.search(text, v)
    while float(m.group(0)) == 0:
        m = NUM.search(text, m.end())
    return text[:m.start()] + f"{float(m.group(0)) * scale:.6g}" + text[m.end():]


@pytest.mark.parametrize("cell,group,scale", [("inv_1", "leakage_power", 10.0), ("inv_1", "cell_rise", 0.5),
                                              ("xor2_1", "leakage_power", 10.0),
                                              ("dfrtp_1", "setup_rising", 0.5)],
                         ids=["inv_leakage_x10", "inv_delay_halved", "xor2_leakage_x10", "dff_setup_halved"])
def test_damaged_copy_is_caught(regenerated, cell, group, scale):
    out, _ = regenerated
    lib = LIBS[0]
    damaged = _damage(lib.read_text(), f"{LIB}__{cell}", group, scale)
    assert damaged != lib.read_text()
    name = f"{LIB}__{cell}"
    assert same_cell(cell_text((out / lib.name).read_text(), name), cell_text(damaged, name)) != ""


CHAIN = """module chain (in, out);
  input in; output out; wire n1, n2;
  splitclock_sc12t__inv_1 u1 (.A(in), .Y(n1));
  splitclock_sc12t__buf_2 u2 (.A(n1), .X(n2));
  splitclock_sc12t__inv_4 u3 (.A(n2), .Y(out));
endmodule
"""


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem.split("__")[-1])
def test_opensta_reads_and_times(tmp_path, lib):
    _need("sta")
    (tmp_path / "chain.v").write_text(CHAIN)
    out = sta.run_script(
        f"read_liberty {lib}\nread_verilog chain.v\nlink_design chain\n"
        "create_clock -name vclk -period 10\nset_input_delay 0 -clock vclk [get_ports in]\n"
        "set_output_delay 0 -clock vclk [get_ports out]\nset_load 0.01 [get_ports out]\n"
        "report_checks -digits 4\n", tmp_path, "chain")
    assert "Warning" not in out and "Error" not in out, out
    m = re.search(r"([\d.]+)\s+data arrival time", out)
    assert m, out
    assert 0.01 < float(m.group(1)) < 10.0


def first_batch():
    """The static cells of the local run's first batch of arcs at the typical corner, grouped by
    the engine's own static_jobs (the remote run then simulates the very same deck)."""
    cells = [c for c in sample_cells()
             if not liberty_run.is_dscrl(c) and liberty_run.functions_of(c)
             and not c.spec.get("sequential")]
    from cellaudit.char import static_char
    pairs = [(c, liberty_run.char_cell(c, liberty_run.extract_rc(c, BUILD).read_text())) for c in cells]
    by_name = {cc.name: c for c, cc in pairs}
    jobs = liberty_run.static_jobs([(cc, TT, "") for _, cc in pairs], BUILD)
    # the first job holding arcs (a batch of arc-less cells, tie and decap, comes first)
    batch = next(j.args[0] for j in jobs if any(static_char.arcs_of(x) for x in j.args[0]))
    out = [by_name[x.name] for x in batch]
    assert out, "no static cell with arcs"
    return out


def _start(argv, log: Path):
    return subprocess.Popen(argv, stdout=open(log, "w"), stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL, cwd=log.parent)


def test_remote_dask_scheduler_gives_the_same_tables(regenerated, tmp_path):
    """A scheduler and a worker in other processes on loopback run the first batch of static
    cells at tt; the tables equal the local cluster's (the same batch, so the very same deck)."""
    _, local = regenerated
    dask = Path(sys.executable).with_name("dask")
    assert dask.is_file(), f"{dask} missing (pip install distributed)"
    sched_file = tmp_path / "scheduler.json"
    procs = [_start([str(dask), "scheduler", "--host", "127.0.0.1", "--port", "0",
                     "--no-dashboard", "--scheduler-file", str(sched_file)], tmp_path / "scheduler.log")]
    try:
        t0 = time.monotonic()
        while not sched_file.is_file() and time.monotonic() - t0 < 60:
            time.sleep(0.2)
        assert sched_file.is_file(), (tmp_path / "scheduler.log").read_text()
        procs.append(_start([str(dask), "worker", "--scheduler-file", str(sched_file),
                             "--nworkers", "1", "--nthreads", "1", "--no-dashboard"],
                            tmp_path / "worker.log"))
        import json
        addr = json.loads(sched_file.read_text())["address"]
        assert addr.startswith("tcp://127.0.0.1:")
        cells = first_batch()
        remote = liberty_run.characterise(cells, BUILD, [TT], scheduler=addr, cache_dir=False,
                                          progress=False)
    finally:
        for p in reversed(procs):
            p.terminate()
        for p in procs:
            p.wait(timeout=30)
    assert remote.stats.items > 0 and remote.stats.cached == 0 and remote.stats.runs >= 2
    assert set(remote.static[TT]) == {c.full_name for c in cells}
    import json
    for name, tab in remote.static[TT].items():
        assert same_liberty(json.dumps(tab, sort_keys=True),
                            json.dumps(local.static[TT][name], sort_keys=True)) == "", name


def _logic_cells():
    """Static cells with at least one input and a function: (full name, {out: expr})."""
    out = []
    for c in liberty_run.liberty_cells(library.discover()):
        fn = liberty_run.functions_of(c)
        ins = [p for p, d in liberty_run.pins_of(c).items() if d == "INPUT"]
        if fn and ins and not liberty_run.is_dscrl(c) and not c.spec.get("sequential"):
            out.append((c, fn, ins))
    return out


def test_yosys_maps_onto_our_cells_and_opensta_times_every_path(tmp_path):
    """A design with one output per function our static logic cells implement (so it grows
    with the library: with inv/buf only it is inverters; buffers are wires to synthesis), mapped by yosys
    `abc -liberty` onto our cells only, timed by OpenSTA with every endpoint constrained and
    every output reached through timing arcs."""
    _need("yosys", "sta")
    lib = LIBS[0]
    cells = _logic_cells()
    assert cells, "no static logic cell in the library"
    ins = sorted({p for _, _, i in cells for p in i})
    ports = [f"i_{p.lower()}" for p in ins]
    body, outs = [], []
    for k, (c, fn, _) in enumerate(cells):
        for o, expr in fn.items():
            if re.fullmatch(r"\s*\w+\s*", expr):
                continue          # a buffer's function is a wire to synthesis
            e = re.sub(r"\b([A-Za-z_]\w*)\b", lambda m: f"i_{m.group(1).lower()}", expr)
            outs.append(f"y{k}_{o.lower()}")
            body.append(f"  assign {outs[-1]} = {e};")
    v = [f"module top ({', '.join(ports + outs)});", f"  input {', '.join(ports)};",
         f"  output {', '.join(outs)};", *body, "endmodule"]
    (tmp_path / "top.v").write_text("\n".join(v) + "\n")
    _, used = yosys.map_to_liberty(tmp_path / "top.v", "top", lib, tmp_path, timeout=300)
    assert used and all(u.startswith(f"{LIB}__") for u in used), set(used)
    sdc = ["create_clock -name vclk -period 10"]
    sdc += [f"set_input_delay 0 -clock vclk [get_ports {p}]" for p in ports]
    sdc += [f"set_output_delay 0 -clock vclk [get_ports {o}]" for o in outs]
    sdc += [f"set_load 0.005 [get_ports {o}]" for o in outs]
    script = [f"read_liberty {lib}", "read_verilog mapped.v", "link_design top", *sdc,
              "check_setup -verbose -unconstrained_endpoints -no_clock -loops",
              "puts CHECK_DONE"]
    script += [f"report_checks -to [get_ports {o}] -digits 4" for o in outs]
    out = sta.run_script("\n".join(script) + "\n", tmp_path, "top")
    head = out.split("CHECK_DONE")[0]
    assert "unconstrained" not in head.lower() and "Warning" not in out and "Error" not in out, out
    assert "No paths found" not in out, out
    arrivals = [float(a) for a in re.findall(r"^\s+([\d.]+)\s+data arrival time", out, re.M)]
    assert len(arrivals) == len(outs) and all(a > 0 for a in arrivals), out


def test_a_liberty_rewritten_in_place_is_parsed_again(tmp_path):
    """views/liberty_read.parse keeps trees by content: a file rewritten at the same path (same
    size) gives the new tree, not the kept one."""
    from cellaudit.views.liberty_read import parse
    path = tmp_path / "x.lib"
    path.write_text("library (x) {\n  cell (a) {\n    area : 1;\n  }\n}\n")
    assert parse(path).find("cell", "a")[0].attrs["area"] == "1"
    path.write_text("library (x) {\n  cell (a) {\n    area : 2;\n  }\n}\n")
    assert parse(path).find("cell", "a")[0].attrs["area"] == "2"
    assert parse(path) is parse(path)
