// inv8: y = ~a, eight bits (a library of inverters and buffers alone maps it)
module inv8 (input [7:0] a, output [7:0] y);
  assign y = ~a;
endmodule
