# mul4 on sky130_fd_sc_hd through OpenROAD-flow-scripts: the static CMOS side of the energy
# comparison (reports/dscrl_blocks.md). The same source the DSCRL block is mapped from.
# Run by cellaudit.dscrl_map.energy (make dscrl-blocks), which sets CELLAUDIT_ROOT and the SDC.
export DESIGN_NAME     = mul4
export DESIGN_NICKNAME = mul4_hd
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(CELLAUDIT_ROOT)/tests/cases/dscrl_map/mul4.v
export SDC_FILE        = $(CELLAUDIT_SDC)
# a fixed die: a utilisation-sized core of this small block is narrower than the platform's
# met4/met5 strap pitch (27 um) and pdngen refuses it (PDN-0185)
export DIE_AREA        = 0 0 50 50
export CORE_AREA       = 5.52 5.44 44.62 44.88
export PLACE_DENSITY   = 0.6
# no buffers on the ports: the comparison is the logic itself, as the DSCRL block has none
export DONT_BUFFER_PORTS = 1
