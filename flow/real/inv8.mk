# inv8: eight inverters (flow/real/src/inv8.v), the block that maps onto a library of inverters
# and buffers alone: it proves the platform and the sign-off before logic cells and flip-flops exist.
export DESIGN_NAME = inv8
export DESIGN_NICKNAME = inv8
export VERILOG_FILES = $(REAL_DIR)/src/inv8.v
export SDC_FILE = $(REAL_DIR)/inv8.sdc
# a fixed floorplan: big enough for the power grid's met4/met5 straps (27 um pitch)
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
