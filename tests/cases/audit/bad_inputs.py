"""Bad inputs of `cellaudit audit`: each case builds its input in a directory, runs the audit and
names the exit code and the words its one-line message must hold. tests/test_audit_bad_inputs.py
runs every case; `python -m tests.cases.audit.bad_inputs` prints the table of docs/audit.md (the
messages as a run prints them, the case directory written DIR)."""
from __future__ import annotations

import contextlib
import io
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from tests.cases.audit.synth import write_library, write_views

PDK = os.environ.get("PDK_ROOT", "")
TLEF = Path(PDK) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


@dataclass
class Case:
    name: str
    what: str
    make: Callable          # (Path) -> argv after "audit" (and an optional patch context)
    code: int
    words: tuple


def _base(d: Path, lef=None, gds=None, out=None, extra=()):
    if lef is None or gds is None:
        l0, g0 = write_library(d)
        lef, gds = lef or l0, gds or g0
    return ["--lef", str(TLEF), "--lef", str(lef), "--gds", str(gds), "--out", str(out or d / "out"), *extra]


def _lef_text(d):
    lef, _ = write_library(d)
    return lef.read_text()


def _write(d, name, text):
    p = d / name
    p.write_text(text)
    return p


def _cut_inside_macro(d):
    t = _lef_text(d)
    return _base(d, lef=_write(d, "trunc.lef", t[:t.index("MACRO synth__pclk_4") + 300]))


def _cut_at_macro_boundary(d):
    t = _lef_text(d)
    return _base(d, lef=_write(d, "cut.lef", t[:t.index("MACRO synth__pclk_4")]))


def _macro_without_end(d):
    t = _lef_text(d)
    return _base(d, lef=_write(d, "noend.lef", t.replace("END synth__inv_1\n", "", 1)))


def _gds_without_cell(d):
    lef, gds = write_library(d, drop_gds_cell="synth__inv_1")
    return _base(d, lef=lef, gds=gds)


def _missing_layer(d):
    return _base(d, lef=_write(d, "layer.lef", _lef_text(d).replace("LAYER met2 ;", "LAYER met9 ;")))


def _unknown_site(d):
    return _base(d, lef=_write(d, "site.lef", _lef_text(d).replace("  SITE sc12t ;", "  SITE sc99 ;")))


def _site_option(d):
    return _base(d, extra=("--site", "nosuch"))


def _lef_missing(d):
    return _base(d, lef=d / "nosuch.lef")


def _lef_binary(d):
    p = d / "binary.lef"
    p.write_bytes(b"\0\1\2LEF" * 100)
    return _base(d, lef=p)


def _gds_missing(d):
    return _base(d, gds=d / "nosuch.gds")


def _gds_not_gds(d):
    return _base(d, gds=_write(d, "text.gds", "this is no GDS stream\n" * 20))


def _cells_match_nothing(d):
    return _base(d, extra=("--cells", "nosuch*"))


def _out_is_file(d):
    return _base(d, out=_write(d, "out.txt", "a file\n"))


def _out_read_only(d):
    out = d / "ro"
    out.mkdir()
    out.chmod(0o555)
    return _base(d, out=out)


def _out_unwritable(d):
    return _base(d, out="/proc/self/cellaudit_out")


def _unknown_check(d):
    return _base(d, extra=("--checks", "grid,nosuch"))


def _no_gds_option(d):
    lef, _ = write_library(d)
    return ["--lef", str(TLEF), "--lef", str(lef), "--out", str(d / "out")]


def _views(d, **repl):
    v = write_views(d)
    argv = _base(d, lef=v["lef"], gds=v["gds"])
    for lib in v["libs"]:
        argv += ["--lib", str(lib)]
    argv += ["--verilog", str(v["verilog"]), "--cdl", str(v["cdl"])]
    for key, (find, sub) in repl.items():
        path = v["libs"][1] if key == "lib" else v[key]
        text = path.read_text()
        path.write_text(text[:text.index(find)] if sub is None else text.replace(find, sub, 1))
    return argv


def _lib_truncated(d):
    return _views(d, lib=("  cell (synth__pclk_4)", None))


def _lib_bad_number(d):
    return _views(d, lib=('index_1 ("0.05', 'index_1 ("0.0x5'))


def _lib_missing(d):
    argv = _views(d)
    argv[argv.index("--lib") + 1] = str(d / "nosuch.lib")
    return argv


def _verilog_ifdef(d):
    v = write_views(d)
    v["verilog"].write_text("`ifdef USE_POWER_PINS\n" + v["verilog"].read_text())
    return _views_argv(d, v)


def _verilog_no_endmodule(d):
    v = write_views(d)
    t = v["verilog"].read_text()
    v["verilog"].write_text(t[:t.rindex("endmodule")])
    return _views_argv(d, v)


def _cdl_no_ends(d):
    v = write_views(d)
    t = v["cdl"].read_text()
    v["cdl"].write_text(t[:t.rindex(".ENDS")])
    return _views_argv(d, v)


def _views_argv(d, v):
    argv = _base(d, lef=v["lef"], gds=v["gds"])
    for lib in v["libs"]:
        argv += ["--lib", str(lib)]
    return argv + ["--verilog", str(v["verilog"]), "--cdl", str(v["cdl"])]


@contextlib.contextmanager
def _swapped(module, name, replacement):
    """module.name replaced for the duration (forked workers inherit it)."""
    real = getattr(module, name)
    setattr(module, name, replacement)
    try:
        yield
    finally:
        setattr(module, name, real)


