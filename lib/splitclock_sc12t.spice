* splitclock_sc12t: SPICE view, the hand-written schematics (cells/*/<cell>.spice),
* written by `python -m cellaudit.views.cdl`. Models: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice.

.subckt splitclock_sc12t__buf_1 A X VPWR VGND VPB VNB
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends

.subckt splitclock_sc12t__buf_2 A X VPWR VGND VPB VNB
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends

.subckt splitclock_sc12t__buf_4 A X VPWR VGND VPB VNB
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN2a X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2b X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2c X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2d X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2a X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2b X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2c X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2d X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt splitclock_sc12t__buf_8 A X VPWR VGND VPB VNB
XN1a n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1b n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1a n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1b n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN2a X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2b X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2c X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2d X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2e X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2f X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2g X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2h X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2a X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2b X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2c X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2d X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2e X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2f X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2g X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2h X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt splitclock_sc12t__clkbuf_1 A X VPWR VGND VPB VNB
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
XN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
.ends

.subckt splitclock_sc12t__clkbuf_2 A X VPWR VGND VPB VNB
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XN2a X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XN2b X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XP2a X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XP2b X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
.ends

.subckt splitclock_sc12t__clkbuf_4 A X VPWR VGND VPB VNB
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN2a X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2b X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2c X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2d X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2a X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2b X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2c X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2d X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt splitclock_sc12t__clkbuf_8 A X VPWR VGND VPB VNB
XN1a n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1b n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1a n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1b n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN2a X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2b X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2c X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2d X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2e X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2f X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2g X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2h X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2a X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2b X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2c X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2d X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2e X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2f X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2g X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2h X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt splitclock_sc12t__clkinv_1 A Y VPWR VGND VPB VNB
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XP1a Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.72 l=0.15
XP1b Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.72 l=0.15
.ends

.subckt splitclock_sc12t__clkinv_2 A Y VPWR VGND VPB VNB
XN1a Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1b Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1a Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1b Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1c Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt splitclock_sc12t__clkinv_4 A Y VPWR VGND VPB VNB
XN1a Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1b Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1c Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1d Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1a Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1b Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1c Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1d Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1e Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1f Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt splitclock_sc12t__conb_1 HI LO VPWR VGND VPB VNB
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt splitclock_sc12t__decap_4 VPWR VGND VPB VNB
XMN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.7
XMP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.7
.ends

.subckt splitclock_sc12t__decap_8 VPWR VGND VPB VNB
XMN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.5
XMN1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.5
XMP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.5
XMP1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.5
.ends

.subckt splitclock_sc12t__dscrl_and2_1 A A_N B B_N X X_N PCH PCL VPWR VGND VPB VNB
XP1 na nb PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 nb na PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1A nb A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1B n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2A na A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2B na B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 X_N nb PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4 X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN5 X_N na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 X nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt splitclock_sc12t__dscrl_and2_2 A A_N B B_N X X_N PCH PCL VPWR VGND VPB VNB
XP1 na nb PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 nb na PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1A nb A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1B n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2A na A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2B na B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3A X_N nb PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN3B X_N nb PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4A X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4B X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN5 X_N na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 X nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt splitclock_sc12t__dscrl_and2_lvt_1 A A_N B B_N X X_N PCH PCL VPWR VGND VPB VNB
XP1 na nb PCH VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XP2 nb na PCH VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XN1A nb A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1B n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2A na A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2B na B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 X_N nb PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4 X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN5 X_N na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 X nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt splitclock_sc12t__dscrl_buf_1 A A_N X X_N PCH PCL VPWR VGND VPB VNB
XP1 na nb PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 nb na PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 nb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 na A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 X_N nb PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4 X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN5 X_N na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 X nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt splitclock_sc12t__dscrl_buf_lvt_1 A A_N X X_N PCH PCL VPWR VGND VPB VNB
XP1 na nb PCH VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XP2 nb na PCH VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XN1 nb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 na A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 X_N nb PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4 X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN5 X_N na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 X nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt splitclock_sc12t__dscrl_maj3_1 A A_N B B_N C C_N X X_N PCH PCL VPWR VGND VPB VNB
XP1 na nb PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 nb na PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1A nb A m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1B m1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1C m1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1D nb B m2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1E m2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2A na A_N m3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2B m3 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2C m3 C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2D na B_N m4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2E m4 C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 X_N nb PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4 X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN5 X_N na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 X nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt splitclock_sc12t__dscrl_maj3_lvt_1 A A_N B B_N C C_N X X_N PCH PCL VPWR VGND VPB VNB
XP1 na nb PCH VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XP2 nb na PCH VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XN1A nb A m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1B m1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1C m1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1D nb B m2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1E m2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2A na A_N m3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2B m3 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2C m3 C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2D na B_N m4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2E m4 C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 X_N nb PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4 X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN5 X_N na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 X nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt splitclock_sc12t__dscrl_mux2_1 A0 A0_N A1 A1_N S S_N X X_N PCH PCL VPWR VGND VPB VNB
XP1 na nb PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 nb na PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1A nb A1 p VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1B nb A0 q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2A na A1_N p VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2B na A0_N q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS p S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNSN q S_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 X_N nb PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4 X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN5 X_N na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 X nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt splitclock_sc12t__dscrl_mux2_lvt_1 A0 A0_N A1 A1_N S S_N X X_N PCH PCL VPWR VGND VPB VNB
XP1 na nb PCH VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XP2 nb na PCH VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XN1A nb A1 p VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1B nb A0 q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2A na A1_N p VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2B na A0_N q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS p S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNSN q S_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 X_N nb PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4 X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN5 X_N na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 X nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt splitclock_sc12t__dscrl_or2_1 A A_N B B_N X X_N PCH PCL VPWR VGND VPB VNB
XP1 na nb PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 nb na PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1A nb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1B nb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2A na A_N n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2B n2 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 X_N nb PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4 X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN5 X_N na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 X nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt splitclock_sc12t__dscrl_or2_lvt_1 A A_N B B_N X X_N PCH PCL VPWR VGND VPB VNB
XP1 na nb PCH VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XP2 nb na PCH VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XN1A nb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1B nb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2A na A_N n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2B n2 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 X_N nb PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4 X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN5 X_N na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 X nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt splitclock_sc12t__dscrl_xor2_1 A A_N B B_N X X_N PCH PCL VPWR VGND VPB VNB
XP1 na nb PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 nb na PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1A nb B_N p VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1B nb B q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2A na B p VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2B na B_N q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNTA p A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNTAN q A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 X_N nb PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4 X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN5 X_N na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 X nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt splitclock_sc12t__dscrl_xor2_2 A A_N B B_N X X_N PCH PCL VPWR VGND VPB VNB
XP1 na nb PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 nb na PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1A nb B_N p VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1B nb B q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2A na B p VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2B na B_N q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNTA p A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNTAN q A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3A X_N nb PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN3B X_N nb PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4A X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4B X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN5 X_N na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 X nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt splitclock_sc12t__dscrl_xor2_lvt_1 A A_N B B_N X X_N PCH PCL VPWR VGND VPB VNB
XP1 na nb PCH VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XP2 nb na PCH VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XN1A nb B_N p VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1B nb B q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2A na B p VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2B na B_N q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNTA p A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNTAN q A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 X_N nb PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4 X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN5 X_N na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 X nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt splitclock_sc12t__fill_1 VPWR VGND VPB VNB
.ends

.subckt splitclock_sc12t__fill_2 VPWR VGND VPB VNB
.ends

.subckt splitclock_sc12t__fill_4 VPWR VGND VPB VNB
.ends

.subckt splitclock_sc12t__inv_1 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends

.subckt splitclock_sc12t__inv_2 A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends

.subckt splitclock_sc12t__inv_4 A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends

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

.subckt splitclock_sc12t__nand2_1 A B Y VPWR VGND VPB VNB
XN1 Y A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt splitclock_sc12t__nand2_2 A B Y VPWR VGND VPB VNB
XN1a Y A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1b Y A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2a sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2b sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1a Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1b Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2a Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2b Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt splitclock_sc12t__nand2_4 A B Y VPWR VGND VPB VNB
XN1a Y A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1b Y A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1c Y A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1d Y A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2a sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2b sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2c sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2d sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1a Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1b Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1c Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1d Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2a Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2b Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2c Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2d Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt splitclock_sc12t__nor2_1 A B Y VPWR VGND VPB VNB
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A sp1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 sp1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt splitclock_sc12t__nor2_2 A B Y VPWR VGND VPB VNB
XN1a Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1b Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2a Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2b Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1a Y A sp1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1b Y A sp1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2a sp1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2b sp1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt splitclock_sc12t__nor2_4 A B Y VPWR VGND VPB VNB
XN1a Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1b Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1c Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1d Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2a Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2b Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2c Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2d Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1a Y A sp1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1b Y A sp1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1c Y A sp1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1d Y A sp1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2a sp1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2b sp1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2c sp1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2d sp1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt splitclock_sc12t__tap_1 VPWR VGND
.ends
