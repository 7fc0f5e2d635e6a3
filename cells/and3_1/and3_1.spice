* Hand-written schematic: 3-input AND, drive 1: NAND to n0, inverter n0 -> X.
.subckt splitclock_sc12t__and3_1 A B C X VPWR VGND VPB VNB
XN1 n0 A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 sn1 B sn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 sn2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 n0 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 n0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP3 n0 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4 X n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP4 X n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
.ends
