module chain2 (A,
    B,
    S,
    CO);
 input [1:0] A;
 input [1:0] B;
 output [1:0] S;
 output CO;

 wire c0;
 wire c1;

 FA_HYB22_X1 hyb0 (.A(A[0]),
    .B(B[0]),
    .CI(c0),
    .S(S[0]),
    .CO(c1));
 FA_HYB22_X1 hyb1 (.A(A[1]),
    .B(B[1]),
    .CI(c1),
    .S(S[1]),
    .CO(CO));
 TIELO tie_hyb (.Y(c0));
endmodule
