"""`cellaudit signoff --build DIR --jobs N [--cells PATTERN] [--schematics DIR]`: registered by
cellaudit.cli. Exit 0 when every cell, the array, the KLayout sheet and the kit XOR pass, else 1;
each failure is one line naming the cell and the step."""
from __future__ import annotations

import argparse
import os
import sys



def _fmt(v) -> str:
    return "-" if v is None else str(v)


def main(args: argparse.Namespace) -> int:
    from .extraction import NET_C_TOLERANCE
    from .runner import run_signoff  # heavy imports only when the command runs
    s = run_signoff(args.build, jobs=args.jobs, cells=args.cells, schematic_dir=args.schematics)
    for name, e in list(s["cells"].items()) + [("array", s["array"])]:
        line = (f"{'ok  ' if e['ok'] else 'FAIL'} {name}: magic {_fmt(e.get('drc_magic'))}"
                f" ({_fmt(e.get('drc_magic_boxes'))} boxes), klayout {_fmt(e.get('drc_klayout'))}")
        if name != "array":
            line += f", lvs {_fmt(e.get('lvs'))}"
        print(line)
        for err in e.get("errors", []):
            print(f"cellaudit signoff: error: {err}", file=sys.stderr)
    cells = s["cells"].values()
    ran = sum(e.get("extracted") == "magic" for e in cells)
    back = sum(e.get("extracted") == "read back" for e in cells)
    par = [e["parasitics"] for e in cells if e.get("parasitics")]
    worst = max((p["worst"] for p in par), default=[0.0, "-"])
    print(f"extraction: {ran} cells by one Magic run each, {back} read back "
          f"({os.path.join(args.build, 'extract')}); capacitance per net against the plain "
          f"netlist: {len(par)} cells, {sum(len(p['over']) for p in par)} nets over "
          f"{NET_C_TOLERANCE:.0%}, largest difference {worst[0]:.2%} (net {worst[1]}); "
          f"{sum(bool(e.get('split_pins')) for e in cells)} cells with a split pin")
    sh = s.get("klayout_sheet") or {}
    if sh:
        print(f"{'ok  ' if not sh['errors'] else 'FAIL'} KLayout deck on the sheet of every cell: "
              f"{sh['times'].get('drc_klayout', '-')} s, {sh.get('unattributed', 0)} markers outside a cell")
        for err in sh["errors"]:
            print(f"cellaudit signoff: error: {err}", file=sys.stderr)
    x = s["kit_xor"]
    print(f"{'ok  ' if x['ok'] else 'FAIL'} kit XOR: equal to a sky130_fd_sc_hd cell: {x.get('equal', '-')}, "
          f"smallest XOR {x.get('smallest_xor_um2')} um2 (vs {x.get('smallest_pair')})")
    n_bad = sum(not e["ok"] for e in s["cells"].values()) + (not s["array"]["ok"]) + (not x["ok"])
    print(f"signoff: {len(s['cells']) + 2 - n_bad} passed, {n_bad} failed in {s['seconds']} s "
          f"({os.path.join(args.build, 'signoff', 'summary.json')})")
    return 0 if s["ok"] else 1


def register(subparsers) -> argparse.ArgumentParser:
    p = subparsers.add_parser("signoff", help="Magic/KLayout DRC and netgen LVS of every cell and an abutment array")
    p.add_argument("--build", default="build", help="build directory holding gds/ (default: build)")
    p.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel cells (default: all cores)")
    p.add_argument("--cells", default=None, help="only cells whose name or <name> matches this glob")
    p.add_argument("--schematics", default=None,
                   help="a cells folder laid out as cells/ of the repo (default: that one): <folder>/cell.yaml "
                        "with the schematic it names, read as the default is (a DSCRL folder has no drive suffix)")
    p.set_defaults(func=main)
    return p


if __name__ == "__main__":
    from ..cli import main as cli_main
    sys.exit(cli_main(["signoff"] + sys.argv[1:]))
