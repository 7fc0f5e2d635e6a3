* Hand-written schematic: 3-input NAND, drive 2: series NMOS, parallel PMOS (A nearest the output).
.subckt splitclock_sc12t__nand3_2 A B C Y VPWR VGND VPB VNB
XN1a Y A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1b Y A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2a sn1 B sn2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2b sn1 B sn2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3a sn2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3b sn2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1a Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1b Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2a Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2b Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3a Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3b Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
