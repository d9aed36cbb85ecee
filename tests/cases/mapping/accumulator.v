module accumulator (
    input clk,
    input [3:0] in,
    output reg [3:0] total
);
    always @(posedge clk)
        total <= total + in;
endmodule
