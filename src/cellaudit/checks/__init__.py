"""The audit kit: six placement-safety checks on a standard-cell library (cellaudit audit)."""
from . import abutment, grid, lef_vs_gds, pclk_rails, pin_access, wells

CHECKS = {m.NAME: m for m in (abutment, pin_access, grid, wells, lef_vs_gds, pclk_rails)}
