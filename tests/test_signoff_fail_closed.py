"""Sign-off fails closed: each test removes or garbles one input of the sign-off of our own cells
(inv_1, tap_1, fill_1, their GDS copied from build/gds into tmp) and must see it turn red with one
error line naming the cell and the step, never a 0, a None or an 'ok' read as a pass.

Planted faults: a Magic DRC count that is empty, not a number, missing, or a rule line that does
not parse (a `magic` wrapper on PATH rewriting the real tool's output); a netgen LVS report
without its final result, or no report at all (a `netgen` wrapper); a KLayout deck that writes no
report, a report that is not XML, or an XML file that is no report database (a fake `klayout`),
for one cell and for the sheet of every cell through `cellaudit signoff`; an RC netlist with a
broken line handed to the function test; a function test that did not finish (ngspice silent,
stopped part way, killed by a signal, killed by the timeout); a library cell without its GDS and
a GDS without its cell.yaml."""
from __future__ import annotations

import json
import os
import shutil
from collections import Counter
from argparse import ArgumentParser
from pathlib import Path

import pytest

from cellaudit import library
from cellaudit.char import static_func
from cellaudit.signoff import cli_signoff, runner
from cellaudit.tech import ROOT
from cellaudit.tools import ngspice

BUILT = ROOT / "build" / "gds"
LIB = "splitclock_sc12t"
INV, TAP, FILL = f"{LIB}__inv_1", f"{LIB}__tap_1", f"{LIB}__fill_1"
SHEET = f"{LIB}__taps_sheet"
REAL = {t: shutil.which(t) for t in ("magic", "netgen", "klayout", "ngspice")}


def spec(name: str) -> library.CellSpec:
    (c,) = library.discover(name)
    return c


def gds_dir(tmp_path: Path, names=("inv_1", "tap_1")) -> Path:
    """Our built GDS of `names` (tap_1 always: a cell is checked between taps) in <tmp>/gds."""
    out = tmp_path / "gds"
    out.mkdir(parents=True, exist_ok=True)
    for n in dict.fromkeys((*names, "tap_1")):
        src = BUILT / f"{LIB}__{n}.gds"
        assert src.is_file(), f"{src} missing: the cells are built by `make cells`"
        shutil.copy(src, out / src.name)
    return out


def fake_tool(monkeypatch, tmp_path: Path, name: str, body: str) -> Path:
    """An executable `name` in <tmp>/bin, first on PATH; `{real}` in body is the real tool."""
    bindir = tmp_path / "bin"
    bindir.mkdir(exist_ok=True)
    f = bindir / name
    f.write_text("#!/bin/sh\n" + body.replace("{real}", str(REAL[name])) + "\n")
    f.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    return f


def sign_off(tmp_path: Path, name: str = "inv_1", **kw) -> dict:
    c = spec(name)
    g = gds_dir(tmp_path, (name,))
    return runner.signoff_cell(str(g / f"{c.full_name}.gds"), str(tmp_path / "so"), str(c.folder), **kw)


def one_error(entry: dict, cell: str, step: str, *what: str) -> str:
    """The entry failed with exactly one error line, '<cell>: <step>: ...' holding every `what`."""
    assert entry["ok"] is False, entry
    errors = entry["errors"]
    assert len(errors) == 1, errors
    line = errors[0]
    assert line.startswith(f"{cell}: {step}: "), line
    assert "\n" not in line, line
    for w in what:
        assert w in line, line
    return line


def test_unharmed_inputs_pass(tmp_path):
    """The control of every case below: the same cells, tools and steps sign off clean."""
    for name in ("inv_1", "fill_1"):
        e = sign_off(tmp_path / name, name)
        assert e["ok"] is True and e["errors"] == [], e["errors"]
        assert (e["drc_magic"], e["drc_magic_boxes"], e["drc_klayout"], e["lvs"]) == (0, 0, 0, "match")


# ---- Magic DRC ---------------------------------------------------------------------------------

