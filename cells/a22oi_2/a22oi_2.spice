* Hand-written schematic: A22OI, drive 2: one complex gate, NMOS network ('p', [('s', ['A1', 'A2']), ('s', ['B1', 'B2'])]), PMOS its dual.
.subckt splitclock_sc12t__a22oi_2 A1 A2 B1 B2 Y VPWR VGND VPB VNB
XN1a Y A1 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XN1b Y A1 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XN2a sn1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XN2b sn1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XN3a Y B1 sn2 VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XN3b Y B1 sn2 VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XN4a sn2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XN4b sn2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XP1a Y A1 sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XP1b Y A1 sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XP2a Y A2 sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XP2b Y A2 sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XP3a sp3 B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XP3b sp3 B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XP4a sp3 B2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XP4b sp3 B2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
.ends
