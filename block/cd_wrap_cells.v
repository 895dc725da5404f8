// The carry cells of the adders: CD = 1, one CD library cell each (used when cd_ao21_2 and cd_g4_2
// have Liberty): X = 1 while CLK is high, X = f(inputs) while CLK is low (the inputs may only fall then).
// CD = 0: the same function as hs cells, CLK unused (the static baseline's adders): one a21o for an ao21,
// two for a g4, each at drive 1 and free for the flow's timing repair to size (synthesis would otherwise
// re-map the carry logic into a ripple of full adders, not the architecture of the CD block).
// X2 = 1: the drive-2 cell, for a stage of a carry chain (its D-Q sets the pace of the chain).
module sdc_ao21 #(parameter CD = 1, parameter X2 = 0) (input A1, input A2, input B1, input CLK, output X);
    generate
        if (CD && X2) begin : cd2
            cd_ao21_2 u (.A1(A1), .A2(A2), .B1(B1), .CLK(CLK), .X(X));
        end else if (CD) begin : cd
            cd_ao21_1 u (.A1(A1), .A2(A2), .B1(B1), .CLK(CLK), .X(X));
        end else begin : st
            sky130_fd_sc_hs__a21o_1 u (.A1(A1), .A2(A2), .B1(B1), .X(X));
        end
    endgenerate
endmodule

// G3 | P3 & (G2 | P2 & G10)
module sdc_g4 #(parameter CD = 1, parameter X2 = 0) (input G3, input P3, input G2, input P2, input G10, input CLK, output X);
    generate
        if (CD && X2) begin : cd2
            cd_g4_2 u (.G3(G3), .P3(P3), .G2(G2), .P2(P2), .G10(G10), .CLK(CLK), .X(X));
        end else if (CD) begin : cd
            cd_g4_1 u (.G3(G3), .P3(P3), .G2(G2), .P2(P2), .G10(G10), .CLK(CLK), .X(X));
        end else begin : st
            wire t;
            sky130_fd_sc_hs__a21o_1 u1 (.A1(P2), .A2(G10), .B1(G2), .X(t));
            sky130_fd_sc_hs__a21o_1 u2 (.A1(P3), .A2(t), .B1(G3), .X(X));
        end
    endgenerate
endmodule
