# adder4: `assign {cout, s} = a + b + cin;` (tests/cases/dscrl_map/adder4.v) mapped onto the DSCRL
# cells by `cellaudit dscrl-map` (src/cellaudit/dscrl_map/): block.run maps it before the flow.
set DSCRL_MAP_SOURCES "tests/cases/dscrl_map/adder4.v"
set DSCRL_MAP_TOP     adder4
set DESIGN        adder4
set CORE_UTIL     35
set ASPECT        1.0
set CORE_MARGIN   4.08
set PLACE_DENSITY 0.55
set PDN_M4_WIDTH  1.6
set PDN_M4_PITCH  13.8
set PDN_M4_OFFSET 3.0
set DSCRL_PAD     2
