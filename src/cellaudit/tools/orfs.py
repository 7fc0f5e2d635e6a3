"""Thin wrapper around OpenROAD-flow-scripts: run one design config (a config.mk of ours, outside
$FLOW_HOME) with `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=... WORK_HOME=...`.

All of ORFS's results, logs, reports and objects go under `work_home` (a directory under build/);
its make output goes to <work_home>/orfs.log. A missing $FLOW_HOME, a failed flow or a timeout
raises CellAuditError naming the design and the log.
"""
from __future__ import annotations

import os
from pathlib import Path
from typing import Mapping

from ..errors import CellAuditError
from .common import DEFAULT_TIMEOUT, require_file, run_tool

TOOL = "orfs"


def flow_home(design: str = "-") -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise CellAuditError(f"{design}: {TOOL}: FLOW_HOME is not set to an OpenROAD-flow-scripts flow/ directory")
    return Path(home)


def run(config_mk: Path | str, work_home: Path | str, design: str, env: Mapping[str, str] | None = None,
        target: str = "finish", threads: int = 2, timeout: float = DEFAULT_TIMEOUT) -> Path:
    """Run the flow up to `target`; returns <work_home>/results/<platform>/<nickname>/base (the
    caller knows platform and nickname: this returns work_home/results)."""
    config_mk = require_file(config_mk, design, TOOL, "config.mk").resolve()
    home = flow_home(design)
    work = Path(work_home).resolve()
    work.mkdir(parents=True, exist_ok=True)
    run_tool(TOOL, ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={config_mk}",
                    f"WORK_HOME={work}", target],
             cwd=work, log_path=work / "orfs.log", timeout=timeout, cell=design,
             env={"NUM_CORES": str(threads), "FLOW_HOME": str(home), **dict(env or {})})
    return work / "results"
