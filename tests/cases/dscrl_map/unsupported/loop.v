// unsupported: a combinational loop
module bad (input a, output y);
    wire w;
    assign w = a ^ y;
    assign y = ~w & a;
endmodule
