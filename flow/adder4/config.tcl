# adder4: 4-bit dual-rail DSCRL ripple-carry adder, bit-level pipelined over the two phases
# (netlist: cellaudit.block.adder; carry/sum alignment: flow/adder4/README.md).
set DESIGN        adder4
set CORE_UTIL     35
set ASPECT        1.0
set CORE_MARGIN   4.08
set PLACE_DENSITY 0.55
set PDN_M4_WIDTH  1.6
set PDN_M4_PITCH  13.8
set PDN_M4_OFFSET 3.0
set DSCRL_PAD     2
