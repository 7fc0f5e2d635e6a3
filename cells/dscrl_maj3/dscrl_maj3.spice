* DSCRL MAJ3, dual rail: X = A&B | A&C | B&C, X_N = its complement (MAJ of the complements).
* Output stage P1/P2, N3-N8 and node names as the buffer (cells/dscrl_buf/README.md,
* cells/dscrl_buf/dscrl_buf.spice); the buffer's input pair N1 (nb) / N2 (na) becomes two
* complementary NMOS pull-down trees. Family notes: cells/dscrl_family.md.
* Ports: inputs, outputs, PCH PCL VPWR VGND VPB VNB (VPWR has no device terminal, as the buffer).
.subckt splitclock_sc12t__dscrl_maj3_1 A A_N B B_N C C_N X X_N PCH PCL VPWR VGND VPB VNB
* P1/P2: cross-coupled PMOS load, sources on PCH
XP1 na nb PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 nb na PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* true tree nb: A over m1 with (B || C) below, or B over m2 with C below -> AB + AC + BC
XN1A nb A m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1B m1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1C m1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1D nb B m2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1E m2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* complement tree na: the same on the complement rails (MAJ is self-dual)
XN2A na A_N m3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2B m3 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2C m3 C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2D na B_N m4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2E m4 C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* N3/N4: pass PCL to the outputs
XN3 X_N nb PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4 X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
* N5/N6: clamp the idle output; N7/N8: hold the low internal node
XN5 X_N na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 X nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends splitclock_sc12t__dscrl_maj3_1
