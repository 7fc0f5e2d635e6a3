"""`cellaudit audit`: the argparse subcommand. register(subparsers) adds it.

Exit codes: 0 no error finding, 1 error findings, 2 bad input or usage, 3 internal error. Every
failure is one line on stderr naming the file (and cell) and what is wrong; --debug adds the
traceback of an internal error."""
from __future__ import annotations

import argparse
import sys
import traceback
import types

from ..errors import CellAuditError

HELP = "placement-safety and view-consistency checks on a standard-cell library"
EXIT_CLEAN, EXIT_FINDINGS, EXIT_BAD_INPUT, EXIT_INTERNAL = 0, 1, 2, 3


def register(subparsers) -> argparse.ArgumentParser:
    from . import NAMES
    p = subparsers.add_parser("audit", help=HELP, description=HELP + ". Exit 0 clean, 1 findings, 2 bad "
                              "input or usage, 3 internal error.")
    p.add_argument("--lef", action="append", required=True, metavar="FILE",
                   help="LEF file; repeat, tech LEF first (as OpenROAD reads them)")
    p.add_argument("--gds", required=True, metavar="FILE", help="GDS holding every audited cell")
    p.add_argument("--lib", action="append", default=[], metavar="FILE",
                   help="Liberty file, one per corner; repeat (default: none; the liberty check then does not run)")
    p.add_argument("--verilog", action="append", default=[], metavar="FILE",
                   help="Verilog models, compared by views with USE_POWER_PINS and FUNCTIONAL defined; repeat "
                        "(default: none)")
    p.add_argument("--cdl", action="append", default=[], metavar="FILE",
                   help="CDL/SPICE netlist of the cells, compared by views; repeat (default: none)")
    p.add_argument("--rules", metavar="FILE", default=None, help="rule table (default tech/sky130/rules.yaml)")
    p.add_argument("--site", metavar="NAME", default=None, help="site to audit (default: the macros' most used SITE)")
    p.add_argument("--cells", metavar="PATTERN", default=None,
                   help="glob(s) of cell names, comma separated (default: every cell)")
    p.add_argument("--checks", metavar="LIST", default=None,
                   help=f"comma-separated checks to run (default: all of {', '.join(NAMES)})")
    p.add_argument("--skip", metavar="LIST", default=None, help="comma-separated checks not to run (default: none)")
    p.add_argument("--out", required=True, metavar="DIR",
                   help="report directory, checked (not a file, writable) before any work; created if missing")
    p.add_argument("--debug", action="store_true", help="print the traceback of an internal error (default: off)")
    p.set_defaults(func=main)
    p.error = types.MethodType(_Parser.error, p)     # usage errors as one line under any parent parser
    return p


def main(args) -> int:
    from .run import InternalError, audit
    try:
        s = audit(args.lef, args.gds, args.out, rules=args.rules, site=args.site, cells=args.cells,
                  libs=args.lib, verilogs=args.verilog, cdls=args.cdl, checks=args.checks, skip=args.skip)
    except CellAuditError as exc:
        print(f"cellaudit audit: error: {exc}", file=sys.stderr)
        return EXIT_BAD_INPUT
    except InternalError as exc:
        if args.debug and exc.detail:
            sys.stderr.write(exc.detail)
        print(f"cellaudit audit: internal error: {exc}" + ("" if args.debug else " (--debug shows the traceback)"),
              file=sys.stderr)
        return EXIT_INTERNAL
    except KeyboardInterrupt:
        print("cellaudit audit: interrupted", file=sys.stderr)
        return EXIT_INTERNAL
    except Exception as exc:          # a bug of the audit: one line, the traceback only with --debug
        if args.debug:
            traceback.print_exc()
        print(f"cellaudit audit: internal error: {type(exc).__name__}: {exc}"
              + ("" if args.debug else " (--debug shows the traceback)"), file=sys.stderr)
        return EXIT_INTERNAL
    parts = ", ".join(f"{n} {c['failed']}/{c['cells']} failed" for n, c in s["checks"].items())
    print(f"audit: {s['cells']} cells, {s['errors']} errors, {s['warnings']} warnings ({parts}); "
          f"{s['seconds']['total']:.2f} s; reports in {args.out}")
    return s["exit_code"]


class _Parser(argparse.ArgumentParser):
    """Usage errors as one line and exit 2 (argparse's own code)."""

    def error(self, message):
        print(f"cellaudit audit: usage error: {message}", file=sys.stderr)
        raise SystemExit(EXIT_BAD_INPUT)


def _standalone(argv=None) -> int:
    parser = _Parser(prog="cellaudit")
    sub = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)
    register(sub)
    try:
        args = parser.parse_args(argv)
    except SystemExit as exc:
        return int(exc.code or 0)
    return args.func(args)


if __name__ == "__main__":
    # a process that only audits: nothing to free (run.KEEP holds the big objects), exit at once
    import os

    from . import run
    run.KEEP = []
    code = _standalone()
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(code)
