// Stand-in Verilog models of the two DSCRL cells the adder needs and that are not drawn yet,
// written as lib/splitclock_sc12t.v writes its DSCRL models (combinational assigns), for the
// adder netlist/simulation tests only.
module splitclock_sc12t__dscrl_xor2_1 (
    input A, input A_N, input B, input B_N,
    output X, output X_N,
    input PCH, input PCL
);
    assign X = A ^ B;
    assign X_N = ~(A ^ B);
endmodule

module splitclock_sc12t__dscrl_maj3_1 (
    input A, input A_N, input B, input B_N, input C, input C_N,
    output X, output X_N,
    input PCH, input PCL
);
    assign X = (A & B) | (A & C) | (B & C);
    assign X_N = ~((A & B) | (A & C) | (B & C));
endmodule
