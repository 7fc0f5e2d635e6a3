* Hand-written schematic: decoupling capacitor, NMOS gates on VPWR, PMOS gates on VGND.
.subckt splitclock_sc12t__decap_4 VPWR VGND VPB VNB
XMN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
