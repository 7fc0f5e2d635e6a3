"""Cross-check of pin_access against OpenROAD's own access points (detailed router `pin_access`).

One instance of every audited cell, each signal pin on a net of its own, placed in rows of the
cell LEF's site (orientation N, x on a multiple of the site width so the cell sees the tracks in
its own frame as the audit does), tracks from the tech LEF (`make_tracks`), routing layers as
OpenROAD-flow-scripts sets them for sky130hd (met1-met5), then `pin_access`; the script prints
every access point in its master's coordinates. OpenROAD runs through tools/openroad.py.

A pin agrees when OpenROAD and the audit agree whether it can be reached at all and every point
OpenROAD found is one of the audit's (OpenROAD stops adding points once a pin has three far enough
apart, so the audit's set may be larger). The result is cached under the work directory by a hash
of the LEF files, the cell list, the script and the OpenROAD version: `make audit-hd` after an
unrelated change does not repeat the ~5 min run."""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

from ..errors import CellAuditError
from ..tools import openroad

ROUTING_LAYERS = "met1-met5"     # OpenROAD-flow-scripts sky130hd MIN/MAX_ROUTING_LAYER
GAP_SITES = 4                    # free sites between two instances
ROW_WIDTH_NM = 200_000
MARKER = "PA_DONE"

TCL = """\
foreach lef $::env(PA_LEFS) {{ read_lef $lef }}
read_def $::env(PA_DEF)
make_tracks
set_routing_layers -signal {layers}
set_thread_count $::env(PA_THREADS)
pin_access
set block [ord::get_db_block]
foreach ap [$block getAccessPoints] {{
  set mpin [$ap getMPin]
  if {{$mpin == "NULL"}} continue
  set mterm [$mpin getMTerm]
  set pt [$ap getPoint]
  puts "AP [[$mterm getMaster] getName] [$mterm getName] [lindex $pt 0] [lindex $pt 1] [[$ap getLayer] getName]"
}}
puts {marker}
"""


def write_def(lib, path: Path, drop=frozenset()) -> dict:
    """A DEF with one instance per audited cell, every signal pin but those in `drop` ((cell, pin))
    on a net; returns {instance: cell}."""
    sw, sh = lib.site_w, lib.site_h
    step = sw
    x, row, comps, nets, insts = 0, 0, [], [], {}
    for i, (name, c) in enumerate(sorted(lib.cells.items())):
        if x and x + c.width > ROW_WIDTH_NM:
            x, row = 0, row + 1
        comps.append(f"- u{i} {name} + PLACED ( {x} {row * sh} ) N ;")
        insts[f"u{i}"] = name
        for p in c.pins.values():
            if not p.is_power and (name, p.name) not in drop:
                nets.append(f"- n{i}_{p.name} ( u{i} {p.name} ) ;")
        x += math.ceil((c.width + GAP_SITES * sw) / step) * step
    width = ROW_WIDTH_NM + 20 * sw * 10
    out = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pa_check ;",
           "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {width} {(row + 1) * sh} ) ;"]
    out += [f"ROW ROW_{r} {lib.site} 0 {r * sh} N DO {width // sw} BY 1 STEP {sw} 0 ;" for r in range(row + 1)]
    out += [f"COMPONENTS {len(comps)} ;", *comps, "END COMPONENTS", f"NETS {len(nets)} ;", *nets, "END NETS",
            "END DESIGN"]
    path.write_text("\n".join(out) + "\n")
    return insts


def _version() -> str:
    exe = shutil.which("openroad")
    if exe is None:
        raise CellAuditError("openroad: not on PATH (needed for the pin access cross-check)")
    try:
        return subprocess.run([exe, "-version"], capture_output=True, text=True, timeout=60).stdout.strip()
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise CellAuditError(f"openroad: -version failed ({exc})") from None


