# Placement: wirelength-driven (no timing-driven mode: no buffering, no clock tree, the power
# clocks stay plain nets), then legalisation.
global_placement -density $PLACE_DENSITY -pad_left 0 -pad_right 0
detailed_placement
optimize_mirroring
check_placement -verbose
