# cmp8: an 8-bit magnitude comparator (tests/cases/dscrl_map/cmp8.v) mapped onto the DSCRL
# cells by `cellaudit dscrl-map` (src/cellaudit/dscrl_map/): block.run maps it before the flow.
set DSCRL_MAP_SOURCES "tests/cases/dscrl_map/cmp8.v"
set DSCRL_MAP_TOP     cmp8
set DESIGN        cmp8
set CORE_UTIL     35
set ASPECT        1.0
set CORE_MARGIN   4.08
set PLACE_DENSITY 0.55
set PDN_M4_WIDTH  1.6
set PDN_M4_PITCH  13.8
set PDN_M4_OFFSET 3.0
set DSCRL_PAD     2
