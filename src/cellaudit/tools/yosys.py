"""Thin wrapper around Yosys: run one script (`yosys -q -l LOG -s SCRIPT`) in a work directory
under build/.

The script is written to <work_dir>/<name>.ys and the log to <work_dir>/<name>.yosys.log. A missing
tool or a timeout raises CellAuditError (tools.common.run_tool); a failed run raises it with
Yosys's own `ERROR:` line (e.g. a syntax error with its file and line) and the log.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..errors import CellAuditError
from .common import DEFAULT_TIMEOUT, run_tool

TOOL = "yosys"


def run(script: str, work_dir: Path | str, design: str, name: str = "yosys",
        timeout: float = DEFAULT_TIMEOUT) -> str:
    """Run `script` (Yosys commands, one a line); returns the log text."""
    work = Path(work_dir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    ys = work / f"{name}.ys"
    ys.write_text(script)
    log = work / f"{name}.yosys.log"
    try:
        run_tool(TOOL, ["yosys", "-q", "-l", str(log), "-s", str(ys)], cwd=work,
                 log_path=work / f"{name}.stdout.log", timeout=timeout, cell=design)
    except CellAuditError:
        text = log.read_text(errors="replace") if log.is_file() else ""
        text += (work / f"{name}.stdout.log").read_text(errors="replace")
        m = re.search(r"^(.*?)ERROR:\s*(.*)$", text, re.M)
        if m:
            where = re.sub(r"(\S*/)", "", m.group(1)).strip()      # file names without their paths
            raise CellAuditError(f"{where + ' ' if where else ''}{design}: yosys: {m.group(2).strip()} "
                                 f"(log: {log})") from None
        raise
    return log.read_text(errors="replace")


_INSTANCE = re.compile(r"^[ \t]*([\w$\\]\S*)[ \t]+\S+[ \t]*\(", re.M)


def map_to_liberty(verilog: Path | str, top: str, liberty: Path | str, work_dir: Path | str,
                   timeout: float = DEFAULT_TIMEOUT) -> tuple[str, list[str]]:
    """`verilog` synthesised flat onto the cells of `liberty` (dfflibmap for its registers, abc
    for the logic): (the mapped netlist <work_dir>/mapped.v as text, every instance's cell)."""
    work = Path(work_dir).resolve()
    run(f"read_verilog {Path(verilog).resolve()}\nread_liberty -lib {liberty}\n"
        f"synth -top {top} -flatten\ndfflibmap -liberty {liberty}\nabc -liberty {liberty}\n"
        "opt_clean\nstat\nwrite_verilog -noattr mapped.v\n", work, top, "map", timeout)
    mapped = (work / "mapped.v").read_text()
    return mapped, [c for c in _INSTANCE.findall(mapped) if c != "module"]
