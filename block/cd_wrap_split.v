// The same carry functions from cd_and2_1 and cd_or2_1 (two CD levels), for a library whose
// cd_ao21_1 / cd_g4_1 have no Liberty yet. Same behaviour as cd_wrap_cells.v (CD = 0: static).
module sdc_ao21 #(parameter CD = 1, parameter X2 = 0) (input A1, input A2, input B1, input CLK, output X);
    generate
        if (CD) begin : cd
            wire t;
            cd_and2_1 ua (.A(A1), .B(A2), .CLK(CLK), .X(t));
            cd_or2_1  uo (.A(B1), .B(t), .CLK(CLK), .X(X));
        end else begin : st
            assign X = (A1 & A2) | B1;
        end
    endgenerate
endmodule

// G3 | P3 & (G2 | P2 & G10)
module sdc_g4 #(parameter CD = 1, parameter X2 = 0) (input G3, input P3, input G2, input P2, input G10, input CLK, output X);
    generate
        if (CD) begin : cd
            wire t1, t2, t3;
            cd_and2_1 u1 (.A(P2), .B(G10), .CLK(CLK), .X(t1));
            cd_or2_1  u2 (.A(G2), .B(t1), .CLK(CLK), .X(t2));
            cd_and2_1 u3 (.A(P3), .B(t2), .CLK(CLK), .X(t3));
            cd_or2_1  u4 (.A(G3), .B(t3), .CLK(CLK), .X(X));
        end else begin : st
            assign X = G3 | P3 & (G2 | P2 & G10);
        end
    endgenerate
endmodule
