* DSCRL AND2/NAND2, dual rail: X = A & B, X_N = not (A & B).
* Output stage P1/P2, N3-N8 and node names exactly as the buffer (cells/dscrl_buf/README.md);
* the input pair N1/N2 becomes two complementary NMOS pull-down trees:
*   nb to VGND (true tree, X = 1 when it conducts):       A and B    -> N1A, N1B in series
*   na to VGND (complement tree, X_N = 1 when it conducts): A_N or B_N -> N2A, N2B in parallel
* Ports: inputs, outputs, PCH PCL VPWR VGND VPB VNB (VPWR has no device terminal, see the buffer).
.subckt splitclock_sc12t__dscrl_and2_1 A A_N B B_N X X_N PCH PCL VPWR VGND VPB VNB
XP1 na nb PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 nb na PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* true tree: nb - A - n1 - B - VGND
XN1A nb A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1B n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* complement tree: na - (A_N || B_N) - VGND
XN2A na A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2B na B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 X_N nb PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4 X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN5 X_N na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 X nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends splitclock_sc12t__dscrl_and2_1
