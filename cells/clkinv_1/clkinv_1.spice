* Hand-written schematic: Inverter for clock trees, drive 1: one stage.
.subckt splitclock_sc12t__clkinv_1 A Y VPWR VGND VPB VNB
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XP1a Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.72 l=0.15
XP1b Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.72 l=0.15
.ends
