// The adders of the block: an 8-bit ripple-carry adder and the 32-bit carry-lookahead carry path, the same
// architecture for the CD block and its static baseline (parameter CD of the carry cells, cd_wrap_*.v:
// a CD cell each, or the same function as hs cells).
//
// CD carries (sdc_ao21 / sdc_g4 with CD = 1: X = 1 while their clock is high, X = f while it is low) on
// static hs generate/propagate terms; the sums are static. Inputs of a CD cell must settle (or only fall)
// during its evaluation, and a falling input must arrive within the cell's window after its own clock
// falls (the setup_falling fall_constraint of its Liberty). The stages are clocked in D-Q mode, as the
// paper clocks its adders: the first stages of a chain from clk (C-Q, settled inputs), every later stage
// from a clock level that falls at least DQ_LEAD (block/spec.mk) before its data, so that the data, not
// the clock, sets the pace. Level l holds the stages whose latest data comes out of l + 1 carry stages
// after the first; its clocks are lv_a[l], lv_b[l], lv_c[l] (sdc_block.v makes them, each net within
// the spec's CLK load; level 0 is clk itself, its lead the C-Q of the first stage):
//   lv_a: the group carries; lv_b, lv_c: the bit carries of a group each; lv_d: the RCA's carries.
// Each carry stage takes two bits or two groups at once (sdc_g4: G3 | P3 (G2 | P2 G10), one CD stage),
// the odd carry beside it (sdc_ao21), so that a chain is half as many stages long.

// 8-bit ripple-carry adder, two bits a stage: c[2i + 2] = g4(g[2i + 1], p[2i + 1], g[2i], p[2i], c[2i]),
// c[2i + 1] = g[2i] | p[2i] c[2i]; s[i] = p[i] ^ c[i] in hs. c[1], c[2] at clk (cin settled), the pair
// of stage i >= 1 at level i - 1 (lv[i - 1]: lv_d of sdc_block).
module sdc_rca8 #(parameter CD = 1) (
    input [7:0] a, input [7:0] b, input cin, input clk, input [5:0] lv, output [8:0] s);
    wire [7:0] p = a ^ b;
    wire [7:0] g = a & b;
    wire [8:0] c;
    assign c[0] = cin;
    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : stage
            wire ck;
            if (i == 0) begin : first
                assign ck = clk;
            end else begin : rest
                assign ck = lv[i - 1];
            end
            sdc_ao21 #(.CD(CD), .X2(1)) u_odd (.A1(p[2 * i]), .A2(c[2 * i]), .B1(g[2 * i]), .CLK(ck), .X(c[2 * i + 1]));
            sdc_g4 #(.CD(CD), .X2(1)) u_even (.G3(g[2 * i + 1]), .P3(p[2 * i + 1]), .G2(g[2 * i]), .P2(p[2 * i]),
                                              .G10(c[2 * i]), .CLK(ck), .X(c[2 * i + 2]));
        end
    endgenerate
    assign s = {c[8], p ^ c[7:0]};
endmodule

