// unsupported: a flip-flop
module bad (input d, input clk, output reg q);
    always @(posedge clk) q <= d;
endmodule
