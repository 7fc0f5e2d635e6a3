* Test input of the layout generator: 2:1 multiplexer with transmission gates, X = S ? A1 : A0.
* SB = ~S; TG0 passes A0 while S = 0, TG1 passes A1 while S = 1; two inverters drive X.
.subckt splitclock_sc12t__mux2_1 A0 A1 S X VPWR VGND VPB VNB
XN0 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XN1 m SB A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 m S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XN2 m S A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 m SB A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XN3 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XN4 X mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP4 X mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
