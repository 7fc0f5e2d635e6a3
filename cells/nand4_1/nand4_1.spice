* Hand-written schematic: 4-input NAND, drive 1: series NMOS, parallel PMOS (A nearest the output).
.subckt splitclock_sc12t__nand4_1 A B C D Y VPWR VGND VPB VNB
XN1 Y A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 sn1 B sn2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 sn2 C sn3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 sn3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP4 Y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
