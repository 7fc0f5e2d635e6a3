* Hand-written schematic: O22AI, drive 2: one complex gate, NMOS network ('s', [('p', ['A1', 'A2']), ('p', ['B1', 'B2'])]), PMOS its dual.
.subckt splitclock_sc12t__o22ai_2 A1 A2 B1 B2 Y VPWR VGND VPB VNB
XN1a Y A1 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1b Y A1 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2a Y A2 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2b Y A2 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3a sn1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3b sn1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4a sn1 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4b sn1 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1a Y A1 sp2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1b Y A1 sp2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2a sp2 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2b sp2 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3a Y B1 sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3b Y B1 sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP4a sp3 B2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP4b sp3 B2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
