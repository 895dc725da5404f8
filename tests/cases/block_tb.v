// The CD block and its static baseline on random vectors (behavioural cell models), each against a
// reference written here with `+` (both blocks share the adders' structure, sdc_adders.v, so neither
// can be the other's reference): all register a, b, cin at a rise and their outputs at the next;
// compare s and c every cycle.
`timescale 1ns / 1ps
// the one hs cell the static baseline's carries instantiate, from its Liberty function
module sky130_fd_sc_hs__a21o_1 (input A1, input A2, input B1, output X);
    assign #0.01 X = (A1 & A2) | B1;
endmodule

module block_ref (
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

module block_tb;
    reg clk = 1'b0;
    reg [31:0] a = 0, b = 0;
    reg cin = 0;
    wire [8:0] s_cd, s_st, s_ref;
    wire [32:1] c_cd, c_st, c_ref;
    wire [15:0] x;
    integer i, errors = 0, checked = 0;
    integer seed = 20260101;   // fixed: the same random vectors every run
    sdc_block dut (.clk(clk), .a(a), .b(b), .cin(cin), .s(s_cd), .c(c_cd), .x(x));
    sdc_block_static st (.clk(clk), .a(a), .b(b), .cin(cin), .s(s_st), .c(c_st));
    block_ref ref_ (.clk(clk), .a(a), .b(b), .cin(cin), .s(s_ref), .c(c_ref));
    always #5 clk = ~clk;
    initial begin
        for (i = 0; i < 400; i = i + 1) begin
            @(negedge clk);
            if (i > 2) begin
                checked = checked + 1;
                if (s_cd !== s_ref || c_cd !== c_ref || s_st !== s_ref || c_st !== c_ref) begin
                    errors = errors + 1;
                    if (errors < 5) $display("MISMATCH s cd %h static %h ref %h, c cd %h static %h ref %h",
                                             s_cd, s_st, s_ref, c_cd, c_st, c_ref);
                end
            end
            // corner vectors first (long carry chains), then random ones
            case (i)
                0: begin a = 32'hffffffff; b = 0; cin = 1; end
                1: begin a = 32'h7fffffff; b = 1; cin = 0; end
                2: begin a = 32'haaaaaaaa; b = 32'h55555555; cin = 1; end
                default: begin a = $random(seed); b = $random(seed); cin = $random(seed); end
            endcase
        end
        $display("CHECKED %0d ERRORS %0d", checked, errors);
        $finish;
    end
endmodule
