// unsupported: an x constant
module bad (input a, input b, output y);
    assign y = a ? b : 1'bx;
endmodule
