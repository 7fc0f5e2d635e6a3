# A design whose RTL does not parse: the flow's synthesis step must fail and be named
# (tests/test_real_blocks.py).
CASE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PLATFORM = sky130hd
export DESIGN_NAME = broken
export VERILOG_FILES = $(CASE_DIR)/broken.v
export SDC_FILE = $(CASE_DIR)/broken.sdc
export CORE_UTILIZATION = 40
