"""The LEF files, read by OpenROAD's odb (`openroad -python` running _odb_lefdump.py, which dumps
them as JSON): refused first when cut short (odb reads a LEF cut at a MACRO boundary as if whole),
started in the background (the GDS is read meanwhile), and odb's diagnostics turned into one-line
errors naming the file and cell. Imports neither KLayout nor numpy, so `cellaudit audit` starts odb
before it loads them."""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from ..errors import CellAuditError

DUMP_SCRIPT = Path(__file__).with_name("_odb_lefdump.py")


# "MACRO name" / "END name" alone on their line (PROPERTYDEFINITIONS has "MACRO prop STRING ;")
_LEF_BLOCK = re.compile(r"^[ \t]*(MACRO|END)[ \t]+(\S+)[ \t]*(?:#[^\n]*)?\r?$", re.M)


def check_lef_complete(path: str) -> None:
    """odb accepts a LEF cut at a MACRO boundary (no END LIBRARY) and audits half a library as if
    whole; refuse it: every MACRO X needs its END X before the next MACRO, the file END LIBRARY."""
    try:
        with open(path, "rb") as fh:
            data = fh.read()
    except OSError as exc:
        raise CellAuditError(f"{path}: LEF cannot be read ({exc.strerror})") from None
    if b"\0" in data[:4096]:
        raise CellAuditError(f"{path}: not a LEF text file (binary data)")
    text = data.decode("latin-1")
    open_macro, open_at, end_library = None, 0, False

    def line(pos):
        return text.count("\n", 0, pos) + 1

    for m in _LEF_BLOCK.finditer(text):
        kind, name = m.group(1), m.group(2)
        if kind == "MACRO":
            if open_macro is not None:
                raise CellAuditError(f"{path}: cell {open_macro}: MACRO at line {line(open_at)} has no "
                                     f"END {open_macro} before MACRO {name} at line {line(m.start())}")
            open_macro, open_at = name, m.start()
        elif open_macro is not None and name == open_macro:
            open_macro = None
        elif name == "LIBRARY":
            end_library = True
    if open_macro is not None:
        raise CellAuditError(f"{path}: cell {open_macro}: MACRO at line {line(open_at)} has no END {open_macro} "
                             "(file truncated?)")
    if not end_library:
        raise CellAuditError(f"{path}: no END LIBRARY (file truncated?)")


def start_odb(lefs: list[str]):
    """Start the odb LEF reader in the background (it runs while we read the GDS), then check
    that every LEF file is complete while it starts (an incomplete one stops it: bad input)."""
    exe = shutil.which("openroad")
    if exe is None:
        raise CellAuditError("openroad: not on PATH (needed to read LEF through odb)")
    if not lefs:
        raise CellAuditError("no --lef given")
    for path in lefs:
        if not os.path.isfile(path):
            raise CellAuditError(f"{path}: LEF file not found")
    tmp = tempfile.TemporaryDirectory(prefix="cellaudit_lef_")
    out = os.path.join(tmp.name, "lef.json")
    proc = subprocess.Popen([exe, "-python", "-no_splash", "-exit", str(DUMP_SCRIPT), out,
                             *[os.path.abspath(p) for p in lefs]],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, cwd=tmp.name)
    started = (proc, tmp, out)
    try:
        for path in lefs:
            check_lef_complete(path)
    except BaseException:
        stop_odb(started)
        raise
    return started


def stop_odb(started) -> None:
    """End a started odb reader that is not needed any more (a failure elsewhere)."""
    proc, tmp, _ = started
    if proc.poll() is None:
        proc.kill()
        proc.wait()
    tmp.cleanup()


def finish_odb(lefs, started) -> dict:
    proc, tmp, out = started
    with tmp:
        try:
            so, se = proc.communicate(timeout=300)
        except subprocess.TimeoutExpired:
            proc.kill()
            raise CellAuditError(f"{lefs[-1]}: openroad timed out reading the LEF") from None
        text = so + se
        problem = _odb_problem(lefs, text)
        if problem:
            raise CellAuditError(problem)
        if proc.returncode != 0 or not os.path.isfile(out):
            raise CellAuditError(f"{lefs[-1]}: LEF could not be read (openroad exit {proc.returncode})")
        with open(out) as fh:
            doc = json.load(fh)
    # report paths as the user gave them
    absmap = {os.path.abspath(p): p for p in lefs}
    for m in doc["macros"].values():
        m["lef"] = absmap.get(m["lef"], m["lef"])
    return doc


def _macro_at(path: str, line: int | None = None, token: str | None = None) -> str | None:
    """Name of the MACRO enclosing a line number, or the first one holding `token` (for messages)."""
    try:
        with open(path, errors="replace") as fh:
            lines = fh.readlines()
    except OSError:
        return None
    current = None
    for i, ln in enumerate(lines, 1):
        words = ln.split()
        if len(words) >= 2 and words[0] == "MACRO":
            current = words[1]
        if line is not None and i >= line:
            return current
        if token is not None and token in words:
            return current
    return current if line is not None else None


def _odb_problem(lefs: list[str], text: str) -> str | None:
    """First fatal problem in odb's output, as 'FILE: cell X: what' (None if the LEF read cleanly).
    odb reports a file's problems before its 'LEF file: ..., created' line, so problems are
    attributed to the first file not yet announced."""
    idx = 0
    for ln in text.splitlines():
        cur = lefs[min(idx, len(lefs) - 1)]
        if "ODB-0227" in ln:
            idx += 1
            continue
        m = re.search(r"macro (\S+) references unknown site (\S+)", ln)
        if m:
            return f"{cur}: cell {m.group(1)}: unknown site '{m.group(2)}'"
        m = re.search(r"undefined layer \((\S+)\)", ln)
        if m:
            cell = _macro_at(cur, token=m.group(1))
            return f"{cur}: cell {cell or '?'}: layer '{m.group(1)}' is missing from the tech LEF"
        m = re.search(r"LEFPARS-\d+\).*at line (\d+)(.*)", ln)
        if m:
            cell = _macro_at(cur, line=int(m.group(1)))
            return (f"{cur}: cell {cell or '?'}: LEF parse error at line {m.group(1)} "
                    f"(truncated or malformed?)")
        if "[ERROR" in ln or "LEFDUMP_ERROR" in ln:
            return f"{cur}: LEF could not be read: {ln.strip()}"
    return None
