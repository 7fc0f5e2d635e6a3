* Hand-written schematic: 2-input NOR, drive 2: parallel NMOS, series PMOS (A nearest the output).
.subckt splitclock_sc12t__nor2_2 A B Y VPWR VGND VPB VNB
XN1a Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1b Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2a Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2b Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1a Y A sp1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1b Y A sp1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2a sp1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2b sp1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
