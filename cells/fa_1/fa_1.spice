* Hand-written schematic: Full adder, mirror type: n0 = ~MAJ(A, B, CIN); n2 = ~(((A | B | CIN) & n0) | (A & B & CIN))
* = ~SUM (both networks self-dual, drawn as mirrors); inverters n0 -> COUT, n2 -> SUM.
.subckt splitclock_sc12t__fa_1 A B CIN COUT SUM VPWR VGND VPB VNB
XN1 n0 A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n0 A sn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n0 B sn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 sn2 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 n0 A sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.45 l=0.15
XP2 sp3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.45 l=0.15
XP3 n0 A sp4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.45 l=0.15
XP4 n0 B sp4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.45 l=0.15
XP5 sp4 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.45 l=0.15
XN6 n2 A sn5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 n2 B sn5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 n2 CIN sn5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN9 sn5 n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN10 n2 A sn6 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN11 sn6 B sn7 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN12 sn7 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 n2 A sp8 VPB sky130_fd_pr__pfet_01v8_hvt w=0.45 l=0.15
XP7 n2 B sp8 VPB sky130_fd_pr__pfet_01v8_hvt w=0.45 l=0.15
XP8 n2 CIN sp8 VPB sky130_fd_pr__pfet_01v8_hvt w=0.45 l=0.15
XP9 sp8 n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.45 l=0.15
XP10 n2 A sp9 VPB sky130_fd_pr__pfet_01v8_hvt w=0.45 l=0.15
XP11 sp9 B sp10 VPB sky130_fd_pr__pfet_01v8_hvt w=0.45 l=0.15
XP12 sp10 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.45 l=0.15
XN13 COUT n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XP13 COUT n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.7 l=0.15
XN14 SUM n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XP14 SUM n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.7 l=0.15
.ends
