* Hand-written schematic: O22AI, drive 1: one complex gate, NMOS network ('s', [('p', ['A1', 'A2']), ('p', ['B1', 'B2'])]), PMOS its dual.
.subckt splitclock_sc12t__o22ai_1 A1 A2 B1 B2 Y VPWR VGND VPB VNB
XN1 Y A1 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y A2 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 sn1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 sn1 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A1 sp2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 sp2 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3 Y B1 sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP4 sp3 B2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
