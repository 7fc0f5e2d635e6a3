"""Committed placements (cells/<name>/placement.yaml, layout/placement_file.py): every cell with
transistors has one and `cellaudit build` draws it as is; on a fixed list of cells the search
(counted in tries) still finds exactly the committed placement and draws the same shapes; a
committed placement wider or narrower than the search's, or another one of the same width, is
reported by `cellaudit place --check`; a garbled placement.yaml is refused in one line naming
the file and the fault, and one that no longer routes names the file and the make target."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest
import yaml

from cellaudit import build as buildmod, library, placements
from cellaudit.errors import CellAuditError
from cellaudit.layout import placement_file
from cellaudit.layout.generate import generate
from cellaudit.tech import ROOT, load

# One cell of each way the search ends: a spare site (a211oi_1), a cell.yaml order hint (a DSCRL
# lvt cell), a second router profile (dscrl_or2_lvt), the fourth (ha_1), a register, a physical
# cell of a stated width (decap_8), a second placement (nand4_1).
FIXED = ["a211oi_1", "dscrl_and2_lvt", "dscrl_or2_lvt", "ha_1", "dfxtp_1", "decap_8", "nand4_1"]


def _has_transistors(cell) -> bool:
    return bool(cell.devices())


def test_every_cell_with_transistors_has_a_placement_and_no_other_does():
    for cell in library.discover():
        assert cell.placement_path.is_file() == _has_transistors(cell), cell.name
        if cell.placement_path.is_file():
            cell.placement()        # reads and checks


def _canvas_key(cv):
    return sorted((s.layer, tuple(s.box), s.net) for s in cv.shapes), sorted(map(tuple, cv.labels))


def _search_and_draw(name: str):
    cell = library.discover(name)[0]
    found = placements.searched(cell)
    tech = load()
    committed = generate(tech, cell.generator_input())
    searched = generate(tech, cell.generator_input(search=True))
    return found, _canvas_key(committed.canvas) == _canvas_key(searched.canvas), committed.attempts


@pytest.fixture(scope="module")
def fixed_results():
    with ProcessPoolExecutor(2) as pool:
        return dict(zip(FIXED, pool.map(_search_and_draw, FIXED)))


@pytest.mark.parametrize("name", FIXED)
def test_search_still_finds_the_committed_placement(fixed_results, name):
    found, same_shapes, attempts = fixed_results[name]
    cell = library.discover(name)[0]
    assert "text" in found, found
    assert placements.differences(cell, found["text"]) is None
    assert same_shapes, f"{name}: the committed placement draws other shapes than the search's"
    assert attempts == 1     # drawn from placement.yaml: one placement, one router run


def _copy(tmp_path: Path, name: str) -> library.CellSpec:
    dst = tmp_path / "cells" / name
    shutil.copytree(ROOT / "cells" / name, dst)
    return library.read_cell(dst)


def _edit(cell, fn) -> None:
    doc = yaml.safe_load(cell.placement_path.read_text())
    fn(doc)
    cell.placement_path.write_text(yaml.safe_dump(doc, sort_keys=False))


def _swap_first_two(doc):
    doc["columns"][0], doc["columns"][1] = doc["columns"][1], doc["columns"][0]


@pytest.mark.parametrize("edit,match", [
    (lambda d: d.update(sites=d["sites"] + 1), r"finds 6 sites \(narrower\), the committed placement holds 7"),
    (lambda d: d.update(sites=d["sites"] - 1), r"finds 6 sites \(wider\), the committed placement holds 5"),
    (_swap_first_two, r"another placement of 6 sites \(differs in columns\)"),
    (lambda d: d.update(router_profile=1), r"another placement of 6 sites \(differs in router_profile\)"),
    (lambda d: d.update(attempts=d["attempts"] + 1), r"differs in attempts"),
])
def test_check_reports_a_committed_placement_the_search_does_not_find(fixed_results, tmp_path, edit, match):
    found, _, _ = fixed_results["a211oi_1"]
    cell = _copy(tmp_path, "a211oi_1")
    assert placements.differences(cell, found["text"]) is None
    _edit(cell, edit)
    assert re.search(match, placements.differences(cell, found["text"]) or "")


def test_check_exits_1_and_writes_nothing(tmp_path, capsys):
    cell = _copy(tmp_path, "nand2_1")
    _edit(cell, lambda d: d.update(sites=d["sites"] + 1))
    before = cell.placement_path.read_text()
    assert placements.run(check=True, cells_dir=tmp_path / "cells", jobs=1) == 1
    assert "nand2_1/placement.yaml: the search finds 4 sites (narrower)" in capsys.readouterr().err
    assert cell.placement_path.read_text() == before
    assert placements.run(check=False, cells_dir=tmp_path / "cells", jobs=1) == 0
    assert placements.run(check=True, cells_dir=tmp_path / "cells", jobs=1) == 0
    assert cell.placement_path.read_text() == (ROOT / "cells/nand2_1/placement.yaml").read_text()


GARBLED = [
    (lambda t: t + "  - {pmos: [\n", "not valid YAML"),
    (lambda t: t.replace("attempts:", "tries:"), r"missing \['attempts'\], unknown \['tries'\]"),
    (lambda t: t.replace("escape_margin: 2", "escape_margin: 3"), "escape_margin must be 1 or 2"),
    (lambda t: t.replace("escape_margin: 2", "escape_margin: 0"), "escape_margin must be 1 or 2"),
    (lambda t: t.replace("router_profile: 0", "router_profile: 4"), "router_profile 4: the router has 4"),
    (lambda t: t.replace("router_profile: 0", "router_profile: -1"), "router_profile must be a whole number"),
    (lambda t: t.replace("open_gaps: []", "open_gaps: [4]"), "open_gaps must list column indices 1..3"),
    (lambda t: t.replace("sites: 6", "sites: -6"), "sites must be a whole number"),
    (lambda t: t.replace("open_gaps: []", "open_gaps: [0]"), "open_gaps must list column indices"),
    (lambda t: t.replace("nmos: XN3,", "nmos: XN4,"), "device XN4 stands in two columns"),
    (lambda t: t.replace("nmos: XN3, nmos_left: VGND", "nmos: XN3"), "column 1: nmos and nmos_left go together"),
    (lambda t: t.replace("columns:\n", "columns: []\nx:\n"), "unknown"),
    (lambda t: t.split("columns:")[0] + "columns: []\n", "columns must be a non-empty list"),
]


@pytest.mark.parametrize("garble,match", GARBLED)
def test_a_garbled_placement_is_refused_in_one_line_naming_the_file(tmp_path, garble, match):
    cell = _copy(tmp_path, "a211oi_1")
    text = cell.placement_path.read_text()
    assert "nmos: XN3, nmos_left: VGND" in text and "sites: 6" in text
    cell.placement_path.write_text(garble(text))
    with pytest.raises(CellAuditError, match=match) as exc:
        cell.placement()
    assert str(exc.value).startswith(f"{cell.placement_path}: ") and "\n" not in str(exc.value)


@pytest.mark.parametrize("edit,match", [
    (lambda d: d["columns"][0].update(nmos="XN9"), "column 0: nmos XN9 is not a device of the schematic"),
    (lambda d: d["columns"][0].update(nmos=d["columns"][0]["pmos"], pmos=d["columns"][0]["nmos"]),
     "column 0: XP4 is not a nmos device"),
    (lambda d: d["columns"][0].update(nmos_left="B1"), "column 0: nmos_left B1 is not a diffusion net"),
    (lambda d: d["columns"][0].pop("nmos") and d["columns"][0].pop("nmos_left"),
     r"devices \['XN4'\] of the schematic stand in no column"),
    (lambda d: d.update(sites=4), "the columns need 5 sites, sites says 4"),
])
def test_a_placement_that_does_not_fit_the_schematic_is_refused(tmp_path, edit, match):
    cell = _copy(tmp_path, "a211oi_1")
    _edit(cell, edit)
    with pytest.raises(CellAuditError, match=match) as exc:
        generate(load(), cell.generator_input())
    assert str(exc.value).startswith(f"{cell.placement_path}: ") and "\n" not in str(exc.value)


def test_a_placement_narrower_than_the_stated_physical_width_is_refused(tmp_path):
    """decap_8 is 8 sites by cell.yaml physical.sites; its columns need fewer."""
    cell = _copy(tmp_path, "decap_8")
    generate(load(), cell.generator_input())
    _edit(cell, lambda d: d.update(sites=7))
    with pytest.raises(CellAuditError, match=r"sites 7 is below cell.yaml physical.sites 8: run "
                       r"`make placements CELLS=decap_8`"):
        generate(load(), cell.generator_input())


def test_a_placement_that_no_longer_routes_names_the_make_target(tmp_path):
    """a211oi_1's columns fit 5 sites, where none of the search's placements routes (it keeps a
    spare site)."""
    cell = _copy(tmp_path, "a211oi_1")
    _edit(cell, lambda d: d.update(sites=5))
    with pytest.raises(CellAuditError, match=r"placement.yaml: the committed placement no longer routes "
                       r"\(.*\): run `make placements CELLS=a211oi_1`"):
        generate(load(), cell.generator_input())


def test_build_refuses_a_garbled_placement_with_exit_2(tmp_path):
    cells = tmp_path / "cells"
    for name in ("inv_1", "tap_1"):
        shutil.copytree(ROOT / "cells" / name, cells / name)
    p = cells / "inv_1" / "placement.yaml"
    p.write_text(p.read_text().replace("router_profile: 0", "router_profile: x"))
    code = ("import sys; from pathlib import Path; from cellaudit import library, cli;"
            f"library.CELLS_DIR = Path({str(cells)!r});"
            f"sys.exit(cli.main(['build', '--out', {str(tmp_path / 'b')!r}]))")
    r = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
    assert r.returncode == 2, r.stderr
    assert r.stderr.count("\n") == 1 and re.match(
        rf"cellaudit build: error: {re.escape(str(p))}: router_profile must be a whole number", r.stderr)
    assert not (tmp_path / "b").exists()


def test_a_cell_without_a_placement_is_searched_and_named(tmp_path, monkeypatch, capsys):
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells" / "nand2_1", cells / "nand2_1")
    (cells / "nand2_1" / "placement.yaml").unlink()
    monkeypatch.setattr(library, "CELLS_DIR", cells)
    assert buildmod.build(tmp_path / "b", pattern=None, lib_dir=tmp_path / "lib", jobs=1) == 0
    assert "placed by the search (no placement.yaml; `make placements` keeps one): nand2_1" in capsys.readouterr().out
