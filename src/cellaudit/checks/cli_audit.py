"""`cellaudit audit`: the argparse subcommand. register(subparsers) adds it; exit 0/1/2."""
from __future__ import annotations

import argparse
import sys

from ..errors import CellAuditError

HELP = "six placement-safety checks on a standard-cell library (LEF + GDS)"


def register(subparsers) -> argparse.ArgumentParser:
    p = subparsers.add_parser("audit", help=HELP, description=HELP)
    p.add_argument("--lef", action="append", required=True, metavar="FILE",
                   help="LEF file; repeat, tech LEF first (as OpenROAD reads them)")
    p.add_argument("--gds", required=True, metavar="FILE", help="GDS holding every audited cell")
    p.add_argument("--rules", metavar="FILE", default=None, help="rule table (default tech/sky130/rules.yaml)")
    p.add_argument("--site", metavar="NAME", default=None, help="site to audit (default: the macros' most used SITE)")
    p.add_argument("--cells", metavar="PATTERN", default=None, help="glob(s) of cell names, comma separated")
    p.add_argument("--out", required=True, metavar="DIR", help="report directory")
    p.set_defaults(func=main)
    return p


def main(args) -> int:
    from .run import audit
    try:
        s = audit(args.lef, args.gds, args.out, rules=args.rules, site=args.site, cells=args.cells)
    except CellAuditError as exc:
        print(f"cellaudit audit: error: {exc}", file=sys.stderr)
        return 2
    parts = ", ".join(f"{n} {c['failed']}/{c['cells']} failed" for n, c in s["checks"].items())
    print(f"audit: {s['cells']} cells, {s['errors']} errors, {s['warnings']} warnings ({parts}); "
          f"{s['seconds']['total']:.2f} s; reports in {args.out}")
    return s["exit_code"]


def _standalone(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="cellaudit")
    sub = parser.add_subparsers(dest="command", required=True)
    register(sub)
    args = parser.parse_args(argv)
    return args.func(args)


if __name__ == "__main__":
    sys.exit(_standalone())
