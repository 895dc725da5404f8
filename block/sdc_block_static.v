// The baseline: the adders of sdc_block in behaviour only, synthesised into hs static cells.
module sdc_block_static (
    input clk, input [31:0] a, input [31:0] b, input cin,
    output reg [8:0] s, output reg [32:1] c);
    reg [31:0] ra, rb;
    reg rcin;
    wire [32:0] sum = ra + rb + rcin;
    always @(posedge clk) begin
        ra <= a; rb <= b; rcin <= cin;
        s <= ra[7:0] + rb[7:0] + rcin;
        c <= {sum[32], sum[31:1] ^ ra[31:1] ^ rb[31:1]};
    end
endmodule
