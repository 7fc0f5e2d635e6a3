* Test input of the layout generator: AND-OR-INVERT 2-2 (two series pairs in parallel, and the dual).
.subckt splitclock_sc12t__aoi22_1 A1 A2 B1 B2 Y VPWR VGND VPB VNB
XN1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 Y B1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 n2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 Y B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP4 Y B2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