// 32-bit carry-lookahead carry path: eight 4-bit groups. In group k (bits 4k..4k+3):
//   G1:0 = g1 | p1 g0, G2:0 = g2 | p2 G1:0 (sdc_ao21), G3:0 = sdc_g4(g3, p3, g2, p2, G1:0); P1:0, P2:0,
//   P3:0 static. Group carries, two groups a stage (C[0] = cin):
//   C[2j + 2] = sdc_g4(G3:0 and P3:0 of group 2j + 1, G3:0 and P3:0 of group 2j, C[2j]),
//   C[2j + 1] = G3:0 | P3:0 C[2j] of group 2j (sdc_ao21); both at level j + 1.
//   Bit carries c[4k + j + 1] = Gj:0 | Pj:0 C[k] (sdc_ao21), j = 0, 1, 2, at level (k + 1) / 2 + 1
//   (group 0: c1 at clk, c2 at level 0, c3 at level 1); c[4k + 4] = C[k + 1].
module sdc_cla32 #(parameter CD = 1) (
    input [31:0] a, input [31:0] b, input cin, input clk,
    input [5:0] lv_a, input [5:0] lv_b, input [5:0] lv_c, output [32:1] c);
    wire [31:0] p = a ^ b;
    wire [31:0] g = a & b;
    wire [8:0] C;
    wire [7:0] G30, P30, G10, G20, P10, P20;
    assign C[0] = cin;
    genvar k;
    generate
        for (k = 0; k < 8; k = k + 1) begin : grp
            wire [3:0] gg = g[4 * k +: 4];
            wire [3:0] pp = p[4 * k +: 4];
            assign P10[k] = pp[1] & pp[0];
            assign P20[k] = P10[k] & pp[2];
            assign P30[k] = P20[k] & pp[3];
            sdc_ao21 #(.CD(CD), .X2(1)) u_g10 (.A1(pp[1]), .A2(gg[0]), .B1(gg[1]), .CLK(clk), .X(G10[k]));
            sdc_ao21 #(.CD(CD), .X2(1)) u_g20 (.A1(pp[2]), .A2(G10[k]), .B1(gg[2]), .CLK(lv_a[0]), .X(G20[k]));
            sdc_g4 #(.CD(CD), .X2(1)) u_g30 (.G3(gg[3]), .P3(pp[3]), .G2(gg[2]), .P2(pp[2]), .G10(G10[k]),
                                             .CLK(lv_a[0]), .X(G30[k]));
            if (k % 2 == 0) begin : pair
                sdc_ao21 #(.CD(CD), .X2(1)) u_odd (.A1(P30[k]), .A2(C[k]), .B1(G30[k]), .CLK(lv_a[k / 2 + 1]),
                                                   .X(C[k + 1]));
                sdc_g4 #(.CD(CD), .X2(1)) u_even (.G3(G30[k + 1]), .P3(P30[k + 1]), .G2(G30[k]), .P2(P30[k]),
                                                  .G10(C[k]), .CLK(lv_a[k / 2 + 1]), .X(C[k + 2]));
            end
            if (k == 0) begin : first
                // cin is settled (C-Q); c2 waits for G1:0 (level 0), c3 for G2:0 (level 1)
                sdc_ao21 #(.CD(CD), .X2(1)) u_c1 (.A1(pp[0]), .A2(C[k]), .B1(gg[0]), .CLK(clk), .X(c[1]));
                sdc_ao21 #(.CD(CD), .X2(1)) u_c2 (.A1(P10[k]), .A2(C[k]), .B1(G10[k]), .CLK(lv_a[0]), .X(c[2]));
                sdc_ao21 #(.CD(CD), .X2(1)) u_c3 (.A1(P20[k]), .A2(C[k]), .B1(G20[k]), .CLK(lv_b[1]), .X(c[3]));
            end else begin : rest
                // C[k] comes out of level (k + 1) / 2; odd groups on lv_b, even ones on lv_c
                wire ck = (k % 2) ? lv_b[(k + 1) / 2 + 1] : lv_c[(k + 1) / 2 + 1];
                sdc_ao21 #(.CD(CD), .X2(1)) u_c1 (.A1(pp[0]), .A2(C[k]), .B1(gg[0]), .CLK(ck), .X(c[4 * k + 1]));
                sdc_ao21 #(.CD(CD), .X2(1)) u_c2 (.A1(P10[k]), .A2(C[k]), .B1(G10[k]), .CLK(ck), .X(c[4 * k + 2]));
                sdc_ao21 #(.CD(CD), .X2(1)) u_c3 (.A1(P20[k]), .A2(C[k]), .B1(G20[k]), .CLK(ck), .X(c[4 * k + 3]));
            end
            assign c[4 * k + 4] = C[k + 1];
        end
    endgenerate
endmodule
