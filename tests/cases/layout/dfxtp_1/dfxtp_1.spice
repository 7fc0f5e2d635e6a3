* Test input of the layout generator: rising-edge D flip-flop, 24 transistors, transmission-gate
* master-slave: clkn = ~CLK, clkp = ~clkn; master m1/m2 transparent while CLK = 0 (TG1), held by
* m3 through TG2 while CLK = 1; slave s1/s2 transparent while CLK = 1 (TG3), held by s3 through TG4
* while CLK = 0; Q = s2 through two inverters.
.subckt splitclock_sc12t__dfxtp_1 CLK D Q VPWR VGND VPB VNB
XNC1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XNC2 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC2 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XNT1 m1 clkn D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT1 m1 clkp D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNM1 m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPM1 m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XNM2 m3 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPM2 m3 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNT2 m1 clkp m3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT2 m1 clkn m3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNT3 s1 clkp m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT3 s1 clkn m2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNS1 s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS1 s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XNS2 s3 s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS2 s3 s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNT4 s1 clkn s3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT4 s1 clkp s3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNQ1 qn s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPQ1 qn s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XNQ2 Q qn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPQ2 Q qn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
