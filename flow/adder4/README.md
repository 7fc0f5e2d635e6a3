# flow/adder4: 4-bit dual-rail DSCRL ripple-carry adder

Status: blocked until `splitclock_sc12t__dscrl_xor2_1` and `splitclock_sc12t__dscrl_maj3_1`
appear in `lib/splitclock_sc12t.lef`; `make block` then builds it like `flow/allcells`
(`src/cellaudit/block/adder.py` generates the netlist), and reports it as blocked until then.
