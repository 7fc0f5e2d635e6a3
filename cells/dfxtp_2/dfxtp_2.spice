* Hand-written schematic: Positive-edge D flip-flop, drive 2: local clocks clkn = ~CLK, clkp = ~clkn; master
* transmission gate D -> mA open while CLK = 0, mB = ~mA, clocked keeper mB -> mA while CLK = 1;
* slave gate mB -> sA open while CLK = 1, sB = ~sA, clocked keeper sB -> sA while CLK = 0; Q = ~sA.
.subckt splitclock_sc12t__dfxtp_2 CLK D Q VPWR VGND VPB VNB
XN1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XN2 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XN3 D clkn mA VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 D clkp mA VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4 mB mA VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 mB mA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XN5 mA mB sn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 sn1 clkp VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 mA mB sp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP6 sp2 clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN7 mB clkp sA VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 mB clkn sA VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN8 sB sA VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP8 sB sA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XN9 sA sB sn3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN10 sn3 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP9 sA sB sp4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP10 sp4 clkp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN11a Q sA VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN11b Q sA VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP11a Q sA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP11b Q sA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
