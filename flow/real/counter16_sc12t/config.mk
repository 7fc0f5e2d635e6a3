# counter16 on splitclock_sc12t (flow/platform/splitclock_sc12t)
REAL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export PLATFORM = splitclock_sc12t
export PLATFORM_DIR = $(abspath $(REAL_DIR)/../platform/splitclock_sc12t)
include $(REAL_DIR)/common.mk
include $(REAL_DIR)/counter16.mk
