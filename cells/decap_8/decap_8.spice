* Hand-written schematic: decoupling capacitor, six fingers each side.
.subckt splitclock_sc12t__decap_8 VPWR VGND VPB VNB
XMN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP2 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP3 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP4 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP5 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
