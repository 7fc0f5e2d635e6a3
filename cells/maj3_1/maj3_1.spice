* Hand-written schematic: Majority: n0 = ~MAJ(A, B, C), mirror network (the same series-parallel network pulls
* n0 down and up: majority is self-dual); inverter n0 -> X.
.subckt splitclock_sc12t__maj3_1 A B C X VPWR VGND VPB VNB
XN1 n0 A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n0 A sn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n0 B sn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 sn2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 n0 A sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 sp3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP3 n0 A sp4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP4 n0 B sp4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP5 sp4 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN6 X n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 X n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
.ends
