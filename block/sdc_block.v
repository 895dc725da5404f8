// The block: registered inputs, the CD adders (sdc_adders.v), every other cell of the library
// (sdc_every, generated into build/block/ from the catalogue), registered outputs.
// Inputs are launched at clk's rise (the CD cells' pre-discharge) and settle before clk falls;
// the CD evaluation runs while clk is low and the outputs are captured at the next rise.
module sdc_block (
    input clk, input [31:0] a, input [31:0] b, input cin,
    output reg [8:0] s,      // 8-bit ripple-carry sum and carry out (a[7:0] + b[7:0] + cin)
    output reg [32:1] c,     // carries of a + b + cin (c[32] = carry out of 32 bits)
    output reg x             // xor of the outputs of the cells the adders do not use
);
    localparam N = 14;
    reg [31:0] ra, rb;
    reg rcin;
    wire [N:0] ph;
    wire [8:0] s_w;
    wire [32:1] c_w;
    wire x_w;
    sdc_phases #(.N(N)) u_ph (.clk(clk), .ph(ph));
    sdc_rca8 #(.N(N)) u_rca (.a(ra[7:0]), .b(rb[7:0]), .cin(rcin), .ph(ph), .s(s_w));
    sdc_cla32 #(.N(N)) u_cla (.a(ra), .b(rb), .cin(rcin), .ph(ph), .c(c_w));
    sdc_every #(.N(N)) u_all (.a(ra), .b(rb), .ph(ph), .x(x_w));
    always @(posedge clk) begin
        ra <= a; rb <= b; rcin <= cin;
        s <= s_w; c <= c_w; x <= x_w;
    end
endmodule
