* Hand-written schematic: XNOR2, drive 1: n0 = NAND(A, B); Y = OAI21(A, B, n0) = ~((A | B) & n0).
.subckt splitclock_sc12t__xnor2_1 A B Y VPWR VGND VPB VNB
XN1 n0 A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN2 sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XP1 n0 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
XP2 n0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
XN3 Y A sn2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 Y B sn2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 sn2 n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 Y A sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP4 sp3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP5 Y n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
