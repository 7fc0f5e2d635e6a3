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
    r"measure .*failed|doAnalyses: |"
    # a netlist line ngspice cannot read is dropped with a warning, and the rest simulates
    r"is not a valid \S+ instance line|unrecognized parameter|ignored!)", re.I | re.M)


@dataclass
class SimResult:
    measures: dict[str, float]
    log_path: Path
    deck_path: Path
    seconds: float
    stdout: str = field(repr=False, default="")


# The parts of a corner section of the combined model library that our decks use: the process
# parameters, the global model parameters, the FET and diode models. The section's other
# includes (BJT, resistor and capacitor models, the legacy discrete and RF cells) hold nothing
# our cells instantiate and take 6.3 of the 6.5 s a run spends loading models.
_KEEP = re.compile(r"continuous/(parameters_\w+|models_global|models_fet|models_diodes)\.spice$")


def _section(lib: Path, corner: str, cell: str) -> list[str]:
    """The `.param` lines and the kept `.include`s of `.lib <corner>` ... `.endl` in `lib`,
    include paths made absolute."""
    lines, inside = [], False
    for raw in lib.read_text().splitlines():
        p = raw.split()
        if not p:
            continue
        key = p[0].lower()
        if key == ".lib" and len(p) == 2:
            inside = p[1] == corner
        elif key == ".endl" and inside:
            break
        elif inside and key == ".param":
            lines.append(raw.strip())
        elif inside and key == ".include":
            rel = p[1].strip("\"'")
            if _KEEP.search(rel):
                lines.append(f".include {(lib.parent / rel).resolve()}")
    if not any(l.startswith(".include") for l in lines):
        raise CellAuditError(f"{cell}: {TOOL}: no model includes in section '{corner}' of {lib}")
    return lines


def model_line(corner: str, cell: str = "-") -> str:
    """The model lines of a corner: the FET and diode part of `.lib <kit>/combined/
    sky130.lib.spice <corner>` (see _KEEP; the same models and parameters, loaded in 0.2 s
    instead of 6.5 s). Paths are resolved from $PDK_ROOT at run time and only written into
    decks under build/."""
    if corner not in CORNERS:
        raise CellAuditError(f"{cell}: {TOOL}: unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    return "\n".join(_section(pdk_file(MODEL_LIB, cell, TOOL), corner, cell))


def full_model_line(corner: str, cell: str = "-") -> str:
    """`.lib <kit>/combined/sky130.lib.spice <corner>`: every model of the section (the
    reference model_line is checked against)."""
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
                    timeout=timeout, cell=cell, env={"OMP_NUM_THREADS": "1"}, ok_returncodes=(0, 1))
    seconds = time.monotonic() - t0
    out = proc.stdout
    # ngspice exits 1 on a deck it refuses: its own message (matched below) says why
    for m in _FATAL.finditer(out):
        text = m.group(0)
        line = out[out.rfind("\n", 0, m.start()) + 1:].splitlines()[0].strip()
        if allow_failed_measures and re.search(r"^(Error: measure |\.?measure .*failed)", line, re.I):
            continue
        raise CellAuditError(f"{cell}: {TOOL}: {line[:120]} (log: {log_path})")
    if proc.returncode != 0:
        raise CellAuditError(f"{cell}: {TOOL}: exited with code {proc.returncode} (log: {log_path})")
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
