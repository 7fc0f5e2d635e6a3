"""Thin wrapper around OpenROAD-flow-scripts: `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=...`.

One design runs in its own WORK_HOME (a directory under build/); make's output goes to
<work_home>/flow.log. A failed step raises CellAuditError with one line naming the step, its
first [ERROR ...] line and the step's own log; a missing $FLOW_HOME or config names that.
"""
from __future__ import annotations

import re
import shutil
import tempfile
from pathlib import Path
from typing import Mapping

from ..errors import CellAuditError
from .common import DEFAULT_TIMEOUT, require_file, run_tool

TOOL = "orfs"


def flow_home() -> Path:
    from ..env import flow_home as _flow_home
    return _flow_home()


def failed_step(work_home: Path, make_log: str) -> tuple[str, Path | None, str]:
    """(step, its log, first error line) of a failed run, from make's `do-<step>` error line."""
    steps = re.findall(r"\*\*\* \[[^\]]*?do-([\w.-]+)\] Error", make_log)
    step = steps[0] if steps else "?"
    # the step's own log (logs/<platform>/<design>/<variant>/<n>_<step>.log), else the newest one
    logs = sorted(Path(work_home).glob("logs/*/*/*/*.log"), key=lambda p: p.stat().st_mtime)
    own = [p for p in logs if p.stem == step or p.stem.endswith(f"_{step}")]
    log = (own or logs or [None])[-1]
    text = log.read_text(errors="replace") if log else make_log
    err = re.search(r"^(\[ERROR [^\]]+\].*|Error: .*|ERROR: .*)$", text, re.M)
    return step, log, err.group(1).strip() if err else "no error line"


def run(design_config: Path | str, work_home: Path | str, name: str, num_cores: int = 2,
        target: str = "", env: Mapping[str, str] | None = None,
        timeout: float = DEFAULT_TIMEOUT) -> Path:
    """Run ORFS on `design_config` into `work_home` (make `target`, default: the whole flow).
    Returns make's log."""
    home = flow_home()
    cfg = require_file(design_config, name, TOOL, "design config").resolve()
    work = Path(work_home).resolve()
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    argv = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={cfg}", f"WORK_HOME={work}",
            f"NUM_CORES={num_cores}"] + ([target] if target else [])
    try:
        run_tool(TOOL, argv, cwd=work, log_path=log, timeout=timeout, cell=name, env=dict(env or {}))
    except CellAuditError as exc:
        if "exited with code" not in str(exc):
            raise
        step, step_log, err = failed_step(work, log.read_text(errors="replace"))
        raise CellAuditError(f"{name}: {TOOL}: step {step} failed: {err} "
                             f"(log: {step_log or log})") from None
    return log


def variables(design_config: Path | str, names: list[str], name: str = "-",
              env: Mapping[str, str] | None = None, timeout: float = 120.0) -> dict[str, str]:
    """The values ORFS gives `names` for `design_config` (its `print-<NAME>` targets)."""
    home = flow_home()
    cfg = require_file(design_config, name, TOOL, "design config").resolve()
    work = Path(tempfile.mkdtemp(prefix="orfs-vars-"))
    try:
        proc = run_tool(TOOL, ["make", "-s", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={cfg}",
                               f"WORK_HOME={work}"] + [f"print-{n}" for n in names],
                        cwd=work, log_path=work / "vars.log", timeout=timeout, cell=name, env=dict(env or {}))
    except CellAuditError:
        text = (work / "vars.log").read_text(errors="replace")
        err = re.search(r"^(.*(\*\*\*|\[ERROR).*)$", text, re.M)
        raise CellAuditError(f"{name}: {TOOL}: {cfg} does not load: "
                             f"{err.group(1).strip() if err else text.strip()[-200:]}") from None
    finally:
        shutil.rmtree(work, ignore_errors=True)
    out = {}
    for n in names:
        m = re.search(rf"^{re.escape(n)}: ?(.*)$", proc.stdout, re.M)
        out[n] = m.group(1).strip() if m else ""
    return out
