* Hand-written schematic: Clock buffer, drive 1: inverter A -> n1, inverter n1 -> X.
.subckt splitclock_sc12t__clkbuf_1 A X VPWR VGND VPB VNB
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
XN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
.ends
