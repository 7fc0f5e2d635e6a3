# adder4: `assign {cout, s} = a + b + cin;` (tests/cases/dscrl_map/adder4.v) mapped onto the DSCRL
# cells by `cellaudit dscrl-map` (src/cellaudit/dscrl_map/): block.run maps it before the flow.
set DSCRL_MAP_SOURCES "tests/cases/dscrl_map/adder4.v"
set DSCRL_MAP_TOP     adder4
set DESIGN        adder4
source [file join [file dirname [info script]] .. common mapped.tcl]
# DSCRL pins leave between the power-clock bars (layout/route.py escape_tracks): no padding
set DSCRL_PAD     0
