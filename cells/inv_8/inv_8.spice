* Hand-written schematic: Inverter, drive 8: one stage.
.subckt splitclock_sc12t__inv_8 A Y VPWR VGND VPB VNB
XN1a Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1b Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1c Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1d Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1e Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1f Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1g Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1h Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1a Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1b Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1c Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1d Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1e Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1f Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1g Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1h Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
