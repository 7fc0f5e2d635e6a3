* Hand-written schematic: O211AI, drive 1: one complex gate, NMOS network ('s', [('p', ['A1', 'A2']), 'B1', 'C1']), PMOS its dual.
.subckt splitclock_sc12t__o211ai_1 A1 A2 B1 C1 Y VPWR VGND VPB VNB
XN1 Y A1 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN2 Y A2 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN3 sn1 B1 sn2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN4 sn2 C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP1 Y A1 sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
XP2 sp3 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
XP3 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
XP4 Y C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
.ends
