* Hand-written schematic: buffer, two-finger output stage.
.subckt splitclock_sc12t__buf_2 A X VPWR VGND VPB VNB
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
