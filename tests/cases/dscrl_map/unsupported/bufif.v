// unsupported: a tri-state primitive
module bad (input a, input en, output y);
    bufif1 g (y, a, en);
endmodule
