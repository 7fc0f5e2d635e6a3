* Hand-written schematic: A21OI, drive 1: one complex gate, NMOS network ('p', [('s', ['A1', 'A2']), 'B1']), PMOS its dual.
.subckt splitclock_sc12t__a21oi_1 A1 A2 B1 Y VPWR VGND VPB VNB
XN1 Y A1 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 sn1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A1 sp2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Y A2 sp2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3 sp2 B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
