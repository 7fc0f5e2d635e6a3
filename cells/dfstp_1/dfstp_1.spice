* Hand-written schematic: Positive-edge D flip-flop with active-low async set: D is inverted first (din = ~D), then as
* dfrtp with SET_B in the NAND and the slave keeper: SET_B = 0 forces mB = 1 and sA = 1, Q = ~sB = 1.
.subckt splitclock_sc12t__dfstp_1 CLK D SET_B Q VPWR VGND VPB VNB
XN1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XN2 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XN3 din D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 din D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XN4 din clkn mA VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 din clkp mA VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN5 mB mA sn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 sn1 SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 mB mA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XP6 mB SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XN7 mA mB sn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 sn2 clkp VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 mA mB sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP8 sp3 clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN9 mB clkp sA VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP9 mB clkn sA VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN10 sB sA VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP10 sB sA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XN11 sA sB sn4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN12 sn4 SET_B sn5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN13 sn5 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP11 sA sB sp6 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP12 sA SET_B sp6 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP13 sp6 clkp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN14 Q sB VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP14 Q sB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
.ends
