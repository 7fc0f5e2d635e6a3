* Damaged copy of cells/diode_2/diode_2.spice: the diode reversed (anode on DIODE, cathode on
* VNB): forward-biased whenever DIODE is high. The supply test must fail.
.subckt splitclock_sc12t__diode_2 DIODE VPWR VGND VPB VNB
XD1 DIODE VNB sky130_fd_pr__diode_pw2nd_05v5 area=0.4225 perim=2.6
.ends
