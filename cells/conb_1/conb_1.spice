* Hand-written schematic: tie high/low. The PMOS (gate LO) holds HI at VPWR, the NMOS (gate HI)
* holds LO at VGND: the pair settles with HI=1, LO=0 and no gate on a rail.
.subckt splitclock_sc12t__conb_1 HI LO VPWR VGND VPB VNB
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
