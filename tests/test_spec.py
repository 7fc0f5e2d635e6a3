"""docs/spec.md holds the flows: every value a flow, a bench or a gate uses that the document
states (SDC periods and I/O delays, derates, limits, tolerances, corner <-> RC pairs, the template)
equals the document's; a copy of the tree with one such value changed is caught and named."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cellaudit import spec
from cellaudit.errors import CellAuditError
from cellaudit.tech import ROOT


@pytest.fixture(scope="module")
def document() -> spec.Spec:
    return spec.load()


def held_files(document: spec.Spec) -> set[str]:
    out = set()
    for r in document.held():
        kind, _, where = r[spec.HELD_BY].partition(":")
        if kind in ("py", "yaml", "tcl", "mk"):
            out.add(where.split(":")[0])
    return out


@pytest.fixture
def tree(tmp_path, document) -> Path:
    """A copy of the files the document's values are held in (and the document itself)."""
    for rel in held_files(document) | {str(spec.PATH)} | {
            str(p.relative_to(ROOT)) for p in (ROOT / "lib").glob("*.lib")}:
        dst = tmp_path / rel
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, dst)
    return tmp_path


def edit(path: Path, old: str, new: str, count: int = 1) -> None:
    text = path.read_text()
    assert text.count(old) >= 1, f"{path}: '{old}' not found: the test's damage no longer applies"
    path.write_text(text.replace(old, new, count))


def test_the_flows_hold_every_value_the_spec_states(document):
    assert spec.differences(document) == []


def test_every_section_has_values_the_flows_hold(document):
    """Not a document of good intentions: each of its sections 1 to 9 has values compared with
    the files the flows read."""
    held = {r.section.split(".")[0] for r in document.held()}
    assert held >= {str(n) for n in range(1, 10)}, sorted(held)


def test_the_cli_checks_the_tree():
    res = subprocess.run([sys.executable, "-m", "cellaudit.cli", "spec"], capture_output=True,
                         text=True, cwd=ROOT)
    assert res.returncode == 0, res.stdout + res.stderr
    assert re.search(r"\d+ held values, 0 differ", res.stdout)


# --- one value changed in a copy of the flows: caught, and only that one is named -------------

def _only(diffs: list[str], *names: str) -> None:
    assert len(diffs) == 1, diffs
    assert all(n in diffs[0] for n in names), diffs


def test_a_changed_period_is_caught(tree):
    edit(tree / "flow/real/gcd.sdc", "set clk_period 12.0", "set clk_period 12.1")
    _only(spec.differences(spec.load(tree), tree), "flow/real/gcd.sdc:clk_period", "12.1")


def test_a_derate_added_to_one_block_is_caught(tree):
    sdc = tree / "flow/real/counter16.sdc"
    sdc.write_text(sdc.read_text() + "set_timing_derate -late 1.05\n")
    _only(spec.differences(spec.load(tree), tree), "flow/real/counter16.sdc:set_timing_derate", "1.05")


def test_a_changed_io_delay_is_caught(tree):
    edit(tree / "flow/real/gcd.sdc", "set clk_io_pct 0.2", "set clk_io_pct 0.25")
    _only(spec.differences(spec.load(tree), tree), "gcd.sdc:clk_io_pct")


def test_a_changed_limit_is_caught(tree):
    edit(tree / "src/cellaudit/char/corners.py", "MAX_TRANSITION_NS = 1.5", "MAX_TRANSITION_NS = 1.51")
    _only(spec.differences(spec.load(tree), tree), "MAX_TRANSITION_NS", "1.51")


def test_a_changed_tolerance_is_caught(tree):
    edit(tree / "src/cellaudit/block/power.py", "TOLERANCE = 0.15", "TOLERANCE = 0.16")
    _only(spec.differences(spec.load(tree), tree), "block/power.py:TOLERANCE", "0.16")


def test_one_corner_timed_with_another_rc_corner_is_caught(tree):
    """One corner of seven changed (max -> nom): named, the six others pass."""
    edit(tree / "tech/sky130/operating_points.yaml", "vdd: 1.60, rc: max, ship: true}\n  ff_n40C",
         "vdd: 1.60, rc: nom, ship: true}\n  ff_n40C")
    _only(spec.differences(spec.load(tree), tree), "ss_100C_1v60", "rc")


