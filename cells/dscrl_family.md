# The DSCRL gate family (docs/spec.md section 2.3)

Dual-rail DSCRL gates built on the buffer of `cells/dscrl_buf/` (derivation: its README.md). The
output stage is the buffer's, unchanged: P1/P2 (cross-coupled, sources on PCH), N3/N4 (pass PCL to
X_N / X, gates on nb / na), N5/N6 (clamps), N7/N8 (holders), with the same node names and widths.
The logic sits where the buffer's input pair N1 (nb) / N2 (na) was: two NMOS pull-down trees.

- **true tree** nb to VGND: conducts when X = 1 (nb low, so na follows PCH, N4 passes PCL to X);
- **complement tree** na to VGND: conducts when X_N = 1.

Dual-rail inputs make both trees plain NMOS networks: the complement tree is the dual function on
the complement rails. Only one tree conducts while the inputs are valid, and none while they are 0
(the return-to-zero phase).

Sites: the generator's narrowest placement that routes (placements ranked by width, the cell.yaml
order only a tie-breaker; cells/<name>/placement.yaml); reports/area.md gives each beside the bound no device order
of the one-row template goes below.

| cell | trees (W 0.65 unless noted) | devices | sites | um^2 |
|---|---|---|---|---|
| dscrl_buf_1 / _lvt_1 | nb: A; na: A_N | 10 | 9 / 10 | 16.89 / 18.77 |
| dscrl_and2_1 / _lvt_1 | nb: A-B series; na: A_N \|\| B_N | 12 | 11 / 12 | 20.64 / 22.52 |
| dscrl_or2_1 / _lvt_1 | nb: A \|\| B; na: A_N-B_N series | 12 | 11 / 12 | 20.64 / 22.52 |
| dscrl_xor2_1 | shared bottom (DCVSL): p = A, q = A_N to VGND; nb: B_N over p or B over q; na: B over p or B_N over q | 14 | 15 | 28.15 |
| dscrl_xor2_lvt_1 | as xor2_1 | 14 | 15 | 28.15 |
| dscrl_mux2_1 / _lvt_1 | shared select: p = S, q = S_N to VGND; nb: A1 over p or A0 over q; na: A1_N over p or A0_N over q (W 0.65; _lvt_1 W 0.42) | 14 | 17 / 18 | 31.91 / 33.78 |
| dscrl_maj3_1 / _lvt_1 | nb: A over (B \|\| C), or B over C; na: the same on the complement rails (MAJ is self-dual) | 18 | 18 / 19 | 33.78 / 35.66 |
| dscrl_and2_2 | as and2_1, N3/N4 two W 1.0 fingers each | 14 | 14 | 26.28 |
| dscrl_xor2_2 | as xor2_1, N3/N4 two W 1.0 fingers each | 16 | 18 | 33.78 |

14 DSCRL cells in all (docs/spec.md section 2.3): the two buffers, the five gates in the
standard and lvt (P1/P2 `pfet_01v8_lvt`, L 0.35 as the buffer) version, and drive 2 of AND2 and
XOR2.

## Why these variants (provisional)

The reasoning below was written before the gates were measured; their energy and delay are now
in reports/datasheet.md and reports/phase2.md (made by `make sweep` and `make phase2`), and the lvt
twins' comparison is docs/spec.md section 9 (phase2 lvt twin). The reasoning:

- **lvt for every gate.** The non-adiabatic term of the paper's Eq. (1) goes as |Vtp|^2 C_INT: the
  residue on the high internal node after PCH falls. It is a property of the P1/P2 stage, the same
  in every gate, so the lvt version is offered for all five and compared side by side with the
  standard one (the buffer's pair of variants). The L 0.35 lvt P1/P2 widen their two
  columns by 100 nm each side: one site in buf, and2, or2 and maj3, three in mux2 (whose narrower
  lvt placements do not route), none in xor2.
- **Drive 2 for AND2 and XOR2.** N3/N4 carry the load current at the smallest gate overdrive
  (VDH - VDL - Vtn with body effect), so the PCL-to-CL tracking at a large CL is limited by
  N3/N4. The 12-track row has room for W 1.0 only, so drive 2 is two W 1.0 fingers. AND2 is the
  simplest gate, likely to drive a wide fan-out. XOR2 is the basic gate of adders and parity trees,
  which fan out to carry and sum logic. MUX2 and MAJ3 are left at drive 1 to keep 16 cells: MAJ3 is
  already 18 sites, and a MUX2 output usually drives one stage. Drive 2 doubles the N3/N4 gate
  capacitance on na/nb, so its C_INT term, and so its non-adiabatic energy, goes up. The benches
  should show whether that pays back at CL >= 0.1 pF.
- **Tree widths.** W 0.65 as the buffer's N1/N2. Series stacks discharge only na/nb (a few fF) in
  a whole PCH rise, so the series resistance is not expected to matter at the paper's clock rates.
  MUX2 first used W 0.42 (li1 track 3 free for the router of the time). At ss -40 C those trees
  did not finish within the 4 ns PCH ramp (X evaluated to 1 in 66 of 130 function-test checks);
  at W 0.65 dscrl_mux2_1 passes there and the generator draws it in the same 17 sites. The lvt
  MUX2 keeps W 0.42 (its lvt P1/P2 let it pass at ss -40 C).
- **XOR2 / MUX2 share their bottom devices** (the differential cascode voltage switch form): 6 input
  devices, not 8. nb and na are never both pulled down, because B and B_N (A1/A1_N with S/S_N)
  are never high together.

## Layout: schematic + cell.yaml

Every DSCRL cell is drawn by the one generator of the library (`src/cellaudit/layout/generate.py`,
described in `tech/sky130/README.md`), from its schematic (devices, nets, W, L) and a short
`cell.yaml` (`kind: dscrl`, pins, function, an optional `order` hint of the NMOS devices). Nothing
about the DSCRL stage is special-cased: P1/P2 pair with the NMOS of the same gate net (N8/N7) on
one poly line, the trees chain into diffusion islands, PCL/PCH contacts reach their met2 bars
through the router's via to a power-clock track.

## Sign-off (our runs; build/ is not committed)

`cellaudit build` then `cellaudit signoff --build build --jobs 4` (whole library). Results:

- Every family cell between taps: Magic DRC(full) 0 (0 boxes) and KLayout 0.
- netgen: "Circuits match uniquely".
- Abutment array of the whole library: Magic 0, KLayout 0.
- `make audit`: 0 errors. The only 4 warnings are the buffers' existing ones (A/A_N 1 access point).

Tests: `tests/test_dscrl_family.py`. MUX2 with A0/A1 swapped (on the schematic devices, and on the
layout labels) fails LVS while the unswapped cell matches. Every cell builds and its LEF pins are its
schematic ports. Widths and gates come from the schematic, and a changed W moves the layout. An
`order` missing a device or splitting N8/N7 is an error.

## Since built

The RC-extracted function test of every gate at tt and ss under the 4-phase clock, with the damaged
copies it must fail (MUX2 S/S_N swapped, node B cut), and the Liberty views: docs/spec.md sections
5.8, 6.5 and 6.11.
