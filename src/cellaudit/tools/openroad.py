"""Thin wrapper around OpenROAD: run one Tcl script in batch (`openroad -exit -no_init -no_splash`).

The script's output goes to a log under `work_dir` (a directory under build/). A missing tool, a
crash, a timeout, an `[ERROR ...]` line or a missing end marker (the script must print `marker`
when it finished) raises CellAuditError naming the design, 'openroad' and the log.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping

from ..errors import CellAuditError
from .common import DEFAULT_TIMEOUT, require_file, run_tool

TOOL = "openroad"


@dataclass
class OpenroadResult:
    design: str
    log: str
    output: str
    warnings: int


def run(script: Path | str, work_dir: Path | str, design: str, env: Mapping[str, str] | None = None,
        marker: str = "FLOW_DONE", timeout: float = DEFAULT_TIMEOUT, log_name: str | None = None) -> OpenroadResult:
    script = require_file(script, design, TOOL, "Tcl script").resolve()
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    log = work_dir / (log_name or f"{design}.openroad.log")
    proc = run_tool(TOOL, ["openroad", "-exit", "-no_init", "-no_splash", str(script)], cwd=work_dir,
                    log_path=log, timeout=timeout, cell=design, env=dict(env or {}))
    err = re.search(r"^\[ERROR [^\]]+\].*$", proc.stdout, re.M)
    if err:
        raise CellAuditError(f"{design}: {TOOL}: {err.group(0).strip()} (log: {log})")
    if marker and not re.search(rf"^{re.escape(marker)}\b", proc.stdout, re.M):
        raise CellAuditError(f"{design}: {TOOL}: script did not finish (no {marker}) (log: {log})")
    return OpenroadResult(design, str(log), proc.stdout, len(re.findall(r"^\[WARNING", proc.stdout, re.M)))
