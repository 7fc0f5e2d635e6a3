.subckt splitclock_sc12t__nand3_1 A B C Y VPWR VGND VPB VNB
XN0 Y A n0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 n0 B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN2 n1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
