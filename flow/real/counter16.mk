# counter16: the register test design (designs/real/counter16.v): a 16-bit
# counter with enable and active-low asynchronous reset, on both platforms with the same settings.
export DESIGN_NAME = counter16
export DESIGN_NICKNAME = counter16
export VERILOG_FILES = $(REAL_DIR)/../../designs/real/counter16.v
export SDC_FILE = $(REAL_DIR)/counter16.sdc
# a fixed floorplan: room for the power grid's met4/met5 straps (27 um pitch)
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5 5 85 85
# our sign-off also simulates the routed netlist against the RTL (cellaudit.realblock.signoff)
export SIM_CYCLES = 1000
export SIM_RESET = rst_n=0
