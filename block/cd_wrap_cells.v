// The CD carry cells of the adders, one library cell each (used when cd_ao21_1 and cd_g4_1 have Liberty).
// X = 1 while CLK is high; X = f(inputs) while CLK is low (the inputs may only fall then).
module sdc_ao21 (input A1, input A2, input B1, input CLK, output X);
    cd_ao21_1 u (.A1(A1), .A2(A2), .B1(B1), .CLK(CLK), .X(X));
endmodule

module sdc_g4 (input G3, input P3, input G2, input P2, input G10, input CLK, output X);
    cd_g4_1 u (.G3(G3), .P3(P3), .G2(G2), .P2(P2), .G10(G10), .CLK(CLK), .X(X));
endmodule
