// 8-bit magnitude comparator: behavioural, the test case of issue 16's "an 8-bit comparator".
module cmp8 (
    input  [7:0] a,
    input  [7:0] b,
    output       lt,
    output       eq,
    output       gt
);
    assign lt = a < b;
    assign eq = a == b;
    assign gt = a > b;
endmodule
