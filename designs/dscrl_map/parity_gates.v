// Gate-level test case (issue 16): Verilog primitives in two modules, flattened by the mapper.
// odd = parity of d[7:0]; any = some bit of d set; sel = d[0] ? d[1] : d[2] written in NAND/NOR.
module xor_tree4 (input [3:0] d, output p);
    wire t0, t1;
    xor g0 (t0, d[0], d[1]);
    xnor g1 (t1, d[2], d[3]);
    xnor g2 (p, t0, t1);
endmodule

module parity_gates (
    input  [7:0] d,
    output       odd,
    output       any,
    output       sel
);
    wire lo, hi, n01, n23, n45, n67, nd0, s1, s2;
    xor_tree4 u_lo (.d(d[3:0]), .p(lo));
    xor_tree4 u_hi (.d(d[7:4]), .p(hi));
    xor (odd, lo, hi);
    nor (n01, d[0], d[1]);
    nor (n23, d[2], d[3]);
    nor (n45, d[4], d[5]);
    nor (n67, d[6], d[7]);
    nand (any, n01, n23, n45, n67);
    not (nd0, d[0]);
    nand (s1, d[0], d[1]);
    nand (s2, nd0, d[2]);
    nand (sel, s1, s2);
endmodule
