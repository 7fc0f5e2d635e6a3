* Hand-written schematic: Positive-edge D flip-flop with enable: din = ~(DE & D | ~DE & sA) (sA holds the state), then
* the dfxtp master and slave; Q = ~sB.
.subckt splitclock_sc12t__edfxtp_1 CLK D DE Q VPWR VGND VPB VNB
XN1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XN2 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XN3 deb DE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 deb DE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XN4 din DE sn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 sn1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 din deb sn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 sn2 sA VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 din DE sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XP5 din D sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XP6 sp3 deb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XP7 sp3 sA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XN8 din clkn mA VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP8 din clkp mA VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN9 mB mA VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP9 mB mA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XN10 mA mB sn4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN11 sn4 clkp VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP10 mA mB sp5 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP11 sp5 clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN12 mB clkp sA VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP12 mB clkn sA VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN13 sB sA VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP13 sB sA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XN14 sA sB sn6 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN15 sn6 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP14 sA sB sp7 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP15 sp7 clkp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN16 Q sB VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP16 Q sB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
.ends
