* Hand-written schematic: XNOR2, drive 2: n0 = NAND(A, B); Y = OAI21(A, B, n0) = ~((A | B) & n0).
.subckt splitclock_sc12t__xnor2_2 A B Y VPWR VGND VPB VNB
XN1 n0 A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 n0 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XP2 n0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XN3a Y A sn2 VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XN3b Y A sn2 VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XN4a Y B sn2 VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XN4b Y B sn2 VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XN5a sn2 n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XN5b sn2 n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XP3a Y A sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XP3b Y A sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XP4a sp3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XP4b sp3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XP5a Y n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XP5b Y n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
.ends
