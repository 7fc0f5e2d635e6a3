* DSCRL XOR2/XNOR2, drive 2, dual rail: X = A ^ B, X_N = not (A ^ B).
* Output stage P1/P2, N3-N8 and node names as the buffer (cells/dscrl_buf/README.md,
* cells/dscrl_buf/dscrl_buf.spice); the buffer's input pair N1 (nb) / N2 (na) becomes two
* complementary NMOS pull-down trees. Family notes: cells/dscrl_family.md.
* Ports: inputs, outputs, PCH PCL VPWR VGND VPB VNB (VPWR has no device terminal, as the buffer).
.subckt splitclock_sc12t__dscrl_xor2_2 A A_N B B_N X X_N PCH PCL VPWR VGND VPB VNB
* P1/P2: cross-coupled PMOS load, sources on PCH
XP1 na nb PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 nb na PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* the two trees share their bottom devices (differential cascode, DCVSL style):
*   p to VGND when A, q to VGND when A_N
*   true tree nb: B_N over p (A & B_N) or B over q (A_N & B)        -> X = A ^ B
*   complement na: B over p (A & B) or B_N over q (A_N & B_N)      -> X_N = not (A ^ B)
* nb and na are never both pulled down: B and B_N are never high together
XN1A nb B_N p VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1B nb B q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2A na B p VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2B na B_N q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNTA p A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNTAN q A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* N3/N4: pass PCL to the outputs; drive 2 = two W 1.0 fingers each (W 2.0)
XN3A X_N nb PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN3B X_N nb PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4A X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4B X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
* N5/N6: clamp the idle output; N7/N8: hold the low internal node
XN5 X_N na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 X nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends splitclock_sc12t__dscrl_xor2_2
