* Hand-written schematic: 2-input NAND, drive 4: series NMOS, parallel PMOS (A nearest the output).
.subckt splitclock_sc12t__nand2_4 A B Y VPWR VGND VPB VNB
XN1a Y A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1b Y A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1c Y A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1d Y A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2a sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2b sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2c sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2d sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1a Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1b Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1c Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1d Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2a Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2b Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2c Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2d Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
