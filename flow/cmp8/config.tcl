# cmp8: an 8-bit magnitude comparator (designs/dscrl_map/cmp8.v) mapped onto the DSCRL
# cells by `cellaudit dscrl-map` (src/cellaudit/dscrl_map/): block.run maps it before the flow.
set DSCRL_MAP_SOURCES "designs/dscrl_map/cmp8.v"
set DSCRL_MAP_TOP     cmp8
set DESIGN        cmp8
source [file join [file dirname [info script]] .. common mapped.tcl]
set DSCRL_PAD     2
