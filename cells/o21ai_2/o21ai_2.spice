* Hand-written schematic: O21AI, drive 2: one complex gate, NMOS network ('s', [('p', ['A1', 'A2']), 'B1']), PMOS its dual.
.subckt splitclock_sc12t__o21ai_2 A1 A2 B1 Y VPWR VGND VPB VNB
XN1a Y A1 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XN1b Y A1 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XN2a Y A2 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XN2b Y A2 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XN3a sn1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XN3b sn1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XP1a Y A1 sp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XP1b Y A1 sp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XP2a sp2 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XP2b sp2 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XP3a Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XP3b Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
.ends
