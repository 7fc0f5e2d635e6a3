* Hand-written schematic: Positive-level D latch: gn = ~GATE, gp = ~gn; transmission gate D -> a open while GATE = 1,
* b = ~a, clocked keeper b -> a while GATE = 0; Q = ~b.
.subckt splitclock_sc12t__dlxtp_1 D GATE Q VPWR VGND VPB VNB
XN1 gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XN2 gp gn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 gp gn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XN3 D gp a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 D gn a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4 b a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 b a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XN5 a b sn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 sn1 gn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 a b sp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP6 sp2 gp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN7 Q b VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP7 Q b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
.ends
