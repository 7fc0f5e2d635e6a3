// adder4 (issue 16): the 4-bit adder of flow/adder4, mapped by `cellaudit dscrl-map`.
module adder4 (
    input  [3:0] a,
    input  [3:0] b,
    input        cin,
    output [3:0] s,
    output       cout
);
    assign {cout, s} = a + b + cin;
endmodule
