* Hand-written schematic: filler, no devices.
.subckt splitclock_sc12t__fill_1 VPWR VGND VPB VNB
.ends
