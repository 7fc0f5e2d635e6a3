// 4x4 unsigned multiplier (issue 16): behavioural.
module mul4 (
    input  [3:0] a,
    input  [3:0] b,
    output [7:0] p
);
    assign p = a * b;
endmodule
