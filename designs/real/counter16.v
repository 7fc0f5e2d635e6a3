// The register test design of issue 14: a 16-bit up-counter with count enable and an
// active-low asynchronous reset. Written for the test; synthesised onto our cells only.
module counter16 (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        en,
    output reg  [15:0] count
);
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            count <= 16'd0;
        else if (en)
            count <= count + 16'd1;
endmodule
