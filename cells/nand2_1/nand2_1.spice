* Hand-written schematic: 2-input NAND, drive 1: series NMOS, parallel PMOS (A nearest the output).
.subckt splitclock_sc12t__nand2_1 A B Y VPWR VGND VPB VNB
XN1 Y A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
