"""The environment every entry point needs, checked once, up front: the tools on PATH, the kit
under $PDK_ROOT and, for the ORFS targets, $FLOW_HOME. A missing piece is one line naming it
(CellAuditError), never a skip and never a failure per cell later on.

`python -m cellaudit.env NEED [NEED ...]` checks from make; NEED is an entry point of NEEDS or a
tool name."""
from __future__ import annotations

import os
import shutil
import sys
from pathlib import Path

from .errors import CellAuditError

# The tools, what each is for, and the version seen on the machine the README's times come from.
TOOLS = {
    "magic": ("DRC and extraction", "8.3.629"),
    "netgen": ("LVS", "1.5.321"),
    "klayout": ("the kit's DRC deck", "0.30.8"),
    "ngspice": ("simulation and characterisation", "45"),
    "openroad": ("LEF reading in the audit, block place and route", "26Q2"),
    "sta": ("OpenSTA timing of the Liberty views", "3.1.0"),
    "yosys": ("synthesis and the DSCRL mapper", "0.69"),
    "iverilog": ("function tests against the Verilog models", "13.0"),
    "setarch": ("Magic run the same way every time (util-linux)", "2.41.5"),
}
# What each entry point needs: tools, and "pdk" / "flow" for $PDK_ROOT/sky130A and $FLOW_HOME.
NEEDS = {
    "build": (),
    "place": (),
    "area": ("pdk",),
    "signoff": ("pdk", "magic", "setarch", "netgen", "klayout", "ngspice", "iverilog"),
    "audit": ("openroad",),
    "liberty": ("pdk", "magic", "setarch", "ngspice"),
    "resim": ("pdk", "magic", "setarch", "ngspice"),
    "char": ("pdk", "magic", "setarch", "ngspice"),   # the sweep, DSCRL and phase-2 make targets
    "block": ("pdk", "openroad", "magic", "setarch", "netgen", "klayout", "ngspice", "iverilog"),
    "dscrl-power": ("pdk", "flow", "openroad", "yosys", "magic", "setarch", "netgen", "klayout", "ngspice",
                    "iverilog", "sta"),
    "real-blocks": ("pdk", "flow", "openroad", "yosys", "magic", "setarch", "netgen", "klayout", "sta"),
    "test": ("pdk", "magic", "setarch", "netgen", "klayout", "ngspice", "openroad", "sta", "yosys", "iverilog"),
}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CellAuditError("$PDK_ROOT: not set (it must name the directory holding sky130A)")
    if not (Path(root) / "sky130A").is_dir():
        raise CellAuditError(f"$PDK_ROOT={root}: has no sky130A directory")
    return Path(root)


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise CellAuditError("$FLOW_HOME: not set (it must name OpenROAD-flow-scripts' flow directory)")
    if not (Path(home) / "Makefile").is_file():
        raise CellAuditError(f"$FLOW_HOME={home}: has no Makefile (not an OpenROAD-flow-scripts flow directory)")
    return Path(home)


def require(*needs: str) -> None:
    """Raise one CellAuditError naming every missing piece of `needs` (entry points, tools,
    'pdk', 'flow')."""
    items: list[str] = []
    for n in needs:
        for item in NEEDS.get(n, (n,)):
            if item not in items:
                items.append(item)
    missing = []
    for item in items:
        try:
            if item == "pdk":
                pdk_root()
            elif item == "flow":
                flow_home()
            elif item in TOOLS:
                if shutil.which(item) is None:
                    missing.append(f"{item} not on PATH ({TOOLS[item][0]})")
            else:
                raise CellAuditError(f"cellaudit.env: unknown need '{item}'")
        except CellAuditError as exc:
            missing.append(str(exc))
    if missing:
        raise CellAuditError("; ".join(missing))


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] in ("-h", "--help"):
        print(__doc__.strip())
        print("entry points: " + ", ".join(NEEDS))
        return 0 if argv else 2
    try:
        require(*argv)
    except CellAuditError as exc:
        print(f"cellaudit {argv[0]}: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
