# sky130_fd_sc_hd twin of a mapped block through OpenROAD-flow-scripts (included by
# flow/<design>/hd/config.mk): the static CMOS side of the energy comparison
# (reports/dscrl_blocks.md). cellaudit.dscrl_map.energy sets CELLAUDIT_ROOT and CELLAUDIT_SDC.
export DESIGN_NICKNAME = $(DESIGN_NAME)_hd
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(CELLAUDIT_ROOT)/designs/dscrl_map/$(DESIGN_NAME).v
export SDC_FILE        = $(CELLAUDIT_SDC)
# a fixed die: a utilisation-sized core of these small blocks is narrower than the platform's
# met4/met5 strap pitch (27 um) and pdngen refuses it (PDN-0185)
export DIE_AREA        = 0 0 50 50
export CORE_AREA       = 5.52 5.44 44.62 44.88
export PLACE_DENSITY   = 0.6
# no buffers on the ports: the comparison is the logic itself, as the DSCRL block has none
export DONT_BUFFER_PORTS = 1