@pytest.mark.parametrize("sed,what", [
    ("s/^CA_DRC_COUNT .*$/CA_DRC_COUNT /", "magic: no DRC count"),                 # empty count
    ("s/^CA_DRC_COUNT .*$/CA_DRC_COUNT many/", "magic: no DRC count"),             # not a number
    ("/^CA_DRC_COUNT/d", "magic: no DRC count"),                                   # no count line
    ("s/^CA_DONE$/CA_DRC_RULE some\\tli.3\\nCA_DONE/", "magic: unparsed DRC rule line"),
], ids=["empty", "many", "gone", "rule"])
def test_magic_drc_count_not_read_fails_the_cell(tmp_path, monkeypatch, sed, what):
    # the real magic, its DRC marker lines rewritten (extraction output passes unchanged)
    fake_tool(monkeypatch, tmp_path, "magic", f"'{{real}}' \"$@\" | sed -e '{sed}'")
    e = sign_off(tmp_path)
    one_error(e, INV, "drc_magic", what, "log: ")
    assert e["drc_magic"] is None and e["drc_magic_boxes"] is None
    # only the planted fault: the other steps ran and passed
    assert (e["drc_klayout"], e["lvs"], e["rc_function"]) == (0, "match", {"tt": "pass", "ss": "pass"})


# ---- netgen LVS --------------------------------------------------------------------------------

@pytest.mark.parametrize("after,what", [
    # netgen stopped writing before its final result (the inner cell's 'match uniquely' is kept)
    ("sed -i '/Final result/,$d' \"$6\"", "netgen: LVS report has no final result"),
    ("rm -f \"$6\"", "netgen: no LVS report written"),
], ids=["no_final_result", "no_report"])
def test_netgen_report_without_result_fails_the_cell(tmp_path, monkeypatch, after, what):
    # argv: -batch lvs "<layout> <top>" "<schematic> <top>" <setup> <report> -json
    fake_tool(monkeypatch, tmp_path, "netgen", f"'{{real}}' \"$@\"\nrc=$?\n{after}\nexit $rc")
    e = sign_off(tmp_path)
    one_error(e, INV, "lvs", what)
    assert e["lvs"] is None
    assert (e["drc_magic"], e["drc_klayout"], e["rc_function"]) == (0, 0, {"tt": "pass", "ss": "pass"})


def test_netgen_truncated_report_still_looks_like_a_match(tmp_path, monkeypatch):
    """The truncated report of the case above still holds 'Circuits match uniquely' (the cell
    inside the wrapper): only the missing final result may decide."""
    fake_tool(monkeypatch, tmp_path, "netgen",
              "'{real}' \"$@\"\nrc=$?\ncp \"$6\" \"$6.full\"\nsed -i '/Final result/,$d' \"$6\"\nexit $rc")
    e = sign_off(tmp_path, klayout_deck=False)
    report = next((tmp_path / "so").rglob(f"{INV}.lvs.out"))
    assert "Final result" in Path(f"{report}.full").read_text()
    assert "match uniquely" in report.read_text() and "Final result" not in report.read_text()
    assert e["lvs"] is None and not e["ok"]


# ---- KLayout deck ------------------------------------------------------------------------------

# the fake finds the report path in its `-rd report=<path>` argument
_WRITE_REPORT = 'for a in "$@"; do case "$a" in report=*) printf \'%s\' "{text}" > "${{a#report=}}";; esac; done'
NO_REPORT = ("exit 0", "klayout: DRC deck wrote no report")
# XML, but no report database: no items list, no categories (the deck did not run)
NO_ITEMS = (_WRITE_REPORT.format(text="<?xml version=\\\"1.0\\\"?><report-database/>"), "klayout: ")


@pytest.mark.parametrize("body,what", [
    NO_REPORT,
    (_WRITE_REPORT.format(text="<?xml version=\\\"1.0\\\"?><report-database><items><item>"),
     "klayout: report"),                                                          # not XML
    NO_ITEMS,
], ids=["no_report", "not_xml", "no_items"])
def test_klayout_without_report_fails_the_cell(tmp_path, monkeypatch, body, what):
    fake_tool(monkeypatch, tmp_path, "klayout", body)
    e = sign_off(tmp_path)
    one_error(e, INV, "drc_klayout", what)
    assert e["drc_klayout"] is None
    assert (e["drc_magic"], e["lvs"]) == (0, "match")


