"""Thin wrapper around Icarus Verilog: compile sources with `iverilog -g2012` and run the result
with `vvp -n`, each with its own log under `work_dir` (tools.common.run_tool raises
CellAuditError naming the design and the log on a missing tool, a failure or a timeout)."""
from __future__ import annotations

from pathlib import Path
from typing import Sequence

from .common import DEFAULT_TIMEOUT, run_tool


def simulate(sources: Sequence[Path | str], work_dir: Path | str, design: str, name: str = "tb",
             timeout: float = DEFAULT_TIMEOUT) -> str:
    """Compile `sources` into <work_dir>/<name>.vvp and run it; returns vvp's stdout.
    Logs: iverilog_<name>.log and vvp_<name>.log in work_dir."""
    work = Path(work_dir).resolve()   # the tools run in work_dir: relative paths would double
    work.mkdir(parents=True, exist_ok=True)
    vvp = work / f"{name}.vvp"
    srcs = [str(Path(s).resolve()) for s in sources]
    run_tool("iverilog", ["iverilog", "-g2012", "-o", str(vvp), *srcs], cwd=work,
             log_path=work / f"iverilog_{name}.log", timeout=timeout, cell=design)
    return run_tool("vvp", ["vvp", "-n", str(vvp)], cwd=work, log_path=work / f"vvp_{name}.log",
                    timeout=timeout, cell=design).stdout
