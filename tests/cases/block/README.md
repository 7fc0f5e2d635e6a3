# Block test cases

`extra_dscrl.lef` is the DSCRL buffer macro of our LEF renamed to a two-input cell
(`splitclock_sc12t__dscrl_test2_1`, pins A, A_N, B, B_N, X, X_N, PCH, PCL) plus a copy with its
PCL pin removed (`splitclock_sc12t__nopcl_1`): the all-cells generator must put the first in both
phases and must not treat the second as a DSCRL cell. The routed DEF the power-clock tests damage
is made by the flow in a temporary directory (DEF files are not committed).
