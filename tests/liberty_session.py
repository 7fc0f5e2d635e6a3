"""The session's one characterisation, a background job of tests/conftest.py: the Liberty sample
(liberty_run.ci_sample(): each sample cell at its corners) and every DSCRL cell at the typical
corner, in one engine run without the cache (every table simulated again, as `make liberty`
simulates it), so the sample's DSCRL cells at the typical corner are simulated once for both.

Writes under `out`: sample/<lib>__<corner>.lib (the sample cells of each corner, read by
tests/test_liberty.py) and dscrl/<lib>__<typical>.lib (every DSCRL cell, read by
tests/test_dscrl_liberty.py and tests/test_dscrl_energy_agreement.py)."""
from __future__ import annotations

import shutil
from pathlib import Path

from cellaudit import library, oppoints
from cellaudit.char import liberty_run
from cellaudit.char.corners import LIBERTY_CORNERS


def what(cells) -> dict[str, tuple[str, ...]]:
    """{cell name: corners}: the sample's, and the typical corner for every DSCRL cell."""
    typical = oppoints.typical().name
    only = dict(liberty_run.ci_sample())
    for c in cells:
        if liberty_run.is_dscrl(c):
            have = set(only.get(c.name, ())) | {typical}
            only[c.name] = tuple(co for co in LIBERTY_CORNERS if co in have)
    return only


def characterise(build: Path, out: Path, workers: int = 2) -> dict:
    """{'sample': dir, 'dscrl_lib': path, 'result': liberty_run.RunResult}. The run works in a
    build folder of its own (out/build, the cells' GDS copied from build/gds): nothing is taken
    from the main build, its extractions included (out/build/extract), and the tests running
    beside it simulate in build/char/<cell> without touching this run's files."""
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    own = out / "build"
    shutil.copytree(build / "gds", own / "gds")
    typical = oppoints.typical().name
    cells = liberty_run.liberty_cells(library.discover())
    only = what(cells)
    chosen = [c for c in cells if c.name in only]
    res = liberty_run.characterise(chosen, own, workers=workers, progress=False, cache_dir=False,
                                   only=only)
    sample = liberty_run.ci_sample()
    for corner in LIBERTY_CORNERS:
        liberty_run.write_libs([c for c in chosen if corner in sample.get(c.name, ())], res,
                               out / "sample", [corner])
    dscrl = [c for c in chosen if liberty_run.is_dscrl(c)]
    (path,) = liberty_run.write_libs(dscrl, res, out / "dscrl", [typical])
    return {"sample": out / "sample", "dscrl_lib": path, "result": res}
