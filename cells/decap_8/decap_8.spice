* Hand-written schematic: decoupling capacitor, two fingers each side of L = 0.5 um. Few long gates
* because a filler carries li1 only (it is placed after routing): with six short fingers a row the
* NMOS gate ties (VPWR) and the PMOS gate ties (VGND) must cross in li1.
.subckt splitclock_sc12t__decap_8 VPWR VGND VPB VNB
XMN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.5
XMN1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.5
XMP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.5
XMP1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.5
.ends
