"""The audit kit (cellaudit audit): placement-safety checks on a standard-cell library's LEF and
GDS, and consistency checks of its other views (Liberty, Verilog, CDL)."""
from . import abutment, gds_pins, grid, lef_vs_gds, liberty, pclk_rails, pin_access, views, wells

# checks that run on the loaded library: module.run(ctx) -> Report
CTX_CHECKS = {m.NAME: m for m in (abutment, pin_access, grid, wells, lef_vs_gds, pclk_rails, gds_pins)}
# every check in report order; views and liberty run on the parsed views (see run.py)
CHECKS = {**CTX_CHECKS, views.NAME: views, liberty.NAME: liberty}
