* Hand-written schematic: A22OI, drive 1: one complex gate, NMOS network ('p', [('s', ['A1', 'A2']), ('s', ['B1', 'B2'])]), PMOS its dual.
.subckt splitclock_sc12t__a22oi_1 A1 A2 B1 B2 Y VPWR VGND VPB VNB
XN1 Y A1 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 sn1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 Y B1 sn2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 sn2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A1 sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Y A2 sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3 sp3 B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP4 sp3 B2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
