"""`cellaudit build` draws a cell again only when its inputs changed (build/cells_cache)."""
from __future__ import annotations

from cellaudit import build as b


def test_unchanged_cells_come_from_the_cache(tmp_path, capsys, monkeypatch):
    out = tmp_path / "build"
    assert b.build(out, "inv_1", jobs=1) == 0
    assert "(1 drawn, 0 unchanged)" in capsys.readouterr().out
    gds = out / "gds" / "splitclock_sc12t__inv_1.gds"
    first = gds.read_bytes()
    gds.unlink()
    assert b.build(out, "inv_1", jobs=1) == 0
    assert "(0 drawn, 1 unchanged)" in capsys.readouterr().out
    assert gds.read_bytes() == first            # the cached GDS, not a missing file
    # a change to the generator, the technology or the views draws every cell again
    monkeypatch.setattr(b, "_inputs_digest", lambda: "another generator")
    assert b.build(out, "inv_1", jobs=1) == 0
    assert "(1 drawn, 0 unchanged)" in capsys.readouterr().out
