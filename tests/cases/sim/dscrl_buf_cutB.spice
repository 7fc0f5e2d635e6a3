* DAMAGED COPY for tests: node B is cut in two. nb keeps P2 drain + N1 drain; nb_cut keeps
* the gates of P1, N3, N6, N8 and the drain of N7 (so it is not a floating gate-only net).
* DSCRL (dual-swing charge recovery logic) inverter/buffer, 10 transistors.
* Derivation and port use: cells/dscrl_buf/README.md.
* X = A, X_N = not A (dual rail); power clocks PCH (amplitude VDH) and PCL (amplitude VDL).
* Internal nodes: na (node A of the paper, follows PCH when input A_N = 0 ... see README),
*                 nb (node B of the paper).
* VPWR: the cell's 1.8 V rail; no device terminal (the n-well VPB is tied to it by tap cells).
* VGND: source of the input pair N1/N2, the clamps N5/N6 and the holders N7/N8.
* VPB:  body of P1/P2 (shared row n-well).  VNB: body of every NMOS.
.subckt splitclock_sc12t__dscrl_buf_1 A A_N X X_N PCH PCL VPWR VGND VPB VNB
* P1/P2: cross-coupled PMOS load, sources on PCH
XP1 na nb_cut PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 nb na PCH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* N1/N2: input pair (A pulls node B down, A_N pulls node A down)
XN1 nb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 na A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* N3/N4: pass PCL to the outputs; gates on node B / node A
XN3 X_N nb_cut PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN4 X na PCL VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
* N5/N6: clamp the idle output to ground
XN5 X_N na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 X nb_cut VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* N7/N8: hold the low internal node (gate of N3/N4) at ground
XN7 nb_cut na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 na nb_cut VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends splitclock_sc12t__dscrl_buf_1
