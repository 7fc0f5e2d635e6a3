* Hand-written schematic: well/substrate tap. No devices: the n-tap ties VPB to VPWR and the
* p-tap ties VNB to VGND, so the layout has two nets; the body pins are those same nets.
.subckt splitclock_sc12t__tap_1 VPWR VGND
.ends