def test_a_changed_statement_of_the_document_is_caught(tree):
    """The other side: the flows unchanged, the document's period changed."""
    doc = tree / spec.PATH
    row = spec.load(tree).row(*_gcd_period(spec.load(tree)))
    lines = doc.read_text().splitlines(keepends=True)
    lines[row.line - 1] = lines[row.line - 1].replace("| 12.0 |", "| 11.9 |", 1)
    doc.write_text("".join(lines))
    _only(spec.differences(spec.load(tree), tree), "11.9", "12.0")


def _gcd_period(document: spec.Spec) -> tuple[str, str]:
    for r in document.held():
        if r[spec.HELD_BY] == "tcl:flow/real/gcd.sdc:clk_period":
            return r.section, r.key
    raise AssertionError("the document holds no row for gcd's period")


@pytest.mark.parametrize("factor, caught", [(1 + 2e-9, True), (1 - 2e-9, True),
                                            (1 + 5e-10, False), (1 - 5e-10, False)])
def test_numbers_compare_to_one_part_in_a_billion(factor, caught):
    assert spec.same("12.0", 12.0 * factor) is not caught


def test_lists_compare_item_by_item_and_words_without_case():
    assert spec.same("0.01, 0.05", [0.01, 0.05])
    assert not spec.same("0.01, 0.05", [0.05, 0.01])
    assert not spec.same("0.01, 0.05", [0.01])
    assert spec.same("nom", "NOM") and not spec.same("nom", "max")
    assert spec.same("none", None) and not spec.same("none", 0)


# --- a held-by that names nothing is a difference, never a skip; a bad document is bad input ---

def test_a_removed_constant_is_a_difference(tree):
    edit(tree / "src/cellaudit/block/power.py", "TOLERANCE = 0.15", "TOL = 0.15")
    _only(spec.differences(spec.load(tree), tree), "no module-level TOLERANCE")


def test_a_removed_file_is_a_difference(tree):
    (tree / "flow/real/inv8.sdc").unlink()
    diffs = spec.differences(spec.load(tree), tree)
    assert diffs and all("flow/real/inv8.sdc: missing" in d for d in diffs), diffs


def test_a_garbled_document_is_refused_naming_file_and_line(tree):
    doc = tree / spec.PATH
    lines = doc.read_text().splitlines(keepends=True)
    n = _gcd_period_line(tree)
    lines[n - 1] = lines[n - 1].rstrip("\n").rstrip("|").rsplit("|", 1)[0] + "|\n"
    doc.write_text("".join(lines))
    with pytest.raises(CellAuditError, match=rf"spec\.md:{n}: a row of"):
        spec.load(tree)


def _gcd_period_line(tree: Path) -> int:
    document = spec.load(tree)
    return document.row(*_gcd_period(document)).line


def test_a_key_twice_is_refused(tree):
    doc = tree / spec.PATH
    lines = doc.read_text().splitlines(keepends=True)
    n = _gcd_period_line(tree)
    lines.insert(n, lines[n - 1])
    doc.write_text("".join(lines))
    with pytest.raises(CellAuditError, match=r"twice"):
        spec.load(tree)


def test_an_unknown_held_by_kind_is_refused():
    with pytest.raises(CellAuditError, match="expected one of"):
        spec.resolve("kitfile:x")


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_the_cli_says_one_line_and_exits_2(tree, damage):
    doc = tree / spec.PATH
    if damage == "missing":
        doc.unlink()
    else:
        doc.write_text("## 1 Template\n\n| key | value |\n| key | value |\n")
    res = subprocess.run([sys.executable, "-m", "cellaudit.cli", "spec", "--root", str(tree)],
                         capture_output=True, text=True, cwd=ROOT)
    assert res.returncode == 2, res.stdout + res.stderr
    assert len(res.stderr.strip().splitlines()) == 1 and "spec.md" in res.stderr, res.stderr


# --- every value once; every constraint of the flows' SDC files stated; the Liberty's limits ---

