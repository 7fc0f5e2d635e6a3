"""Thin wrapper around OpenSTA (`sta`): run a Tcl script, keep the log, fail clearly."""
from __future__ import annotations

from pathlib import Path

from .common import DEFAULT_TIMEOUT, run_tool

TOOL = "sta"


def run_script(script: str, work_dir: Path | str, name: str, cell: str = "-",
               timeout: float = DEFAULT_TIMEOUT) -> str:
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    tcl = work_dir / f"{name}.tcl"
    tcl.write_text(script)
    proc = run_tool(TOOL, ["sta", "-no_init", "-no_splash", "-exit", tcl.name], cwd=work_dir,
                    log_path=work_dir / f"{name}.sta.log", timeout=timeout, cell=cell)
    return proc.stdout
