# mul4 on sky130_fd_sc_hd (ORFS): flow/common/hd.mk
export DESIGN_NAME = mul4
include $(dir $(DESIGN_CONFIG))../../common/hd.mk
