* Hand-written schematic: Buffer, drive 4: inverter A -> n1, inverter n1 -> X.
.subckt splitclock_sc12t__buf_4 A X VPWR VGND VPB VNB
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN2a X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2b X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2c X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2d X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2a X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2b X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2c X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2d X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
