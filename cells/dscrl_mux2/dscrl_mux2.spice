* DSCRL MUX2, dual rail: X = S ? A1 : A0, X_N = its complement.
* Output stage P1/P2, N3-N8 and node names as the buffer (cells/dscrl_buf/README.md,
* cells/dscrl_buf/dscrl_buf.spice); the buffer's input pair N1 (nb) / N2 (na) becomes two
* complementary NMOS pull-down trees. Family notes: cells/dscrl_family.md.
* Ports: inputs, outputs, PCH PCL VPWR VGND VPB VNB (VPWR has no device terminal, as the buffer).
.subckt splitclock_sc12t__dscrl_mux2_1 A0 A0_N A1 A1_N S S_N X X_N PCH PCL VPWR VGND VPB VNB
* P1/P2: cross-coupled PMOS load, sources on PCH
XP1 na nb PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 nb na PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* the two trees share their select devices (DCVSL style):
*   p to VGND when S, q to VGND when S_N
*   true tree nb: A1 over p (S & A1) or A0 over q (S_N & A0)        -> X = S ? A1 : A0
*   complement na: A1_N over p or A0_N over q                       -> X_N = S ? A1_N : A0_N
* W 0.65 as the other trees: at 0.42 um the trees did not finish within the 4 ns PCH ramp at
* ss -40 C (X evaluated to 1 in 66 of 130 checks); the generator routes 0.65 in the same width
XN1A nb A1 p VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1B nb A0 q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2A na A1_N p VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2B na A0_N q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNS p S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNSN q S_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* N3/N4: pass PCL to the outputs
XN3 X_N nb PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4 X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
* N5/N6: clamp the idle output; N7/N8: hold the low internal node
XN5 X_N na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 X nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends splitclock_sc12t__dscrl_mux2_1
