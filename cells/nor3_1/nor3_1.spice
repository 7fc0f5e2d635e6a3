* Hand-written schematic: 3-input NOR, drive 1: parallel NMOS, series PMOS (A nearest the output).
.subckt splitclock_sc12t__nor3_1 A B C Y VPWR VGND VPB VNB
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A sp1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 sp1 B sp2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3 sp2 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