def cells_folder(tmp_path: Path, names=("inv_1", "tap_1")) -> Path:
    """A cells folder as cells/: copies of our cell folders (cell.yaml and schematic)."""
    out = tmp_path / "cells"
    for n in names:
        shutil.copytree(spec(n).folder, out / n)
    return out


@pytest.mark.parametrize("body,what", [NO_REPORT, NO_ITEMS], ids=["no_report", "no_items"])
def test_klayout_sheet_without_report_fails_sheet_and_every_cell(tmp_path, monkeypatch, capsys, body, what):
    build = tmp_path / "build"
    gds_dir(build)
    cells = cells_folder(tmp_path)
    fake_tool(monkeypatch, tmp_path, "klayout", body)
    ap = ArgumentParser()
    cli_signoff.register(ap.add_subparsers(dest="cmd"))
    args = ap.parse_args(["signoff", "--build", str(build), "--jobs", "2", "--schematics", str(cells)])
    assert args.func(args) == 1
    out = capsys.readouterr().out.splitlines()
    s = json.loads((build / "signoff" / "summary.json").read_text())
    assert s["ok"] is False
    sheet = s["klayout_sheet"]
    assert len(sheet["errors"]) == 1, sheet
    assert sheet["errors"][0].startswith(f"{SHEET}: drc_klayout: {what}"), sheet
    assert "report" not in sheet
    for cell in (INV, TAP):
        e = s["cells"][cell]
        one_error(e, cell, "drc_klayout", "the sheet run failed", what)
        assert e["drc_klayout"] is None
        assert (e["drc_magic"], e["lvs"]) == (0, "match")      # the rest of the cell ran
        assert any(l.startswith(f"FAIL {cell}: ") for l in out), out
    assert any(l.startswith("FAIL KLayout deck on the sheet of every cell") for l in out), out
    assert not any(l.startswith("ok") and ("sheet" in l or LIB + "__" in l) for l in out), out
    # the array runs the deck on its own: it fails as well, by its own error
    one_error(s["array"], "array", "drc_klayout", what)


# ---- the RC function test ----------------------------------------------------------------------

def garbled_function_test(monkeypatch, edit):
    """The runner's function test, handed a copy of the extracted RC netlist edited by `edit`."""
    real = static_func.run_cell

    def garbled(s, netlist, work, **k):
        bad = Path(work).parent / "garbled.rc.spice"
        text = Path(netlist).read_text()
        new = edit(text)
        assert new != text, "the edit changed nothing"
        bad.write_text(new)
        return real(s, bad, work, **k)
    monkeypatch.setattr(runner.static_func, "run_cell", garbled)


def _first_line(text: str, prefix: str) -> str:
    return next(l for l in text.splitlines() if l.startswith(prefix))


@pytest.mark.parametrize("edit", [
    lambda t: t.replace(" sky130_fd_pr__nfet_01v8 ", " sky130_fd_pr__nfet_bogus ", 1),  # no such model
    lambda t: t.replace(".ends", "", 1),                                               # subckt not closed
    lambda t: t.replace(_first_line(t, "R"), _first_line(t, "R") + "\nthis is not spice", 1),
    lambda t: t.replace(_first_line(t, "X"), _first_line(t, "X").replace("w=", "w=abc*"), 1),
], ids=["model", "ends", "garbage_line", "bad_value"])
def test_rc_netlist_ngspice_refuses_fails_the_cell(tmp_path, monkeypatch, edit):
    garbled_function_test(monkeypatch, edit)
    e = sign_off(tmp_path)
    one_error(e, INV, "rc_function", "ngspice: ", "log: ")
    assert e["rc_function"] is None
    assert (e["drc_magic"], e["drc_klayout"], e["lvs"]) == (0, 0, "match")


