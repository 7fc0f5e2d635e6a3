* Hand-written schematic: decoupling capacitor, NMOS gates on VPWR, PMOS gates on VGND: one gate
* each side, L = 0.7 um, so the gate ties need li1 only in 4 sites (a filler carries no met1 but
* its rails; two L = 0.15 um fingers each side needed 6 sites that way).
.subckt splitclock_sc12t__decap_4 VPWR VGND VPB VNB
XMN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.7
XMP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.7
.ends
