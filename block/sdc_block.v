// The block: registered inputs, the CD adders (sdc_adders.v) clocked in D-Q mode from a phase line,
// every other cell of the library (sdc_every, generated into build/block/ from the catalogue),
// registered outputs. Inputs are launched at clk's rise and settle during its short high phase (the
// CD cells' pre-discharge, SPEC_HIGH of block/spec.mk); the CD evaluation runs while clk is low and
// the outputs are captured at the next rise.
//
// The phase line: m[0] = clk, m[i + 1] = m[i] delayed by one phase step (sdc_step: one library delay
// cell with balanced edges, so that every phase keeps clk's high pulse). The clocks of level l of the
// adders (lv_a to lv_d: up to three CD clock pins each, within the spec's CLK load) come from step
// cells of their own on m[Q(l)], l >= 1; level 0 is clk (its stages wait for the C-Q of the first ones).
// Q(l), the phase plan, puts level l's clock fall at least the spec's DQ_LEAD before its data
// (measured: reports/block.md).
module sdc_block (
    input clk, input [31:0] a, input [31:0] b, input cin,
    output reg [8:0] s,      // 8-bit ripple-carry sum and carry out (a[7:0] + b[7:0] + cin)
    output reg [32:1] c,     // carries of a + b + cin (c[32] = carry out of 32 bits)
    output reg [15:0] x      // the outputs of the cells the adders do not use (sdc_every), xor-folded
);
    // The phase plan: the clock net of level l (1..5) of each kind (a: group carries, b: odd groups' bit
    // carries, c: even groups' bit carries, d: the RCA's) is one step after m[Q_(l)]: the step in which
    // its fall comes 0.10-0.21 ns before its latest data (STA, routed; reports/block.md). Level 0 is clk;
    // level 1's a and b come through a tap step of their own on clk (t1): one step after clk was 0.19-0.20
    // ns ahead of their data, at their window's end, one step after m[1] (three more loads) 0.10. Level 2's
    // a through a tap on m[2] (t2), its b, c and d one step after m[2]: one step after m[3] was 0.09-0.10
    // ahead of their data.
    function integer QA(input integer l);
        case (l) 3: QA = 4; default: QA = 6; endcase
    endfunction
    function integer QB(input integer l);
        case (l) 2: QB = 2; 3: QB = 4; 4: QB = 6; default: QB = 8; endcase
    endfunction
    function integer QC(input integer l);
        case (l) 3: QC = 4; default: QC = 6; endcase
    endfunction
    function integer QD(input integer l);
        case (l) 1: QD = 1; default: QD = 1; endcase
    endfunction
    localparam M = 8;
    reg [31:0] ra, rb;
    reg rcin;
    wire [M:0] m;
    wire [5:0] lv_a, lv_b, lv_c, lv_d;
    wire [8:0] s_w;
    wire [32:1] c_w;
    wire [15:0] x_w;
    assign m[0] = clk;
    genvar i;
    generate
        for (i = 0; i < M; i = i + 1) begin : line
            sdc_step u (.A(m[i]), .X(m[i + 1]));
        end
        // the clock nets the adders use: lv_a at levels 0 (clk) to 4, lv_b at 1-5, lv_c at 2-4, lv_d (the
        // RCA's) at 0 (clk) to 2
        assign lv_a[0] = clk;
        assign lv_d[0] = clk;
        assign lv_b[0] = 1'b0;
        assign lv_c[0] = 1'b0;
        assign lv_c[1] = 1'b0;
        assign lv_a[5] = 1'b0;
        assign lv_c[5] = 1'b0;
        wire t1, t2;
        sdc_step tap1 (.A(clk), .X(t1));
        sdc_step tap2 (.A(m[2]), .X(t2));
        for (i = 1; i < 6; i = i + 1) begin : level
            if (i == 1) begin : a1
                sdc_step ua (.A(t1), .X(lv_a[i]));
                sdc_step ub (.A(t1), .X(lv_b[i]));
            end else begin : ab
                if (i == 2) begin : a2
                    sdc_step u (.A(t2), .X(lv_a[i]));
                end else if (i <= 4) begin : a
                    sdc_step u (.A(m[QA(i)]), .X(lv_a[i]));
                end
                sdc_step ub (.A(m[QB(i)]), .X(lv_b[i]));
            end
            if (i == 2) begin : c2
                sdc_step u (.A(m[2]), .X(lv_c[i]));
            end else if (i >= 3 && i <= 4) begin : c
                sdc_step u (.A(m[QC(i)]), .X(lv_c[i]));
            end
            if (i == 2) begin : d2
                sdc_step u (.A(m[2]), .X(lv_d[i]));
            end else if (i == 1) begin : d
                sdc_step u (.A(m[QD(i)]), .X(lv_d[i]));
            end else begin : nd
                assign lv_d[i] = 1'b0;
            end
        end
    endgenerate
    sdc_rca8 #(.CD(1)) u_rca (.a(ra[7:0]), .b(rb[7:0]), .cin(rcin), .clk(clk), .lv(lv_d), .s(s_w));
    sdc_cla32 #(.CD(1)) u_cla (.a(ra), .b(rb), .cin(rcin), .clk(clk), .lv_a(lv_a), .lv_b(lv_b),
                               .lv_c(lv_c), .c(c_w));
    sdc_every #(.N(0)) u_all (.a(ra), .b(rb), .ph(clk), .x(x_w));
    always @(posedge clk) begin
        ra <= a; rb <= b; rcin <= cin;
        s <= s_w; c <= c_w; x <= x_w;
    end
endmodule
