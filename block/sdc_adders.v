// The CD adders of the block: an 8-bit ripple-carry adder and the 32-bit carry-lookahead carry path.
//
// CD carries (sdc_ao21 / sdc_g4: X = 1 while their clock is high, X = f while it is low) on static
// hs generate/propagate terms; the sums are static. Inputs of a CD cell must settle (or only fall)
// during its evaluation, and a falling input must arrive within the cell's window after its own
// clock falls (the setup_falling fall_constraint of its Liberty). A carry chain therefore takes its
// clocks from the staggered phases ph[] (sdc_phases: a chain of cd_tbs_1), one later phase per
// level of the chain; the phase of each level is given by the functions below. One phase step per
// level (STEP_NUM / STEP_DEN = 1): a cd_tbs_1 step (0.15-0.25 ns at the loads of the block) is about
// one carry stage's D-Q delay, so each stage's clock falls about when its data does and the window
// check holds stage after stage; the clock nets of the phases get no tree (CTS on clk only, see
// block/config.mk): a tree per phase added ~0.22 ns to every step.

// Staggered clocks: ph[0] = clk, ph[i + 1] = ph[i] delayed by one cd_tbs_1.
module sdc_phases #(parameter N = 14) (input clk, output [N:0] ph);
    assign ph[0] = clk;
    genvar i;
    generate
        for (i = 0; i < N; i = i + 1) begin : tb
            cd_tbs_1 u (.CLK(ph[i]), .CLKD(ph[i + 1]));
        end
    endgenerate
endmodule

// 8-bit ripple-carry adder: c[i + 1] = g[i] | p[i] & c[i] in CD, s[i] = p[i] ^ c[i] in hs.
module sdc_rca8 #(parameter N = 14, parameter STEP_NUM = 1, parameter STEP_DEN = 1) (
    input [7:0] a, input [7:0] b, input cin, input [N:0] ph, output [8:0] s);
    // the phase of carry stage i (stage 0 sees settled inputs only)
    function integer phase(input integer i);
        phase = (i * STEP_NUM) / STEP_DEN;
    endfunction
    wire [7:0] p = a ^ b;
    wire [7:0] g = a & b;
    wire [8:0] c;
    assign c[0] = cin;
    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : stage
            sdc_ao21 u (.A1(p[i]), .A2(c[i]), .B1(g[i]), .CLK(ph[phase(i)]), .X(c[i + 1]));
        end
    endgenerate
    assign s = {c[8], p ^ c[7:0]};
endmodule

// 32-bit carry-lookahead carry path: eight 4-bit groups. In group k (bits 4k..4k+3):
//   G1:0 = g1 | p1 g0 (cd_ao21), G2:0 = g2 | p2 G1:0 (cd_ao21), G3:0 = cd_g4(g3, p3, g2, p2, G1:0);
//   P1:0, P2:0, P3:0 static; group carries C[k + 1] = G3:0 | P3:0 C[k] (cd_ao21), C[0] = cin;
//   bit carries c[4k + j + 1] = Gj:0 | Pj:0 C[k] (cd_ao21), j = 0, 1, 2; c[4k + 4] = C[k + 1].
module sdc_cla32 #(parameter N = 14, parameter STEP_NUM = 1, parameter STEP_DEN = 1) (
    input [31:0] a, input [31:0] b, input cin, input [N:0] ph, output [32:1] c);
    // phase of the group carry C[k + 1]: after G3:0 (phase 1), one step per group
    function integer gphase(input integer k);
        gphase = 2 + (k * STEP_NUM) / STEP_DEN;
    endfunction
    // phase of the bit carries of group k (they wait for C[k], made at gphase(k - 1))
    function integer bphase(input integer k, input integer j);
        bphase = (k == 0) ? j : gphase(k - 1) + 1;
    endfunction
    wire [31:0] p = a ^ b;
    wire [31:0] g = a & b;
    wire [8:0] C;
    assign C[0] = cin;
    genvar k;
    generate
        for (k = 0; k < 8; k = k + 1) begin : grp
            wire [3:0] gg = g[4 * k +: 4];
            wire [3:0] pp = p[4 * k +: 4];
            wire g10, g20, g30;
            wire p10 = pp[1] & pp[0];
            wire p20 = p10 & pp[2];
            wire p30 = p20 & pp[3];
            sdc_ao21 u_g10 (.A1(pp[1]), .A2(gg[0]), .B1(gg[1]), .CLK(ph[0]), .X(g10));
            // G2:0 and G3:0 one step after G1:0, from a delay cell of the group's own (sixteen sinks
            // on the shared ph[1] made its step 0.6 ns)
            wire gph;
            cd_tbs_1 u_gph (.CLK(ph[0]), .CLKD(gph));
            sdc_ao21 u_g20 (.A1(pp[2]), .A2(g10), .B1(gg[2]), .CLK(gph), .X(g20));
            sdc_g4   u_g30 (.G3(gg[3]), .P3(pp[3]), .G2(gg[2]), .P2(pp[2]), .G10(g10), .CLK(gph), .X(g30));
            sdc_ao21 u_cg  (.A1(p30), .A2(C[k]), .B1(g30), .CLK(ph[gphase(k)]), .X(C[k + 1]));
            sdc_ao21 u_c1  (.A1(pp[0]), .A2(C[k]), .B1(gg[0]), .CLK(ph[bphase(k, 0)]), .X(c[4 * k + 1]));
            sdc_ao21 u_c2  (.A1(p10), .A2(C[k]), .B1(g10), .CLK(ph[bphase(k, 1)]), .X(c[4 * k + 2]));
            sdc_ao21 u_c3  (.A1(p20), .A2(C[k]), .B1(g20), .CLK(ph[bphase(k, 2)]), .X(c[4 * k + 3]));
            assign c[4 * k + 4] = C[k + 1];
        end
    endgenerate
endmodule
