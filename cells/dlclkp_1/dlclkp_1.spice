* Hand-written schematic: Integrated clock gate: latch of GATE transparent while CLK = 0 (clkn = ~CLK; transmission
* gate GATE -> a, b = ~a, clocked keeper b -> a while CLK = 1); GCLK = ~NAND(CLK, a).
.subckt splitclock_sc12t__dlclkp_1 GATE CLK GCLK VPWR VGND VPB VNB
XN1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XN2 GATE clkn a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 GATE CLK a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN3 b a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 b a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XN4 a b sn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 sn1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 a b sp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP5 sp2 clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN6 g CLK sn3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 sn3 a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 g CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XP7 g a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XN8 GCLK g VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP8 GCLK g VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
