# splitclock_sc12t__dscrl_buf_1 — DSCRL inverter/buffer (schematic)

Hand-written schematic: `dscrl_buf.spice` (lvt variant: `../dscrl_buf_lvt/dscrl_buf_lvt.spice`).
Source: Luo, Li, Chen, Qiu, "A New Type of Power Clock for DSCRL Adiabatic Circuit", Chinese
J. Semiconductors 23(7), 2002, Sec. 2. Its Fig. 1 (schematic) and Fig. 2 (clocks) are not in our
copy, so the connections below are derived from the text; each line cites the sentence used.

Ports (order fixed, also used by LVS): `A A_N X X_N PCH PCL VPWR VGND VPB VNB`.
Internal nets: `na` = the paper's node A, `nb` = the paper's node B (renamed so they cannot be
confused with input pin A).

## Devices and why

| dev | drain | gate | source | body | W/L (um) | from the text |
|-----|-------|------|--------|------|----------|---------------|
| P1 | na | nb | PCH | VPB | 0.42/0.15 | "logic operation circuit consists of two PMOS (P1, P2) and two NMOS (N1, N2)"; cross-coupled load fed by PCH: "node B changes with the PCH1" |
| P2 | nb | na | PCH | VPB | 0.42/0.15 | as P1, mirrored (B follows PCH while A is held at 0, i.e. P2's gate is A) |
| N1 | nb | A | VGND | VNB | 0.65/0.15 | input pair; "IN='0' ... N1 turns off and N2 turns on ... node A is the same as the ground": N2 pulls node A down, so N1 pulls node B down |
| N2 | na | A_N | VGND | VNB | 0.65/0.15 | see N1 |
| N3 | X_N | nb | PCL | VNB | 1.0/0.15 | "N3, N4 isolate the nodes B, A from the load capacitance CL and CLb"; "N3 turns on ... CL follows PCL1 completely ... no threshold loss in N3 because VDH > VDL + Vtn": gate on node B (swing VDH), drain on PCL, source on the load |
| N4 | X | na | PCL | VNB | 1.0/0.15 | see N3 |
| N5 | X_N | na | VGND | VNB | 0.42/0.15 | "N3 turns on and N5 turns off" at the same time (when B is high, A is low): N5 clamps CL to ground, gate on node A; keeps a small load defined ("work well even if the load capacitance is very small") |
| N6 | X | nb | VGND | VNB | 0.42/0.15 | see N5 |
| N7 | nb | na | VGND | VNB | 0.42/0.15 | "N7, N8 ensure that N3, N4 turn off when the voltage of the nodes B and A are 'zero'": the inputs return to 0 (previous stage's PCL falls, t2) while PCH1 is still high, N1/N2 then let go; N7 (gate on the high node A) holds node B - the gate of N3 - at ground |
| N8 | na | nb | VGND | VNB | 0.42/0.15 | see N7 |

Logic: the paper's IN=0 (N1 off) gives node B high and CL (on N3) following PCL, so CL = NOT IN.
With IN = pin A and INb = pin A_N: X_N = CL (N3 output) = not A, X = CLb (N4 output) = A.
A = 1: N1 pulls nb to 0, P1 charges na with PCH, N4 passes PCL to X, N5 clamps X_N.

## Clocks (see src/cellaudit/char/clocks.py for the full derivation)
Period = 8 parts t1..t8 of length T. PCH1: ramps up t1, high t2-t6, ramps down t7, low t8.
PCL1: ramps up t4, high t5, ramps down t6 ("during [t4, t6] ... CL follows PCL1"; "during t7
PCH1 begins to decrease"; "information transferred to the next cell during t5"). Phase 2 is
phase 1 shifted by 4T; a phase-1 cell's inputs are PCL2 pulses (plateau t1), so PCH1 evaluates
on them. After PCH falls the high node stays at about |Vtp| (P1/P2 stop conducting), the
non-adiabatic |Vtp|^2 C_INT term of Eq. (1); N1/N2 discharge it in the next cycle.

## Supplies, bodies and the n-well
- VPB is the body of P1/P2. In a 12-track row the n-well is shared along the row and tied to
  VPWR (1.8 V) by tap cells, so VPB = VPWR = 1.8 V. The PMOS sources/drains are at PCH, na, nb,
  all between 0 and VDH = 1.8 V <= VPB: the p+/n-well junctions are never forward-biased as long
  as the PCH amplitude does not exceed VPWR (the benches drive VDH = VPWR = 1.8 V; an overshooting
  clock generator would forward-bias them). Cost: when PCH is low the PMOS sees up to 1.8 V of
  reverse body bias, which raises |Vtp| and so the residue the high node keeps (the |Vtp|^2
  C_INT term); the lvt variant lowers it.
- VNB is the body of every NMOS (p-substrate/p-well, 0 V). N3/N4 sources sit at up to VDL: their
  body effect sets the usable VDL (VDH > VDL + Vtn(Vsb = VDL)), measured in reports/dscrl_buf_sim.md.
- VGND is the source of N1, N2 and N5-N8.
- VPWR has no device terminal in the schematic: it is the row's 1.8 V rail running through the
  cell (feeding the n-well through the tap cells, VPB). It is a pin with no device connection
  in both schematic and layout, which netgen matches as a disconnected pin; the layout must not
  short it to VPB inside the cell (VPB and VPWR are separate pins as in sky130_fd_sc_hd).

## lvt variant
`splitclock_sc12t__dscrl_buf_lvt_1`: P1/P2 are sky130_fd_pr__pfet_01v8_lvt. The kit's lvt PMOS
model bins start at L = 0.35 um (lmin = 3.45e-07 in sky130_fd_pr__pfet_01v8_lvt.pm3.spice), so
P1/P2 are W 0.42 / L 0.35 there; everything else is identical.

## Widths
All within the 12-track row limits (W 0.42-1.0 um). N3/N4 are the widest (1.0 um): they carry
the load current at the smallest gate overdrive (VDH - VDL - Vtn).
