* Hand-written schematic: 2-input AND, drive 4: NAND to n0, inverter n0 -> X.
.subckt splitclock_sc12t__and2_4 A B X VPWR VGND VPB VNB
XN1 n0 A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 n0 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 n0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN3a X n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3b X n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3c X n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3d X n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3a X n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3b X n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3c X n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3d X n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
