// 4-bit ALU (issue 16 test case): behavioural `always @*` with a case statement, every branch
// assigning every output (combinational, no latch).
module alu4 (
    input      [3:0] a,
    input      [3:0] b,
    input      [1:0] op,
    output reg [3:0] y,
    output reg       flag
);
    always @* begin
        case (op)
            2'd0: {flag, y} = a + b;
            2'd1: {flag, y} = {1'b0, a & b};
            2'd2: {flag, y} = {1'b0, a ^ b};
            default: begin y = a; flag = a < b; end
        endcase
    end
endmodule
