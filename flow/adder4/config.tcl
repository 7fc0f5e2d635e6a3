# adder4: `assign {cout, s} = a + b + cin;` (designs/dscrl_map/adder4.v) mapped onto the DSCRL
# cells by `cellaudit dscrl-map` (src/cellaudit/dscrl_map/): block.run maps it before the flow.
set DSCRL_MAP_SOURCES "designs/dscrl_map/adder4.v"
set DSCRL_MAP_TOP     adder4
set DESIGN        adder4
source [file join [file dirname [info script]] .. common mapped.tcl]
# DSCRL pins leave between the power-clock bars (layout/route.py escape_tracks): no padding
set DSCRL_PAD     0
# placement utilisation >= 0.6 (block.run; the mapped blocks' 35 % core of flow/common/mapped.tcl left adder4
# at 0.39); at 65 % it routes with 0 violations and signs off at 0.77 (reports/blocks.md)
set CORE_UTIL     65
set PLACE_DENSITY 0.8
