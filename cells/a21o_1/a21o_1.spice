* Hand-written schematic: A21OI to n0, inverter n0 -> X.
.subckt splitclock_sc12t__a21o_1 A1 A2 B1 X VPWR VGND VPB VNB
XN1 n0 A1 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN2 sn1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN3 n0 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XP1 n0 A1 sp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
XP2 n0 A2 sp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
XP3 sp2 B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
XN4 X n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP4 X n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
