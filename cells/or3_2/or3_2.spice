* Hand-written schematic: 3-input OR, drive 2: NOR to n0, inverter n0 -> X.
.subckt splitclock_sc12t__or3_2 A B C X VPWR VGND VPB VNB
XN1 n0 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n0 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n0 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 n0 A sp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 sp1 B sp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP3 sp2 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4a X n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4b X n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP4a X n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP4b X n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