def test_each_value_is_written_once(document):
    seen: dict[str, str] = {}
    twice = []
    for r in document.held():
        where = f"{r.section} {r.key}"
        if r[spec.HELD_BY] in seen:
            twice.append(f"{r[spec.HELD_BY]}: {seen[r[spec.HELD_BY]]} and {where}")
        seen.setdefault(r[spec.HELD_BY], where)
    assert twice == []


# SDC commands whose numbers come only through the variables the document holds
_BY_VARIABLE = ("create_clock", "set_input_delay", "set_output_delay", "current_design")


def unstated_constraints(document: spec.Spec, root: Path) -> list[str]:
    """Every `set` variable and every constraint command of the flows' SDC files that no row of
    the document holds, and every number typed into a command whose values the variables carry."""
    held = {r[spec.HELD_BY] for r in document.held()}
    out = []
    for sdc in sorted((root / "flow").rglob("*.sdc")):
        rel = sdc.relative_to(root).as_posix()
        for n, line in enumerate(sdc.read_text().splitlines(), 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            if words[0] == "set" and len(words) >= 3:
                name = words[1]
                if f"tcl:{rel}:{name}" not in held and not words[2].startswith("["):
                    out.append(f"{rel}:{n}: variable {name}")
            elif words[0] in _BY_VARIABLE:
                if re.search(r"(?<![\w$.])\d+(\.\d+)?(?![\w.])", line.split("#")[0]):
                    out.append(f"{rel}:{n}: a number typed into {words[0]}")
            elif f"tcl:{rel}:{words[0]}" not in held:
                out.append(f"{rel}:{n}: command {words[0]}")
    return out


def test_every_constraint_of_the_flows_is_stated(document):
    assert sorted((ROOT / "flow").rglob("*.sdc")), "no SDC under flow/: the check would be empty"
    assert unstated_constraints(document, ROOT) == []


@pytest.mark.parametrize("line, named", [
    ("set_max_fanout 10 [current_design]\n", "command set_max_fanout"),
    ("set clk_uncertainty 0.1\n", "variable clk_uncertainty"),
    ("create_clock -name v -period 5.0\n", "a number typed into create_clock")])
def test_an_unstated_constraint_is_caught(tree, document, line, named):
    sdc = tree / "flow/real/gcd.sdc"
    sdc.write_text(sdc.read_text() + line)
    for p in ROOT.joinpath("flow").rglob("*.sdc"):
        dst = tree / p.relative_to(ROOT)
        if not dst.exists():
            dst.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(p, dst)
    found = unstated_constraints(document, tree)
    assert len(found) == 1 and named in found[0], found


def liberty_transition_limits(lib: Path, static: set[str]) -> dict[str, set[float]]:
    """{'header': {default_max_transition}, 'static': {every max_transition of a static cell}}."""
    from cellaudit.views import liberty_read
    head = liberty_read.parse(lib)
    return {"header": {float(head.attrs["default_max_transition"])},
            "static": {float(p.attrs["max_transition"]) for c in head.find("cell") if c.args[0] in static
                       for p in c.find("pin") if "max_transition" in p.attrs}}


@pytest.fixture(scope="module")
def static_cells() -> set[str]:
    from cellaudit import library
    return {c.full_name for c in library.discover() if c.cell_kind == "static"}


def test_every_liberty_holds_the_stated_transition_limit(document, static_cells):
    """5.5 max transition: the header's default and every static output's max_transition, at every
    shipped corner."""
    limit = document.number("5.5", "max transition")
    libs = sorted((ROOT / "lib").glob("*.lib"))
    assert libs
    for lib in libs:
        found = liberty_transition_limits(lib, static_cells)
        assert found["header"] == {limit}, lib.name
        assert found["static"] == {limit}, lib.name


def test_one_cell_with_another_transition_limit_is_caught(tmp_path, static_cells):
    text = (ROOT / "lib/splitclock_sc12t__ss_100C_1v60.lib").read_text()
    at = text.index("  cell (splitclock_sc12t__nand2_1)")
    at = text.index("max_transition : 1.5;", at)
    damaged = tmp_path / "damaged.lib"
    damaged.write_text(text[:at] + "max_transition : 1.49;" + text[at + len("max_transition : 1.5;"):])
    assert liberty_transition_limits(damaged, static_cells)["static"] == {1.5, 1.49}


# --- the requirements not built are UNMET.md's rows, no more and no fewer ------------------------

def listed_and_unbuilt(document: spec.Spec, unmet_path: Path) -> tuple[set, set]:
    from cellaudit import unmet
    listed = {r.cells()[:4] for r in unmet.read(unmet_path) if r.source == spec.UNMET_SOURCE}
    return listed, {r.cells()[:4] for r in spec.unmet_rows(document)}


def test_unmet_lists_every_requirement_not_built(document):
    listed, unbuilt = listed_and_unbuilt(document, ROOT / "UNMET.md")
    assert unbuilt, "the document states no requirement as not built: check the status column"
    assert listed == unbuilt


def test_a_new_requirement_not_built_is_caught_until_recorded(tree, document):
    shutil.copy(ROOT / "UNMET.md", tree / "UNMET.md")
    doc = tree / spec.PATH
    text = doc.read_text()
    old = "| every configured block runs | inv8_sc12t and inv8_hd (configured) run by make real-blocks and a test | - | - | not built |"
    assert old in text
    doc.write_text(text.replace(old, old + "\n| every block simulated | gcd's routed netlist simulated against its RTL | - | - | not built |"))
    listed, unbuilt = listed_and_unbuilt(spec.load(tree), tree / "UNMET.md")
    assert unbuilt - listed == {("docs/spec.md 8.1 every block simulated", "gcd's routed netlist simulated "
                                 "against its RTL", "not built", "docs/spec.md section 8.1")}
    assert spec.run(tree, record_unmet=True) == 0
    listed, unbuilt = listed_and_unbuilt(spec.load(tree), tree / "UNMET.md")
    assert listed == unbuilt and len(unbuilt) == len(spec.unbuilt(document)) + 1


# --- 8.6: nothing derates the real blocks, in our files or in ORFS's platform -------------------

_TIMING_ADJUST = re.compile(r"\b(set_timing_derate|set_clock_uncertainty)\b")


def timing_adjustments(root: Path, flow_home: Path) -> list[str]:
    """Every derate or clock uncertainty the real-block flows and sign-off could apply: a
    platform derate.tcl (ORFS sources it when it exists), or the command in our flow files and
    the sign-off's code."""
    out = [str(p) for p in (root / "flow/platform/splitclock_sc12t/derate.tcl",
                            flow_home / "platforms/sky130hd/derate.tcl") if p.exists()]
    files = [p for p in (root / "flow").rglob("*") if p.suffix in (".tcl", ".sdc", ".mk")]
    files += sorted((root / "src/cellaudit/realblock").glob("*.py"))
    for p in files:
        for n, line in enumerate(p.read_text().splitlines(), 1):
            if _TIMING_ADJUST.search(line.split("#")[0]):
                out.append(f"{p.relative_to(root)}:{n}")
    return out


@pytest.fixture(scope="module")
def flow_home() -> Path:
    import os
    home = os.environ.get("FLOW_HOME")
    assert home and Path(home, "platforms/sky130hd").is_dir(), "FLOW_HOME with ORFS's sky130hd needed"
    return Path(home)


def test_nothing_derates_the_real_blocks(document, flow_home):
    assert {r.value for r in document.rows("8.6").values()} == {"none"}
    assert timing_adjustments(ROOT, flow_home) == []


@pytest.mark.parametrize("where, text", [
    ("flow/platform/splitclock_sc12t/derate.tcl", "set_timing_derate -early 0.95\n"),
    ("src/cellaudit/realblock/signoff.py", '\nTCL = "set_clock_uncertainty 0.1"\n')])
def test_a_derate_anywhere_in_the_flows_is_caught(tmp_path, flow_home, where, text):
    for sub in ("flow", "src/cellaudit/realblock"):
        shutil.copytree(ROOT / sub, tmp_path / sub)
    target = tmp_path / where
    target.write_text((target.read_text() if target.exists() else "") + text)
    found = timing_adjustments(tmp_path, flow_home)
    assert found and all(where in f for f in found), found


# --- section 2: the cells the document lists are the library's, in their declared pin order ----

def short(cell) -> str:
    return cell.full_name.split("__", 1)[1]


def cell_differences(document: spec.Spec, cells: list) -> list[str]:
    """Cells of the library the document does not list (2.1, 2.3) or lists otherwise, and every
    cell whose declared port order or kind differs from 2.5."""
    from cellaudit import library
    listed = {c.strip() for r in document.rows("2.1").values() for c in r["cells"].split(",")}
    listed |= set(document.rows("2.3"))
    have = {short(c): c for c in cells}
    out = [f"{n}: in the library, not in 2.1 or 2.3" for n in sorted(set(have) - listed)]
    out += [f"{n}: in 2.1 or 2.3, not in the library" for n in sorted(listed - set(have))]
    rows = document.rows("2.5")
    out += [f"{n}: no row in 2.5" for n in sorted(set(have) - set(rows))]
    for name, r in rows.items():
        c = have.get(name)
        if c is None:
            out.append(f"{name}: in 2.5, not in the library")
            continue
        pins = [p.strip() for p in r["pins"].split(",")]
        if pins != library.pin_order(c) or r["kind"] != c.cell_kind:
            out.append(f"{name}: 2.5 states {r['kind']} {', '.join(pins)}; cell.yaml declares "
                       f"{c.cell_kind} {', '.join(library.pin_order(c))}")
    return out


def test_the_cells_are_the_librarys_in_their_declared_pin_order(document):
    from cellaudit import library
    cells = library.shipped(library.discover())
    assert len(cells) == 97
    assert cell_differences(document, cells) == []


def test_a_cell_with_its_pins_reordered_is_caught(tmp_path, document):
    from cellaudit import library
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    edit(tmp_path / "cells/nand2_1/cell.yaml", "  A: input\n  B: input\n", "  B: input\n  A: input\n")
    found = cell_differences(document, library.shipped(library.discover(cells_dir=tmp_path / "cells")))
    assert len(found) == 1 and found[0].startswith("nand2_1: 2.5 states static A, B, Y"), found


def test_a_cell_the_document_does_not_list_is_caught(tmp_path, document):
    from cellaudit import library
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    shutil.copytree(tmp_path / "cells/nand2_1", tmp_path / "cells/nand2_8")
    found = cell_differences(document, library.shipped(library.discover(cells_dir=tmp_path / "cells")))
    assert found == ["nand2_8: in the library, not in 2.1 or 2.3", "nand2_8: no row in 2.5"]


# --- what the document names exists: its files and the tests its rows cite ----------------------

_PATH = re.compile(r"(?<![\w/$.])((?:src|tests|flow|mk|tech|lib|reports|designs|cells|docs)/[\w./-]*\w)")
_TEST = re.compile(r"(tests/[\w/]+\.py)::(\w+)")


def missing_references(text: str, root: Path) -> list[str]:
    """Repository paths the document names that do not exist (a path with a placeholder, <cell>
    or *, is a pattern and left out), and `tests/x.py::name` citations whose function is gone."""
    out = []
    for m in _PATH.finditer(text):
        rel = m.group(1).rstrip(".")
        tail = text[m.end():m.end() + 1]
        if tail in "<*{" and tail:
            continue
        if not (root / rel).exists():
            out.append(rel)
    for m in _TEST.finditer(text):
        f = root / m.group(1)
        if not f.is_file() or not re.search(rf"^def {m.group(2)}\(", f.read_text(), re.M):
            out.append(f"{m.group(1)}::{m.group(2)}")
    return sorted(set(out))


def test_every_file_and_test_the_document_names_exists():
    assert missing_references((ROOT / spec.PATH).read_text(), ROOT) == []


def test_a_renamed_test_is_caught():
    text = (ROOT / spec.PATH).read_text()
    assert "tests/test_lvs_damage.py::test_lvs_fails_every_damaged_copy_and_passes_the_controls" in text
    damaged = text.replace("test_lvs_fails_every_damaged_copy_and_passes_the_controls", "test_lvs_fails", 1)
    assert missing_references(damaged, ROOT) == ["tests/test_lvs_damage.py::test_lvs_fails"]
