* Hand-written schematic: Clock buffer, drive 8: inverter A -> n1, inverter n1 -> X.
.subckt splitclock_sc12t__clkbuf_8 A X VPWR VGND VPB VNB
XN1a n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1b n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1a n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1b n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN2a X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2b X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2c X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2d X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2e X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2f X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2g X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2h X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2a X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2b X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2c X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2d X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2e X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2f X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2g X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2h X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
