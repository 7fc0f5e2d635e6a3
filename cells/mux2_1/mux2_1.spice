* Hand-written schematic: MUX2, drive 1: sb = ~S; n0 = AOI22(A1, S, A0, sb); inverter n0 -> X.
.subckt splitclock_sc12t__mux2_1 A0 A1 S X VPWR VGND VPB VNB
XN1 sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 n0 A1 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 sn1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n0 A0 sn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 sn2 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 n0 A1 sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XP3 n0 S sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XP4 sp3 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XP5 sp3 sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XN6 X n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 X n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
.ends
