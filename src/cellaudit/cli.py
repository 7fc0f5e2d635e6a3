"""cellaudit command line: build the library, sign it off, audit a cell set."""
from __future__ import annotations

import argparse
import importlib
import sys
from pathlib import Path

from .errors import CellAuditError

# Subcommands that live in their own packages register themselves here.
PLUGINS = ("cellaudit.signoff.cli_signoff", "cellaudit.checks.cli_audit", "cellaudit.dscrl_map.cli")


def _build(args) -> int:
    from .build import build
    return build(Path(args.out), args.cells)


def _area(args) -> int:
    from .area import report
    print(report(Path(args.lef), Path(args.out)), end="")
    return 0


def _liberty(args) -> int:
    from .char.liberty_run import run
    return run(Path(args.build), args.jobs)


def parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="cellaudit", description=__doc__)
    sub = ap.add_subparsers(dest="command", required=True)
    b = sub.add_parser("build", help="draw every cell: GDS to OUT/gds, LEF and Verilog to lib/")
    b.add_argument("--out", default="build", help="build directory (default: build)")
    b.add_argument("--cells", default=None, help="glob over cell names (partial build; lib/ untouched)")
    b.set_defaults(func=_build)
    a = sub.add_parser("area", help="write the area table of our LEF beside sky130_fd_sc_hd")
    a.add_argument("--lef", default="lib/splitclock_sc12t.lef")
    a.add_argument("--out", default="reports/area.md")
    a.set_defaults(func=_area)
    lb = sub.add_parser("liberty", help="characterise static cells at three corners, write lib/*.lib")
    lb.add_argument("--build", default="build")
    lb.add_argument("--jobs", type=int, default=1)
    lb.set_defaults(func=_liberty)
    for mod in PLUGINS:
        try:
            importlib.import_module(mod).register(sub)
        except ModuleNotFoundError as exc:
            if exc.name is None or not mod.startswith(exc.name):
                raise
    return ap


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    try:
        return int(args.func(args) or 0)
    except CellAuditError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
