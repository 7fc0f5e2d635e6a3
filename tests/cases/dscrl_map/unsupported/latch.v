// unsupported: a latch (q holds while en is low)
module bad (input d, input en, output reg q);
    always @* if (en) q = d;
endmodule
