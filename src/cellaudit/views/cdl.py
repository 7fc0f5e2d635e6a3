"""Netlist views of the hand-written schematics: lib/<lib>.cdl and lib/<lib>.spice.

CDL, in the kit's layout (.SUBCKT / *.PININFO pin:I|O / one device a line / .ENDS name), with
one difference: devices stay X instances of the full model names (sky130_fd_pr__nfet_01v8 ...)
as in the schematics, because netgen with the kit setup matches those against a Magic
extraction while the kit's own `M... nfet_01v8` form does not match (docs/spec.md 6.4, cdl view).
SPICE: the schematics' .subckt blocks as written, one file. Both write each .subckt line in the
library's declared port order (library.pin_order).

`python -m cellaudit.views.cdl [--out lib]` rewrites both; `--check` compares instead."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .. import library
from ..errors import CellAuditError
from ..char.engine import write_atomic
from ..tools import netgen
from ..tech import ROOT, load



def _subckt(cell) -> tuple[list[str], list[str]]:
    """(ports in the declared order, device lines) of the cell's .subckt in its schematic
    (netgen.subckt_body: continuations joined)."""
    if not cell.schematic.is_file():
        raise CellAuditError(f"{cell.schematic}: hand-written schematic missing")
    if not netgen.has_subckt(cell.schematic, cell.full_name):
        raise CellAuditError(f"{cell.schematic}: no .subckt {cell.full_name}")
    ports, devices = netgen.subckt_body(cell.schematic, cell.full_name)
    declared = library.pin_order(cell)
    if sorted(ports) != sorted(declared):
        raise CellAuditError(f"{cell.schematic}: .subckt ports {ports} are not the declared ports {declared}")
    # the declared order, whatever the schematic's line says (LVS holds the schematic to it)
    return declared, [" ".join(d.split()) for d in devices]


def _direction(cell, pin: str) -> str:
    d = (cell.spec.get("pins") or {}).get(pin)
    d = d.get("dir", "") if isinstance(d, dict) else (d or "")
    return "O" if str(d).upper() == "OUTPUT" else "I"


def cdl(cells) -> str:
    lib = load().template["library"]
    out = [f"* {lib}: CDL of the hand-written schematics (cells/*/<cell>.spice),",
           "* written by `python -m cellaudit.views.cdl`.", ""]
    for c in cells:
        ports, devices = _subckt(c)
        out += [f".SUBCKT {c.full_name} {' '.join(ports)}",
                "*.PININFO " + " ".join(f"{p}:{_direction(c, p)}" for p in ports)]
        out += devices
        out += [f".ENDS {c.full_name}", ""]
    return "\n".join(out)


def spice(cells) -> str:
    lib = load().template["library"]
    out = [f"* {lib}: SPICE view, the hand-written schematics (cells/*/<cell>.spice),",
           "* written by `python -m cellaudit.views.cdl`. Models: $PDK_ROOT/sky130A/libs.tech/"
           "combined/sky130.lib.spice.", ""]
    for c in cells:
        ports, devices = _subckt(c)
        out += [f".subckt {c.full_name} {' '.join(ports)}", *devices, ".ends", ""]
    return "\n".join(out)


def views(out_dir: Path) -> dict[Path, str]:
    cells = library.shipped(library.discover())
    lib = load().template["library"]
    return {out_dir / f"{lib}.cdl": cdl(cells), out_dir / f"{lib}.spice": spice(cells)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cellaudit.views.cdl", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default=str(ROOT / "lib"), help="directory of the views (default: lib/)")
    ap.add_argument("--check", action="store_true",
                    help="compare the files in --out with a fresh generation instead of writing (default: write)")
    a = ap.parse_args(argv)
    try:
        files = views(Path(a.out))
    except CellAuditError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    bad = 0
    for path, text in files.items():
        if a.check:
            if not path.is_file() or path.read_text() != text:
                print(f"error: {path} is stale: run `make views`", file=sys.stderr)
                bad = 1
            continue
        write_atomic(path, text)
        print(f"views: {path}")
    return bad


if __name__ == "__main__":
    sys.exit(main())
