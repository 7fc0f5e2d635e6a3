* Hand-written schematic: Half adder: n0 = NAND(A, B), COUT = ~n0; n2 = OAI21(A, B, n0) = XNOR(A, B), SUM = ~n2.
.subckt splitclock_sc12t__ha_1 A B COUT SUM VPWR VGND VPB VNB
XN1 n0 A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 n0 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 n0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN3 COUT n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 COUT n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XN4 n2 A sn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 n2 B sn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 sn2 n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 n2 A sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP5 sp3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP6 n2 n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN7 SUM n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 SUM n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
.ends
