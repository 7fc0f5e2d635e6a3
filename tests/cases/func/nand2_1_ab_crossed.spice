* Damaged copy of cells/nand2_1/nand2_1.spice: A and B crossed between the two networks of one
* branch (XN1's gate on B instead of A, XP2's gate on A instead of B): the pull-down conducts on B
* alone, the pull-up on ~A alone; A=1 B=0 leaves Y floating, A=0 B=1 makes the networks fight.
* The function test must fail. (A plain A<->B pin swap of a NAND2 is the same function.)
.subckt splitclock_sc12t__nand2_1 A B Y VPWR VGND VPB VNB
XN1 Y B sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
