"""Thin wrapper around yosys-abc: run one ABC command string (`yosys-abc -c "..."`) in a work
directory under build/ and keep its log. A missing tool, a crash or a timeout raises
CellAuditError naming the design, 'yosys-abc' and the log."""
from __future__ import annotations

from pathlib import Path

from .common import DEFAULT_TIMEOUT, run_tool

TOOL = "yosys-abc"


def run(commands: str, work_dir: Path | str, design: str, name: str = "abc",
        timeout: float = DEFAULT_TIMEOUT) -> str:
    work = Path(work_dir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    proc = run_tool(TOOL, ["yosys-abc", "-c", commands], cwd=work, log_path=work / f"{name}.abc.log",
                    timeout=timeout, cell=design)
    return proc.stdout
