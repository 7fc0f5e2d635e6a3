# allcells: every cell of splitclock_sc12t at least once (netlist generated from the LEF by
# cellaudit.block.netlist: DSCRL stage on phase 1, the same cells again on phase 2, static chain).
set DESIGN        allcells
set CORE_UTIL     25
set ASPECT        1.0
set CORE_MARGIN   4.08
set PLACE_DENSITY 0.5
set PDN_M4_WIDTH  1.6
set PDN_M4_PITCH  13.8
set PDN_M4_OFFSET 3.0
# DSCRL pins leave between the power-clock bars (layout/route.py escape_tracks): no padding
set DSCRL_PAD     0
