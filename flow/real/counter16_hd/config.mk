# counter16 on sky130hd (ORFS's own platform, as installed)
REAL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export PLATFORM = sky130hd
include $(REAL_DIR)/common.mk
include $(REAL_DIR)/counter16.mk
