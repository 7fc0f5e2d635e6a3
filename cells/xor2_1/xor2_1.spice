* Hand-written schematic: XOR2, drive 1: n0 = NOR(A, B); X = AOI21(A, B, n0) = ~((A & B) | n0).
.subckt splitclock_sc12t__xor2_1 A B X VPWR VGND VPB VNB
XN1 n0 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN2 n0 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XP1 n0 A sp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
XP2 sp1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
XN3 X A sn2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 sn2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 X n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 X A sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP4 X B sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP5 sp3 n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
