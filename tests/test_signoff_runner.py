"""Sign-off layouts (between taps, abutment array) and the runner/summary on kit cells copied
from $PDK_ROOT at run time into a tmp build dir."""
import json
import os
import sys
from argparse import ArgumentParser
from pathlib import Path

import gdstk
import pytest

from cellaudit import tech as techmod
from cellaudit.errors import CellAuditError
from cellaudit.signoff import arrays, cli_signoff
from cellaudit.signoff.runner import run_signoff
from cellaudit.tools import klayout, magic

sys.path.insert(0, str(Path(__file__).parent / "cases" / "signoff"))
import kit  # noqa: E402

L = kit.KIT_LIB


def test_pair_sequence_covers_every_ordered_pair():
    for n in (1, 2, 5, 12):
        seq = arrays.pair_sequence(n)
        assert len(seq) == n * n + 1
        assert {(a, b) for a, b in zip(seq, seq[1:])} == {(a, b) for a in range(n) for b in range(n)}
    short = arrays.pair_sequence(100, max_placements=1000)
    assert len(short) <= 1000
    pairs = set(zip(short, short[1:]))
    assert all((i, i) in pairs and (i, i + 1) in pairs and (i + 1, i) in pairs for i in range(99))


def test_between_taps_is_clean_where_lone_cell_is_not(tmp_path):
    inv = kit.kit_cell_gds("inv_1", tmp_path / "gds")
    tap = kit.kit_cell_gds("tap_1", tmp_path / "gds")
    path, top = arrays.between_taps(inv, tap, tmp_path / "bt" / "bt.gds")
    r = magic.drc(path, top, tmp_path / "w")
    assert (r.count, r.boxes) == (0, 0), r.rules
    assert magic.drc(inv, inv.stem, tmp_path / "w").count > 0    # the lone cell fails tap rules
    assert klayout.run_deck(path, top, tmp_path / "w").count == 0


def kit_build(tmp_path, names=("inv_1", "buf_1", "nand2_1", "tap_1")):
    build = tmp_path / "build"
    for n in names:
        kit.kit_cell_gds(n, build / "gds")
        kit.kit_schematic(n, tmp_path / "cells" / n / f"{n}.spice")
    return build


def test_abutment_array_rows_mirrored_taps_within_reach(tmp_path):
    t = techmod.load()
    build = kit_build(tmp_path, names=("inv_1", "inv_2", "buf_1", "buf_2", "nand2_1", "conb_1", "tap_1"))
    files = sorted((build / "gds").glob("*.gds"))
    info = arrays.abutment_array(files, build / "gds" / f"{L}__tap_1.gds", tmp_path / "a" / "arr.gds",
                                 "arr", row_segments=1)
    assert info.rows >= 2 and info.placements >= len(files) ** 2 + 1
    max_run = min(t.template["tap"]["max_spacing"], 2 * min(t.rule("LU.2"), t.rule("LU.3")))
    widths = {f.stem: arrays.load_cell(f).width for f in files}
    for seg in info.segments:
        assert sum(widths[c] for c in seg) <= max_run + 1e-9
    lib = gdstk.read_gds(str(info.path))
    top = next(c for c in lib.cells if c.name == "arr")
    assert any(r.x_reflection for r in top.references) and any(not r.x_reflection for r in top.references)
    r = magic.drc(info.path, "arr", tmp_path / "w")
    assert (r.count, r.boxes) == (0, 0), r.rules


