"""Real blocks (issue 15): the OpenROAD-flow-scripts platform of splitclock_sc12t
(flow/platform/splitclock_sc12t), gcd on it and on sky130hd (flow/real/), their sign-off on the
merged GDS and the side-by-side report (reports/real_blocks.md)."""
