"""The generator on hard static netlists of our own (tests/cases/layout/): a series stack of three
(nand3), two series pairs in parallel (aoi22), transmission gates (mux2) and a 24-transistor
flip-flop (dfxtp), all with hvt PMOS. Each signs off from its GDS alone: Magic drc(full) 0 and
the KLayout deck 0 between taps, LVS match without port hints; the four together with the tap
in an abutment array: Magic 0, KLayout 0."""
from __future__ import annotations

from pathlib import Path

import pytest

from cellaudit import library
from cellaudit.signoff import arrays, runner
from cellaudit.tech import ROOT, load
from cellaudit.tools import klayout, magic

CASES = ROOT / "tests" / "cases" / "layout"
NAMES = ("nand3_1", "aoi22_1", "mux2_1", "dfxtp_1")


def case(name: str) -> library.CellSpec:
    return library.read_cell(CASES / name)


@pytest.fixture(scope="module")
def gds_dir(tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("hard_gds")
    tap = next(c for c in library.discover() if c.name == "tap_1")
    library.draw(tap).write_gds(out / f"{tap.full_name}.gds")
    for name in NAMES:
        c = case(name)
        library.draw(c).write_gds(out / f"{c.full_name}.gds")
    return out


@pytest.mark.parametrize("name", NAMES)
def test_hard_cell_signs_off_from_its_gds(gds_dir, tmp_path, name):
    c = case(name)
    entry = runner.signoff_cell(str(gds_dir / f"{c.full_name}.gds"), str(tmp_path), str(c.folder))
    assert (entry["drc_magic"], entry["drc_magic_boxes"], entry["drc_klayout"], entry["lvs"]) == (0, 0, 0, "match"), \
        (entry.get("drc_magic_rules"), entry.get("drc_klayout_rules"), entry.get("lvs_reason"), entry["errors"])


def test_hard_cells_draw_hvtp_over_their_hvt_pmos():
    t = load()
    for name in NAMES:
        cv = library.draw(case(name))
        hv = [s.box for s in cv.shapes if s.layer == "hvtp"]
        assert len(hv) == 1 and hv[0][0] == 0 and abs(hv[0][2] - cv.width) < 1e-9, name
        assert hv[0][1] >= t.template["nwell"]["edge"] - 1e-9


def test_hard_cells_abut_in_an_array(gds_dir, tmp_path):
    files = [gds_dir / f"{case(n).full_name}.gds" for n in NAMES]
    info = arrays.abutment_array(files, gds_dir / "splitclock_sc12t__tap_1.gds",
                                 tmp_path / "arr.gds", "hard_array")
    r = magic.drc(info.path, info.top, tmp_path)
    k = klayout.run_deck(info.path, info.top, tmp_path)
    assert (r.count, r.boxes, k.count) == (0, 0, 0), (r.rules, k.rules)