def test_rc_netlist_line_ngspice_ignores_fails_the_cell(tmp_path, monkeypatch):
    """A parasitic resistor line that lost a node: ngspice says "... is not a valid resistor
    instance line, ignored!" and simulates the netlist without it. A deck ngspice did not take
    as written must not pass."""
    def drop_node(t):
        # a resistor in parallel with another one of the same two nodes: the netlist without it
        # still works, so only ngspice's message tells the deck was not taken as written
        rs = [l for l in t.splitlines() if l.startswith("R")]
        pairs = Counter(tuple(l.split()[1:3]) for l in rs)
        line = next(l for l in reversed(rs) if pairs[tuple(l.split()[1:3])] > 1)
        kind, a, _, v = line.split()
        return t.replace(line, f"{kind} {a} {v}", 1)
    garbled_function_test(monkeypatch, drop_node)
    e = sign_off(tmp_path)
    log = next((tmp_path / "so").rglob("func_tt.log")).read_text()
    assert "is not a valid resistor instance line, ignored" in log      # ngspice refused the line
    one_error(e, INV, "rc_function", "ngspice: ")
    assert e["rc_function"] is None


@pytest.mark.parametrize("name", ["inv_1", "fill_1"])   # a logic test and a supply test
@pytest.mark.parametrize("body", [
    "exit 0",                                            # printed nothing
    "echo 'Circuit: partial run'\necho 'v_y_0 = 1.79e+00'\necho 'i(vdd) = 1e-12'\nexit 0",  # stopped part way
    "kill -KILL $$",                                     # killed by a signal
], ids=["silent", "part_way", "killed"])
def test_function_test_not_finished_fails_the_cell(tmp_path, monkeypatch, name, body):
    fake_tool(monkeypatch, tmp_path, "ngspice", body)
    e = sign_off(tmp_path, name, klayout_deck=False)
    one_error(e, spec(name).full_name, "rc_function", "ngspice")
    assert e["rc_function"] is None
    assert (e["drc_magic"], e["lvs"]) == (0, "match")


def test_function_test_killed_by_timeout_fails_the_cell(tmp_path, monkeypatch):
    fake_tool(monkeypatch, tmp_path, "ngspice", "exec sleep 60")
    real = ngspice.run
    monkeypatch.setattr(ngspice, "run", lambda *a, **k: real(*a, **{**k, "timeout": 1.0}))
    e = sign_off(tmp_path, klayout_deck=False)
    one_error(e, INV, "rc_function", "ngspice: timed out after 1 s", "log: ")
    assert e["rc_function"] is None


# ---- library inputs ----------------------------------------------------------------------------

def test_library_cell_without_gds_is_an_error_entry(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    gds_dir(build, ("tap_1",))                         # inv_1 is in the cells folder, not built
    s = runner.run_signoff(build, jobs=2, schematic_dir=cells_folder(tmp_path))
    assert s["ok"] is False
    e = s["cells"][INV]
    one_error(e, INV, "gds", f"{INV}.gds missing")
    assert (e["drc_magic"], e["drc_klayout"], e["lvs"], e["rc_function"]) == (None,) * 4
    assert s["cells"][TAP]["ok"] is True, s["cells"][TAP]["errors"]     # the others go on
    on_disk = json.loads((build / "signoff" / "summary.json").read_text())
    assert on_disk["ok"] is False and on_disk["cells"][INV]["ok"] is False


def test_gds_without_cell_yaml_is_an_error_entry(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    gds_dir(build, ("inv_1", "tap_1"))
    cells = cells_folder(tmp_path)
    (cells / "inv_1" / "cell.yaml").unlink()           # the schematic stays, the description goes
    s = runner.run_signoff(build, jobs=2, schematic_dir=cells)
    assert s["ok"] is False
    e = s["cells"][INV]
    one_error(e, INV, "cell.yaml", "no cell folder")
    assert (e["drc_magic"], e["drc_klayout"], e["lvs"], e["rc_function"]) == (None,) * 4
    assert s["cells"][TAP]["ok"] is True, s["cells"][TAP]["errors"]


def test_signoff_cell_without_cell_yaml_fails_the_cell(tmp_path):
    g = gds_dir(tmp_path)
    folder = cells_folder(tmp_path, ("inv_1",)) / "inv_1"
    (folder / "cell.yaml").unlink()
    e = runner.signoff_cell(str(g / f"{INV}.gds"), str(tmp_path / "so"), str(folder), klayout_deck=False)
    one_error(e, INV, "cell.yaml", "cell.yaml missing")
    assert e["drc_magic"] == 0                          # the DRC ran; no LVS without the spec
    assert (e["lvs"], e["rc_function"]) == (None, None)
