# Floorplan and PDN of a block mapped by `cellaudit dscrl-map` (sourced by flow/<block>/config.tcl).
set CORE_UTIL     35
set ASPECT        1.0
set CORE_MARGIN   4.08
set PLACE_DENSITY 0.55
set PDN_M4_WIDTH  1.6
set PDN_M4_PITCH  13.8
set PDN_M4_OFFSET 3.0
