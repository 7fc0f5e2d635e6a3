# mul4: a 4x4 multiplier (designs/dscrl_map/mul4.v) mapped onto the DSCRL
# cells by `cellaudit dscrl-map` (src/cellaudit/dscrl_map/): block.run maps it before the flow.
set DSCRL_MAP_SOURCES "designs/dscrl_map/mul4.v"
set DSCRL_MAP_TOP     mul4
set DESIGN        mul4
source [file join [file dirname [info script]] .. common mapped.tcl]
set DSCRL_PAD     2
