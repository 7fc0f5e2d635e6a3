# gcd: ORFS's own design, its RTL read in place and unmodified; ORFS's sky130hd gcd settings
# (designs/sky130hd/gcd/config.mk) but for its clock, which is ours (gcd.sdc, one for both platforms).
export DESIGN_NAME = gcd
export DESIGN_NICKNAME = gcd
export VERILOG_FILES = $(FLOW_HOME)/designs/src/gcd/gcd.v
export SDC_FILE = $(REAL_DIR)/gcd.sdc
# Adders degrade GCD (ORFS's note)
export ADDER_MAP_FILE :=
export CORE_UTILIZATION = 40
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1
