// The static baseline: the adders of sdc_block, same architecture (sdc_adders.v with CD = 0: the carry
// cells as static logic), synthesised into hs cells of any drive, the flow's timing repair on.
module sdc_block_static (
    input clk, input [31:0] a, input [31:0] b, input cin,
    output reg [8:0] s, output reg [32:1] c);
    reg [31:0] ra, rb;
    reg rcin;
    wire [8:0] s_w;
    wire [32:1] c_w;
    sdc_rca8 #(.CD(0)) u_rca (.a(ra[7:0]), .b(rb[7:0]), .cin(rcin), .clk(1'b0), .lv(6'b0), .s(s_w));
    sdc_cla32 #(.CD(0)) u_cla (.a(ra), .b(rb), .cin(rcin), .clk(1'b0), .lv_a(6'b0), .lv_b(6'b0),
                               .lv_c(6'b0), .c(c_w));
    always @(posedge clk) begin
        ra <= a; rb <= b; rcin <= cin;
        s <= s_w; c <= c_w;
    end
endmodule