def test_runner_summary_and_damaged_cells(tmp_path, monkeypatch):
    build = kit_build(tmp_path)
    t = techmod.load()
    # a damaged inverter (gate contact gone) must fail LVS ...
    kit.kit_cell_gds("inv_1", build / "gds", rename=f"{L}__invnc_1", drop=kit.gate_contact)
    kit.kit_schematic("inv_1", tmp_path / "cells" / "invnc_1" / "invnc_1.spice", rename=f"{L}__invnc_1")
    # ... and an inverter with an li1 sliver just below li.3 from an existing li1 shape must fail DRC
    src = next(c for c in kit.kit_lib().cells if c.name == f"{L}__inv_1")
    cell = src.copy(f"{L}__invli_1", deep_copy=True)
    li = t.layer("li1")
    top_li = max((p for p in cell.polygons if (p.layer, p.datatype) == li), key=lambda p: p.bounding_box()[1][1])
    (x0, y0), (x1, y1) = top_li.bounding_box()
    gap = t.rule("li.3") - t.grid
    w = t.snap_up(t.rule("li.1"))
    cell.add(gdstk.rectangle((x0, y1 + gap), (x1, y1 + gap + w), layer=li[0], datatype=li[1]))
    lib = gdstk.Library()
    lib.add(cell)
    lib.write_gds(str(build / "gds" / f"{L}__invli_1.gds"))
    kit.kit_schematic("inv_1", tmp_path / "cells" / "invli_1" / "invli_1.spice", rename=f"{L}__invli_1")

    s = run_signoff(build, jobs=4, schematic_dir=tmp_path / "cells")
    on_disk = json.loads((build / "signoff" / "summary.json").read_text())
    assert on_disk["ok"] is False and s["ok"] is False
    c = on_disk["cells"]
    good = c[f"{L}__inv_1"]
    assert (good["drc_magic"], good["drc_magic_boxes"], good["drc_klayout"], good["lvs"]) == (0, 0, 0, "match")
    assert good["ok"] and Path(good["logs"]).is_dir() or (Path.cwd() / good["logs"]).is_dir()
    assert c[f"{L}__nand2_1"]["ok"] and c[f"{L}__buf_1"]["ok"]
    assert c[f"{L}__invnc_1"]["lvs"] == "mismatch" and not c[f"{L}__invnc_1"]["ok"]
    bad = c[f"{L}__invli_1"]
    assert bad["drc_magic"] > 0 and bad["drc_klayout"] > 0 and not bad["ok"]
    assert "li.3" in bad["drc_klayout_rules"]
    arr = on_disk["array"]
    assert arr["drc_magic"] > 0 and not arr["ok"]      # the damaged cell is in the array too


def test_runner_records_tool_failure_and_goes_on(tmp_path, monkeypatch, capsys):
    build = kit_build(tmp_path, names=("inv_1", "tap_1"))
    (tmp_path / "cells" / "tap_1" / "tap_1.spice").unlink()          # a missing schematic
    bindir = tmp_path / "bin"
    bindir.mkdir()
    fake = bindir / "klayout"                                        # a klayout that crashes
    fake.write_text("#!/bin/sh\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}:{os.environ['PATH']}")
    ap = ArgumentParser()
    cli_signoff.register(ap.add_subparsers(dest="cmd"))
    args = ap.parse_args(["signoff", "--build", str(build), "--jobs", "2",
                          "--schematics", str(tmp_path / "cells")])
    assert args.func(args) == 1
    s = json.loads((build / "signoff" / "summary.json").read_text())
    inv = s["cells"][f"{L}__inv_1"]
    assert inv["drc_magic"] == 0 and inv["lvs"] == "match"          # the other tools still ran
    assert inv["drc_klayout"] is None and not inv["ok"]
    assert any("klayout: exited with code 1" in e and "log: " in e for e in inv["errors"])
    assert any("schematic missing" in e for e in s["cells"][f"{L}__tap_1"]["errors"])
    assert "FAIL" in capsys.readouterr().out


def test_runner_with_no_cells(tmp_path):
    with pytest.raises(CellAuditError, match="no cell GDS"):
        run_signoff(tmp_path / "build", jobs=1)


def test_cells_pattern(tmp_path):
    from cellaudit.signoff.runner import find_cells
    build = kit_build(tmp_path, names=("inv_1", "tap_1"))
    assert [p.stem for p in find_cells(build / "gds", "inv_*")] == [f"{L}__inv_1"]
