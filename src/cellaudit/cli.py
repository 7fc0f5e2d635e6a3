"""cellaudit command line: build the library, sign it off, audit a cell set."""
from __future__ import annotations

import argparse
import importlib
import sys
from pathlib import Path

from . import env
from .errors import CellAuditError

# Subcommands that live in their own packages register themselves here.
PLUGINS = ("cellaudit.signoff.cli_signoff", "cellaudit.checks.cli_audit", "cellaudit.dscrl_map.cli",
           "cellaudit.spec")


def _build(args) -> int:
    from .build import build
    return build(Path(args.out), args.cells, jobs=args.jobs)


def _place(args) -> int:
    from .placements import run
    return run(args.cells, jobs=args.jobs, check=args.check)


def _area(args) -> int:
    from .area import report
    print(report(Path(args.lef), Path(args.out)), end="")
    return 0


def _liberty(args) -> int:
    from .char.liberty_run import cli
    return cli(args)


def _resim(args) -> int:
    from .char.resim import cli
    return cli(args)


def parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="cellaudit", description=__doc__)
    ap.add_argument("--debug", action="store_true",
                    help="show the Python traceback of an error (default: one line)")
    sub = ap.add_subparsers(dest="command", required=True)
    b = sub.add_parser("build", help="draw every cell: GDS to OUT/gds, LEF and Verilog to lib/")
    b.add_argument("--out", default="build", help="build directory (default: build)")
    b.add_argument("--cells", default=None,
                   help="glob over cell names; a partial build leaves lib/ untouched (default: every cell)")
    b.add_argument("--jobs", type=int, default=None,
                   help="cells drawn in parallel (default: every core)")
    b.set_defaults(func=_build)
    pl = sub.add_parser("place", help="search each cell's placement, write cells/*/placement.yaml "
                        "(--check: compare, write nothing)")
    from .placements import add_arguments as place_arguments
    place_arguments(pl)
    pl.set_defaults(func=_place)
    a = sub.add_parser("area", help="write the area table of our LEF beside sky130_fd_sc_hd")
    a.add_argument("--lef", default="lib/splitclock_sc12t.lef",
                   help="our library LEF (default: lib/splitclock_sc12t.lef)")
    a.add_argument("--out", default="reports/area.md", help="the report to write (default: reports/area.md)")
    a.set_defaults(func=_area)
    lb = sub.add_parser("liberty", help="characterise every cell at the shipped corners, write lib/*.lib")
    from .char.liberty_run import add_arguments
    add_arguments(lb)
    lb.set_defaults(func=_liberty)
    rs = sub.add_parser("resim", help="re-simulate one arc of every cell at one table point against "
                        "lib/*.lib (docs/spec.md 6.8), write BUILD/resim/arcs.md")
    from .char.resim import add_arguments as resim_arguments
    resim_arguments(rs)
    rs.set_defaults(func=_resim)
    for mod in PLUGINS:
        try:
            importlib.import_module(mod).register(sub)
        except ModuleNotFoundError as exc:
            if exc.name is None or not mod.startswith(exc.name):
                raise
    return ap


def main(argv=None) -> int:
    """Exit 0 done, 1 findings/failures the command reports, 2 bad input or environment (one
    line: `cellaudit <command>: error: <file or cell>: <what is wrong>`), 3 internal error."""
    args = parser().parse_args(argv)
    cmd = args.command
    try:
        if cmd in env.NEEDS:  # the environment, checked once before any work
            env.require(cmd)
        return int(args.func(args) or 0)
    except CellAuditError as exc:
        if args.debug:
            raise
        print(f"cellaudit {cmd}: error: {exc}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print(f"cellaudit {cmd}: interrupted", file=sys.stderr)
        return 130
    except Exception as exc:  # a bug of ours: say so in one line, the traceback with --debug
        if args.debug:
            raise
        print(f"cellaudit {cmd}: internal error: {exc.__class__.__name__}: {exc} (run with --debug "
              "for the traceback)", file=sys.stderr)
        return 3


if __name__ == "__main__":
    sys.exit(main())
