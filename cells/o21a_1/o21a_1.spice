* Hand-written schematic: O21AI to n0, inverter n0 -> X.
.subckt splitclock_sc12t__o21a_1 A1 A2 B1 X VPWR VGND VPB VNB
XN1 n0 A1 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n0 A2 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 sn1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 n0 A1 sp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XP2 sp2 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XP3 n0 B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XN4 X n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XP4 X n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
.ends