def openroad_points(lib, work_dir, threads: int = 2, timeout: float = 3600) -> tuple[dict, dict]:
    """({cell: {pin: set((x, y))}}, run info) from OpenROAD's pin_access (cached in work_dir)."""
    work = Path(work_dir)
    work.mkdir(parents=True, exist_ok=True)
    script = TCL.format(layers=ROUTING_LAYERS, marker=MARKER)
    h = hashlib.sha256()
    for p in lib.lefs:
        h.update(Path(p).read_bytes())
    h.update("\n".join(sorted(lib.cells)).encode())
    h.update(script.encode())
    h.update(_version().encode())
    key = h.hexdigest()[:16]
    cache = work / f"openroad_points_{key}.json"
    if cache.is_file():
        doc = json.loads(cache.read_text())
        return _from_json(doc["points"]), dict(doc["info"], cached=True)
    (work / "pa.tcl").write_text(script)
    env = {"PA_LEFS": " ".join(str(Path(p).resolve()) for p in lib.lefs),
           "PA_DEF": str((work / "pa.def").resolve()), "PA_THREADS": str(threads)}
    t0 = time.perf_counter()
    # pin_access stops with DRT-0073 on a connected pin it cannot reach: note those pins (they have
    # no OpenROAD access point) and run again with them unconnected
    no_ap = set()
    for _ in range(3):
        insts = write_def(lib, work / "pa.def", frozenset(no_ap))
        try:
            res = openroad.run(work / "pa.tcl", work, "pin_access_crosscheck", marker=MARKER, timeout=timeout,
                               env=env)
            break
        except CellAuditError:
            log = Path(work / "pin_access_crosscheck.openroad.log").read_text(errors="replace")
            found = {(insts.get(m.group(1), "?"), m.group(2))
                     for m in re.finditer(r"DRT-0073\] No access point for (\S+)/(\S+) ", log)}
            if not found or found <= no_ap:
                raise
            no_ap |= found
    else:
        raise CellAuditError("pin_access_crosscheck: openroad: still failing after dropping unreachable pins")
    n = len(insts)
    pts = defaultdict(lambda: defaultdict(set))
    for ln in res.output.splitlines():
        if ln.startswith("AP "):
            _, master, pin, x, y, _layer = ln.split()[:6]
            pts[master][pin].add((int(x), int(y)))
    for cell, pin in no_ap:
        pts[cell][pin] = set()
    info = {"instances": n, "seconds": round(time.perf_counter() - t0, 1), "threads": threads,
            "openroad": _version(), "log": res.log, "no_access_point": sorted(f"{c}/{p}" for c, p in no_ap)}
    cache.write_text(json.dumps({"info": info, "points": {c: {p: sorted(s) for p, s in d.items()}
                                                          for c, d in pts.items()}}))
    return _from_json(json.loads(cache.read_text())["points"]), dict(info, cached=False)


def _from_json(doc) -> dict:
    return {c: {p: {tuple(v) for v in s} for p, s in d.items()} for c, d in doc.items()}


def compare(ours: dict, theirs: dict) -> dict:
    """Agreement per pin (see the module doc) and the pins that disagree."""
    pins = agree = reach = contained = or_points = missed = 0
    differ = []
    for cell in sorted(ours):
        for pin in sorted(ours[cell]):
            a = ours[cell][pin]
            b = theirs.get(cell, {}).get(pin, set())
            pins += 1
            same_reach = bool(a) == bool(b)
            inside = b <= a
            reach += same_reach
            contained += inside
            or_points += len(b)
            missed += len(b - a)
            if same_reach and inside:
                agree += 1
            else:
                differ.append({"cell": cell, "pin": pin, "audit": len(a), "openroad": len(b),
                               "openroad_only": sorted(b - a)[:6]})
    return {"pins": pins, "agree": agree, "percent": round(100.0 * agree / pins, 2) if pins else None,
            "reach_agree": reach, "contained": contained, "openroad_points": or_points,
            "openroad_points_missed": missed, "differ": differ}


def crosscheck(ctx, work_dir, threads: int = 2) -> dict:
    from .pin_access import all_points
    theirs, info = openroad_points(ctx.lib, work_dir, threads)
    return {**compare(all_points(ctx), theirs), "run": info}


def main(argv=None) -> int:
    from .. import tech as techmod
    from . import library
    from .common import Ctx
    ap = argparse.ArgumentParser(description="Compare the audit's pin access points with OpenROAD's pin_access.")
    ap.add_argument("--lef", action="append", required=True, help="LEF file; repeat, tech LEF first")
    ap.add_argument("--gds", required=True, help="GDS of the cells")
    ap.add_argument("--cells", default=None, help="glob(s) of cells, comma separated (default: all)")
    ap.add_argument("--work", required=True, help="work directory (DEF, Tcl, log, cache)")
    ap.add_argument("--threads", type=int, default=2, help="OpenROAD threads (default 2)")
    ap.add_argument("--out", required=True, help="JSON result")
    args = ap.parse_args(argv)
    try:
        tech = techmod.load(None)
        lib = library.load(tech, args.lef, args.gds, cells=args.cells)
        res = crosscheck(Ctx(tech, lib, {}), args.work, args.threads)
    except CellAuditError as exc:
        print(f"pa_openroad: error: {exc}", file=sys.stderr)
        return 2
    Path(args.out).write_text(json.dumps(res, indent=1) + "\n")
    print(f"pin access: {res['agree']}/{res['pins']} pins agree with OpenROAD ({res['percent']} %)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
