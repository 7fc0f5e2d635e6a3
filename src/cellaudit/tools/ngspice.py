"""Thin wrapper around ngspice in batch mode.

`run()` writes the deck under `work_dir` (a directory under build/), runs `ngspice -b` with a
timeout through tools.common.run_tool (the log is always written next to the deck), and parses
the `.measure` results printed to the log. A missing tool, a crash, a timeout, an ngspice error
message or a required measure that did not come out raises CellAuditError naming the cell,
'ngspice' and the log path. `read_wrdata()` loads a `wrdata` file as numpy columns.
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable

from ..errors import CellAuditError
from .common import DEFAULT_TIMEOUT, pdk_file, run_tool

TOOL = "ngspice"
MODEL_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
SPICEINIT = "* written by cellaudit: one OpenMP thread a run\nset num_threads=1\n"

_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)
# Messages after which the numbers cannot be trusted.
_FATAL = re.compile(
    r"(^[ \t]*Error[: ]|singular matrix|Timestep too small|simulation\(s\) aborted|"
    r"could not find a valid modelname|Unknown model type|unknown subckt|no such vector|"
    r"measure .*failed|doAnalyses: )", re.I | re.M)


@dataclass
class SimResult:
    measures: dict[str, float]
    log_path: Path
    deck_path: Path
    seconds: float
    stdout: str = field(repr=False, default="")


def model_line(corner: str, cell: str = "-") -> str:
    """`.lib <kit>/combined/sky130.lib.spice <corner>`; the path is resolved from $PDK_ROOT at
    run time and only written into decks under build/."""
    if corner not in CORNERS:
        raise CellAuditError(f"{cell}: {TOOL}: unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    return f".lib {pdk_file(MODEL_LIB, cell, TOOL)} {corner}"


def run(deck: str, work_dir: Path | str, name: str, *, cell: str = "-",
        timeout: float = DEFAULT_TIMEOUT, required: Iterable[str] = (),
        allow_failed_measures: bool = False) -> SimResult:
    """Run one deck (full text, ending in .end) in batch mode; returns the parsed measures.

    `required`: measure names that must be present (case-insensitive). With
    `allow_failed_measures`, 'measure ... failed' lines are tolerated (the measure is absent)."""
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    deck_path = work_dir / f"{name}.spice"
    log_path = work_dir / f"{name}.log"
    deck_path.write_text(deck)
    # One thread a run: our runs are parallel processes already. ngspice ignores OMP_NUM_THREADS
    # and takes its thread count from the `num_threads` variable (default 2), read from
    # .spiceinit in the working directory. With 2 threads a run, 8 runs on 8 cores spin-wait
    # against each other: measured 230 s a run instead of 6-7 s (mux2 RC function deck).
    (work_dir / ".spiceinit").write_text(SPICEINIT)
    t0 = time.monotonic()
    proc = run_tool(TOOL, ["ngspice", "-b", deck_path.name], cwd=work_dir, log_path=log_path,
                    timeout=timeout, cell=cell, env={"OMP_NUM_THREADS": "1"})
    seconds = time.monotonic() - t0
    out = proc.stdout
    for m in _FATAL.finditer(out):
        text = m.group(0)
        line = out[m.start():].splitlines()[0].strip()
        if allow_failed_measures and re.search(r"^(Error: measure |\.?measure .*failed)", line, re.I):
            continue
        raise CellAuditError(f"{cell}: {TOOL}: {line[:120]} (log: {log_path})")
    measures = {k.lower(): float(v) for k, v in _MEAS.findall(out)}
    missing = [r for r in required if r.lower() not in measures]
    if missing:
        raise CellAuditError(f"{cell}: {TOOL}: {len(missing)} measure(s) missing, first "
                             f"'{missing[0]}' (log: {log_path})")
    return SimResult(measures, log_path, deck_path, seconds, out)


def read_wrdata(path: Path | str, cell: str = "-"):
    """Columns of an ngspice `wrdata` file as a 2-D numpy array (rows = time points).
    wrdata writes `x y` pairs per vector: columns 0,1 = time, vec1; 2,3 = time, vec2; ..."""
    import numpy as np
    path = Path(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise CellAuditError(f"{cell}: {TOOL}: cannot read wrdata file {path}: {exc}") from None
    return data
