"""Shared subprocess helper for the tool wrappers (magic, netgen, klayout, ngspice).

run_tool() runs one external tool with a timeout, always writes the tool's combined output to
`log_path`, and turns a missing tool, a crash (non-zero exit) or a timeout into a one-line
CellAuditError naming the cell, the tool and the log.
"""
from __future__ import annotations

import os
import shutil
import signal
import subprocess
from pathlib import Path
from typing import Mapping, Sequence

from ..errors import CellAuditError

DEFAULT_TIMEOUT = 300.0


def pdk_root(cell: str = "-", tool: str = "-") -> Path:
    """$PDK_ROOT as a Path, checked to hold sky130A."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CellAuditError(f"{cell}: {tool}: PDK_ROOT is not set (it must point at the directory holding sky130A)")
    path = Path(root)
    if not (path / "sky130A").is_dir():
        raise CellAuditError(f"{cell}: {tool}: PDK_ROOT={root} has no sky130A directory")
    return path


def pdk_file(rel: str, cell: str = "-", tool: str = "-") -> Path:
    """A file of the sky130A kit, e.g. pdk_file('sky130A/libs.tech/magic/sky130A.magicrc')."""
    path = pdk_root(cell, tool) / rel
    if not path.exists():
        raise CellAuditError(f"{cell}: {tool}: kit file missing: $PDK_ROOT/{rel}")
    return path


def require_file(path: Path | str, cell: str, tool: str, what: str = "input") -> Path:
    path = Path(path)
    if not path.is_file():
        raise CellAuditError(f"{cell}: {tool}: {what} file missing: {path}")
    return path


def run_tool(
    name: str,
    argv: Sequence[str],
    cwd: Path | str,
    log_path: Path | str,
    timeout: float = DEFAULT_TIMEOUT,
    *,
    cell: str = "-",
    env: Mapping[str, str] | None = None,
    ok_returncodes: Sequence[int] = (0,),
    clean_env: bool = False,
) -> subprocess.CompletedProcess:
    """Run `argv` in `cwd`; stdout+stderr go to `log_path` (kept in every case). The tool sees
    this process's environment updated by `env`, or with clean_env `env` alone.

    Raises CellAuditError for a missing executable, a timeout or a return code not in
    `ok_returncodes`. Returns the CompletedProcess with `.stdout` holding the combined output.
    """
    log_path = Path(log_path)
    log_path.parent.mkdir(parents=True, exist_ok=True)
    Path(cwd).mkdir(parents=True, exist_ok=True)
    exe = argv[0]
    full_env = {} if clean_env else dict(os.environ)
    if env:
        full_env.update(env)
    if shutil.which(exe, path=full_env.get("PATH")) is None:
        log_path.write_text(f"{exe}: not found on PATH\n")
        raise CellAuditError(f"{cell}: {name}: executable '{exe}' not found on PATH (log: {log_path})")
    # The tool writes straight into its log, so a long run (routing, a sweep) can be followed
    # while it runs and its log survives a kill from outside.
    header = f"$ {' '.join(argv)}\n"
    with open(log_path, "w", errors="replace") as log:
        log.write(header)
        log.flush()
        try:
            popen = subprocess.Popen(
                list(argv), cwd=str(cwd), env=full_env, stdin=subprocess.DEVNULL,
                stdout=log, stderr=subprocess.STDOUT,
                start_new_session=True,  # own process group: a timeout kills wrapper scripts' children too
            )
        except OSError as exc:
            log.write(f"{exe}: {exc}\n")
            raise CellAuditError(f"{cell}: {name}: could not start '{exe}': {exc.strerror} (log: {log_path})") from None
        try:
            popen.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            _kill_group(popen)
            popen.wait()
            log.write(f"\n*** timed out after {timeout:g} s\n")
            raise CellAuditError(f"{cell}: {name}: timed out after {timeout:g} s (log: {log_path})") from None
        except BaseException:
            _kill_group(popen)
            popen.wait()
            raise
    out = log_path.read_text(errors="replace")[len(header):]
    proc = subprocess.CompletedProcess(list(argv), popen.returncode, out, None)
    if proc.returncode not in ok_returncodes:
        raise CellAuditError(f"{cell}: {name}: exited with code {proc.returncode} (log: {log_path})")
    return proc


def _kill_group(popen: subprocess.Popen) -> None:
    try:
        os.killpg(popen.pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        popen.kill()
