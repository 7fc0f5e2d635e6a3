* Hand-written schematic: antenna diode. One N+ diffusion in the p-well (the kit's ndiode
* device sky130_fd_pr__diode_pw2nd_05v5, anode = p-well VNB, cathode = DIODE), 0.65 x 0.65 um
* (area um^2, perim um, as the fets take w and l in um):
* a router ties DIODE to a long gate net; the diode clamps charge collected during etch.
.subckt splitclock_sc12t__diode_2 DIODE VPWR VGND VPB VNB
XD1 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=0.4225 perim=2.6
.ends
