* Hand-written schematic: Positive-edge D flip-flop with active-low async reset, drive 1: as dfxtp, with
* mB = NAND(mA, RESET_B) and the slave keeper a clocked NAND(sB, RESET_B): RESET_B = 0 forces
* mB = 1 and sA = 1 (Q = ~sA = 0) in either clock phase.
.subckt splitclock_sc12t__dfrtp_1 CLK D RESET_B Q VPWR VGND VPB VNB
XN1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XN2 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XN3 D clkn mA VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 D clkp mA VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4 mB mA sn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 sn1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 mB mA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XP5 mB RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XN6 mA mB sn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 sn2 clkp VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 mA mB sp3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP7 sp3 clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN8 mB clkp sA VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP8 mB clkn sA VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN9 sB sA VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP9 sB sA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XN10 sA sB sn4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN11 sn4 RESET_B sn5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN12 sn5 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP10 sA sB sp6 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP11 sA RESET_B sp6 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP12 sp6 clkp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN13 Q sA VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP13 Q sA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
.ends
