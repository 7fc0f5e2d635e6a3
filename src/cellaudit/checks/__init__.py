"""The audit kit (cellaudit audit): placement-safety checks on a standard-cell library's LEF and
GDS, and consistency checks of its other views (Liberty, Verilog, CDL).

CHECKS and CTX_CHECKS import the check modules (KLayout, numpy) on first use, so that the audit
starts reading the LEF before it loads them."""
import importlib

# checks that run on the loaded library: module.run(ctx) -> Report
CTX_NAMES = ("abutment", "pin_access", "grid", "wells", "lef_vs_gds", "pclk_rails", "gds_pins")
# every check in report order; views and liberty run on the parsed views (see run.py)
NAMES = CTX_NAMES + ("views", "liberty")


def __getattr__(name):
    if name not in ("CHECKS", "CTX_CHECKS"):
        raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
    mods = {n: importlib.import_module(f"{__name__}.{n}") for n in NAMES}
    globals()["CTX_CHECKS"] = {n: mods[n] for n in CTX_NAMES}
    globals()["CHECKS"] = {n: mods[n] for n in NAMES}
    return globals()[name]
