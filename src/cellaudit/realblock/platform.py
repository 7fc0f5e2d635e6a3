"""The ORFS platform of splitclock_sc12t (flow/platform/splitclock_sc12t): the values its Makefile
and Tcl take from the repository, its run-time layer map and its committed KLayout layer
properties.

* `make-vars`: the SC12T_* variables config.mk exports (tap distance from LU.2/LU.3, rail width,
  track plan from tech/sky130/template.yaml), one `NAME=value` a line.
* `prepare --build build`: writes the LEF/DEF -> GDS layer map the GDS step reads
  (GDS_LAYER_MAP, build/real_blocks/platform/splitclock_sc12t.map) from tech/sky130/layers.yaml,
  with cellaudit.block.merge's table, so the routed DEF and our cells land on the same layers;
  the block's pin shapes go to the drawing layers as well (their metal, as the DRC decks read it).
* `lyp --write | --check`: the committed KLayout layer properties (splitclock_sc12t.lyp) are
  generated from tech/sky130/layers.yaml; --check fails when the committed file differs.
"""
from __future__ import annotations

import argparse
import os
import sys
import tempfile
from pathlib import Path

from ..errors import CellAuditError
from ..tech import ROOT, load

LIB = "splitclock_sc12t"
PLATFORM_DIR = ROOT / "flow" / "platform" / LIB
LYP = PLATFORM_DIR / f"{LIB}.lyp"
MAP_NAME = f"{LIB}.map"


def runtime_dir(build: Path | str) -> Path:
    """Where the run-time copies a tool needs live (under build/, never in the platform)."""
    return Path(build).resolve() / "real_blocks" / "platform"


def make_vars() -> dict[str, str]:
    """SC12T_* variables of config.mk: tap distance (cellaudit.block.run.tap_distance), met1 rail
    width and the track plan of tech/sky130/template.yaml."""
    from ..block.run import tap_distance

    t = load().template
    h, v = t["tracks"]["horizontal"], t["tracks"]["vertical"]
    return {
        "SC12T_TAP_DISTANCE": f"{tap_distance():.3f}",
        "SC12T_RAIL_WIDTH": f"{float(t['rails']['width']):g}",
        "SC12T_TRACK_PITCH_H": f"{float(h['pitch']):g}",
        "SC12T_TRACK_OFFSET_H": f"{float(h['offset']):g}",
        "SC12T_TRACK_PITCH_V": f"{float(v['pitch']):g}",
        "SC12T_TRACK_OFFSET_V": f"{float(v['offset']):g}",
    }


def write_atomic(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    with os.fdopen(fd, "w") as fh:
        fh.write(text)
    os.replace(tmp, path)
    return path


def prepare(build: Path | str) -> Path:
    """Write the GDS step's layer map under build/; returns its path."""
    from ..block.merge import layer_table, write_map

    out = runtime_dir(build)
    out.mkdir(parents=True, exist_ok=True)
    tmp = out / f".{MAP_NAME}.tmp"
    write_map(tmp, layer_table(), pins_drawn=True)
    os.replace(tmp, out / MAP_NAME)
    return out / MAP_NAME


# display colours of the layer properties, by layer name (anything else grey)
_COLOURS = {"nwell": "#268c6b", "diff": "#00cc66", "tap": "#00cc66", "poly": "#ff0000",
            "licon1": "#ffff00", "li1": "#ffa6ff", "mcon": "#ffffff", "met1": "#0000ff",
            "via": "#9999ff", "met2": "#ff00ff", "via2": "#ffccff", "met3": "#00ffff",
            "via3": "#ccffff", "met4": "#804000", "via4": "#ffcc99", "met5": "#ffcc00",
            "prBoundary": "#ccccd9"}


def lyp_text() -> str:
    layers = load().layers
    out = ['<?xml version="1.0" encoding="utf-8"?>',
           f"<!-- {LIB} layer properties: generated from tech/sky130/layers.yaml by "
           "cellaudit.realblock.platform (do not edit) -->",
           "<layer-properties>"]
    for purpose in ("drawing", "pin", "label"):
        for name, (layer, dtype) in layers[purpose].items():
            colour = _COLOURS.get(name, "#a0a0a0")
            pattern = {"drawing": "I1", "pin": "I9", "label": "I0"}[purpose]
            out += [" <properties>",
                    f"  <frame-color>{colour}</frame-color>", f"  <fill-color>{colour}</fill-color>",
                    f"  <dither-pattern>{pattern}</dither-pattern>", "  <valid>true</valid>",
                    f"  <visible>{'true' if purpose != 'label' else 'false'}</visible>",
                    f"  <name>{name}.{purpose} - {layer}/{dtype}</name>",
                    f"  <source>{layer}/{dtype}@1</source>", " </properties>"]
    out.append("</layer-properties>")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cellaudit.realblock.platform",
                                 description="Values and generated files of the splitclock_sc12t ORFS platform.")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("make-vars", help="print the SC12T_* variables config.mk exports, NAME=value a line")
    p = sub.add_parser("prepare", help="write the run-time layer map under BUILD/real_blocks/platform")
    p.add_argument("--build", default="build", help="build directory (default: build)")
    l = sub.add_parser("lyp", help="the committed KLayout layer properties")
    g = l.add_mutually_exclusive_group(required=True)
    g.add_argument("--write", action="store_true", help="rewrite flow/platform/splitclock_sc12t/splitclock_sc12t.lyp")
    g.add_argument("--check", action="store_true", help="exit 1 when the committed file is not the generated one")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "make-vars":
            for k, v in make_vars().items():
                print(f"{k}={v}")
        elif args.cmd == "prepare":
            print(prepare(args.build))
        elif args.write:
            write_atomic(LYP, lyp_text())
        elif not LYP.is_file() or LYP.read_text() != lyp_text():
            print(f"cellaudit realblock: error: {LYP}: differs from tech/sky130/layers.yaml "
                  f"(python -m cellaudit.realblock.platform lyp --write)", file=sys.stderr)
            return 1
    except CellAuditError as exc:
        print(f"cellaudit realblock: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
