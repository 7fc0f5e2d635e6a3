// unsupported: a tri-state output
module bad (input a, input en, output y);
    assign y = en ? a : 1'bz;
endmodule
