// unsupported: an inout port
module bad (input a, inout b, output y);
    assign y = a & b;
endmodule
