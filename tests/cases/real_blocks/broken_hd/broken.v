// a syntax error on purpose: the missing semicolon after the assignment
module broken (input a, output y);
  assign y = ~a
endmodule