def _write_fails(d):
    """The disk fills while the reports are written (the third report's write raises ENOSPC)."""
    from cellaudit.checks import report
    real = report.write_atomic_json
    calls = {"n": 0}

    def failing(path, doc, **kw):
        calls["n"] += 1
        if calls["n"] == 3:
            raise OSError(28, "No space left on device")
        return real(path, doc, **kw)

    return _base(d), _swapped(report, "write_atomic_json", failing)


def _check_crashes(d):
    """A bug in a check (it raises): exit 3, one line, no traceback without --debug."""
    from cellaudit.checks import grid

    def broken(ctx):
        raise ZeroDivisionError("division by zero")

    return _base(d), _swapped(grid, "run", broken)


CASES = [
    Case("lef_cut_in_macro", "LEF cut inside a MACRO", _cut_inside_macro, 2, ("trunc.lef", "synth__pclk_4", "no END")),
    Case("lef_cut_at_macro", "LEF cut at a MACRO boundary (no END LIBRARY)", _cut_at_macro_boundary, 2,
         ("cut.lef", "no END LIBRARY")),
    Case("lef_macro_no_end", "a MACRO without its END", _macro_without_end, 2, ("noend.lef", "synth__inv_1", "no END")),
    Case("lef_missing", "LEF file missing", _lef_missing, 2, ("nosuch.lef", "not found")),
    Case("lef_binary", "LEF file with binary data", _lef_binary, 2, ("binary.lef", "binary")),
    Case("lef_layer", "a macro layer the tech LEF lacks", _missing_layer, 2, ("layer.lef", "synth__pclk_4", "met9")),
    Case("lef_site", "a macro on an unknown site", _unknown_site, 2, ("site.lef", "sc99")),
    Case("site_option", "--site naming no site", _site_option, 2, ("nosuch", "unknown site")),
    Case("gds_cell", "a LEF macro missing from the GDS", _gds_without_cell, 2, ("synth.gds", "synth__inv_1", "not in the GDS")),
    Case("gds_missing", "GDS file missing", _gds_missing, 2, ("nosuch.gds", "not found")),
    Case("gds_not_gds", "a text file given as GDS", _gds_not_gds, 2, ("text.gds", "could not be read")),
    Case("cells_none", "--cells matching no macro", _cells_match_nothing, 2, ("nosuch*", "no LEF macro matches")),
    Case("out_file", "--out is a file", _out_is_file, 2, ("out.txt", "is a file")),
    Case("out_read_only", "--out is a read-only directory", _out_read_only, 2, ("ro", "read-only")),
    Case("out_unwritable", "--out cannot be created", _out_unwritable, 2, ("/proc/self/cellaudit_out", "cannot be created")),
    Case("check_unknown", "--checks naming no check", _unknown_check, 2, ("nosuch", "unknown check")),
    Case("usage", "--gds missing (usage)", _no_gds_option, 2, ("usage error", "--gds")),
    Case("lib_missing", "Liberty file missing", _lib_missing, 2, ("nosuch.lib", "not found")),
    Case("lib_truncated", "Liberty cut inside the library group", _lib_truncated, 2,
         ("synth__tt_025C_1v80.lib", "not closed")),
    Case("lib_number", "a Liberty table value that is no number", _lib_bad_number, 2,
         ("synth__tt_025C_1v80.lib", "0.0x5", "not a number")),
    Case("verilog_ifdef", "Verilog `ifdef without `endif", _verilog_ifdef, 2, ("synth.v", "`endif")),
    Case("verilog_module", "Verilog module without endmodule", _verilog_no_endmodule, 2, ("synth.v", "endmodule")),
    Case("cdl_ends", "CDL .SUBCKT without .ENDS", _cdl_no_ends, 2, ("synth.cdl", ".ENDS")),
    Case("write_fails", "the disk fills while reports are written", _write_fails, 3, ("cannot write", "No space left")),
    Case("check_crashes", "a check raises (a bug of the audit)", _check_crashes, 3,
         ("internal error", "check grid", "ZeroDivisionError", "--debug")),
]


def run_case(case: Case, d: Path, debug: bool = False) -> tuple[int, str, Path]:
    """Run one case in directory d: (exit code, stderr, report directory)."""
    from cellaudit.checks import cli_audit
    made = case.make(d)
    argv, patch = (made if isinstance(made, tuple) else (made, contextlib.nullcontext()))
    argv = ["audit", *argv] + (["--debug"] if debug else [])
    err = io.StringIO()
    with patch, contextlib.redirect_stderr(err), contextlib.redirect_stdout(io.StringIO()):
        code = cli_audit._standalone(argv)
    out = Path(argv[argv.index("--out") + 1]) if "--out" in argv else d / "out"
    return code, err.getvalue(), out


def normalise(msg: str, d: Path) -> str:
    return re.sub(re.escape(str(d)), "DIR", msg).replace(PDK, "$PDK_ROOT").strip()


def table() -> str:
    rows = ["| case | bad input | exit | message |", "|---|---|---:|---|"]
    for case in CASES:
        with tempfile.TemporaryDirectory() as tmp:
            d = Path(tmp)
            try:
                code, err, _ = run_case(case, d)
            finally:
                for p in d.rglob("*"):
                    if p.is_dir():
                        p.chmod(0o755)
            msg = normalise(err, d).replace("|", "\\|")
            rows.append(f"| `{case.name}` | {case.what} | {code} | `{msg}` |")
    return "\n".join(rows)


if __name__ == "__main__":
    sys.stdout.write(table() + "\n")
