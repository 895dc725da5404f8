// The CD block against its static baseline on random vectors (behavioural cell models, no delays):
// both register a, b, cin at a rise and their outputs at the next; compare s and c every cycle.
`timescale 1ns / 1ps
module block_tb;
    reg clk = 1'b0;
    reg [31:0] a = 0, b = 0;
    reg cin = 0;
    wire [8:0] s_cd, s_st;
    wire [32:1] c_cd, c_st;
    wire x;
    integer i, errors = 0, checked = 0;
    integer seed = 20260101;   // fixed: the same random vectors every run
    sdc_block dut (.clk(clk), .a(a), .b(b), .cin(cin), .s(s_cd), .c(c_cd), .x(x));
    sdc_block_static ref_ (.clk(clk), .a(a), .b(b), .cin(cin), .s(s_st), .c(c_st));
    always #5 clk = ~clk;
    initial begin
        for (i = 0; i < 400; i = i + 1) begin
            @(negedge clk);
            if (i > 2) begin
                checked = checked + 1;
                if (s_cd !== s_st || c_cd !== c_st) begin
                    errors = errors + 1;
                    if (errors < 5) $display("MISMATCH s %h/%h c %h/%h", s_cd, s_st, c_cd, c_st);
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
