// DELIBERATE TEST BUG, not a design: add8.v with D0 and D1 of the sum multiplexer sel3 exchanged,
// so S[3] takes bit 3 of A + B + 1 when CI = 0 and of A + B when CI = 1. flow/tests/test_add8_gatesim.py
// must see the gate-level run report errors in S[3] alone. Every other line equals blocks/add8/add8.v.
// Carry-select 8-bit adder of omnislice cells: two ripple chains and a sum multiplexer.
module add8 (A, B, CI, S, CO);
  input [7:0] A;
  input [7:0] B;
  input CI;
  output [7:0] S;
  output CO;

  wire [7:0] a_in, b_in;
  wire ci_in;
  wire [8:0] c_hyb, c_mir;
  wire [7:0] s_hyb, s_mir, s_sel, s_n;
  wire co_sel, co_n;

  // INPUT BUFFERS
  BUF_X2 buf_a0 (.A(A[0]), .Y(a_in[0]));
  BUF_X2 buf_a1 (.A(A[1]), .Y(a_in[1]));
  BUF_X2 buf_a2 (.A(A[2]), .Y(a_in[2]));
  BUF_X2 buf_a3 (.A(A[3]), .Y(a_in[3]));
  BUF_X2 buf_a4 (.A(A[4]), .Y(a_in[4]));
  BUF_X2 buf_a5 (.A(A[5]), .Y(a_in[5]));
  BUF_X2 buf_a6 (.A(A[6]), .Y(a_in[6]));
  BUF_X2 buf_a7 (.A(A[7]), .Y(a_in[7]));
  BUF_X2 buf_b0 (.A(B[0]), .Y(b_in[0]));
  BUF_X2 buf_b1 (.A(B[1]), .Y(b_in[1]));
  BUF_X2 buf_b2 (.A(B[2]), .Y(b_in[2]));
  BUF_X2 buf_b3 (.A(B[3]), .Y(b_in[3]));
  BUF_X2 buf_b4 (.A(B[4]), .Y(b_in[4]));
  BUF_X2 buf_b5 (.A(B[5]), .Y(b_in[5]));
  BUF_X2 buf_b6 (.A(B[6]), .Y(b_in[6]));
  BUF_X2 buf_b7 (.A(B[7]), .Y(b_in[7]));
  BUF_X2 buf_ci (.A(CI), .Y(ci_in));

  // CARRY-IN TIES
  TIELO tie_hyb (.Y(c_hyb[0]));
  TIEHI tie_mir (.Y(c_mir[0]));

  // HYBRID CHAIN, A + B
  FA_HYB22_X1 hyb0 (.A(a_in[0]), .B(b_in[0]), .CI(c_hyb[0]), .S(s_hyb[0]), .CO(c_hyb[1]));
  FA_HYB22_X1 hyb1 (.A(a_in[1]), .B(b_in[1]), .CI(c_hyb[1]), .S(s_hyb[1]), .CO(c_hyb[2]));
  FA_HYB22_X1 hyb2 (.A(a_in[2]), .B(b_in[2]), .CI(c_hyb[2]), .S(s_hyb[2]), .CO(c_hyb[3]));
  FA_HYB22_X1 hyb3 (.A(a_in[3]), .B(b_in[3]), .CI(c_hyb[3]), .S(s_hyb[3]), .CO(c_hyb[4]));
  FA_HYB22_X1 hyb4 (.A(a_in[4]), .B(b_in[4]), .CI(c_hyb[4]), .S(s_hyb[4]), .CO(c_hyb[5]));
  FA_HYB22_X1 hyb5 (.A(a_in[5]), .B(b_in[5]), .CI(c_hyb[5]), .S(s_hyb[5]), .CO(c_hyb[6]));
  FA_HYB22_X1 hyb6 (.A(a_in[6]), .B(b_in[6]), .CI(c_hyb[6]), .S(s_hyb[6]), .CO(c_hyb[7]));
  FA_HYB22_X1 hyb7 (.A(a_in[7]), .B(b_in[7]), .CI(c_hyb[7]), .S(s_hyb[7]), .CO(c_hyb[8]));

  // MIRROR CHAIN, A + B + 1
  FA_MIR28_X1 mir0 (.A(a_in[0]), .B(b_in[0]), .CI(c_mir[0]), .S(s_mir[0]), .CO(c_mir[1]));
  FA_MIR28_X1 mir1 (.A(a_in[1]), .B(b_in[1]), .CI(c_mir[1]), .S(s_mir[1]), .CO(c_mir[2]));
  FA_MIR28_X1 mir2 (.A(a_in[2]), .B(b_in[2]), .CI(c_mir[2]), .S(s_mir[2]), .CO(c_mir[3]));
  FA_MIR28_X1 mir3 (.A(a_in[3]), .B(b_in[3]), .CI(c_mir[3]), .S(s_mir[3]), .CO(c_mir[4]));
  FA_MIR28_X1 mir4 (.A(a_in[4]), .B(b_in[4]), .CI(c_mir[4]), .S(s_mir[4]), .CO(c_mir[5]));
  FA_MIR28_X1 mir5 (.A(a_in[5]), .B(b_in[5]), .CI(c_mir[5]), .S(s_mir[5]), .CO(c_mir[6]));
  FA_MIR28_X1 mir6 (.A(a_in[6]), .B(b_in[6]), .CI(c_mir[6]), .S(s_mir[6]), .CO(c_mir[7]));
  FA_MIR28_X1 mir7 (.A(a_in[7]), .B(b_in[7]), .CI(c_mir[7]), .S(s_mir[7]), .CO(c_mir[8]));

  // SELECT BY THE REAL CARRY-IN
  MUX2_TG_X1 sel0 (.D0(s_hyb[0]), .D1(s_mir[0]), .S(ci_in), .Y(s_sel[0]));
  MUX2_TG_X1 sel1 (.D0(s_hyb[1]), .D1(s_mir[1]), .S(ci_in), .Y(s_sel[1]));
  MUX2_TG_X1 sel2 (.D0(s_hyb[2]), .D1(s_mir[2]), .S(ci_in), .Y(s_sel[2]));
  MUX2_TG_X1 sel3 (.D0(s_mir[3]), .D1(s_hyb[3]), .S(ci_in), .Y(s_sel[3]));
  MUX2_TG_X1 sel4 (.D0(s_hyb[4]), .D1(s_mir[4]), .S(ci_in), .Y(s_sel[4]));
  MUX2_TG_X1 sel5 (.D0(s_hyb[5]), .D1(s_mir[5]), .S(ci_in), .Y(s_sel[5]));
  MUX2_TG_X1 sel6 (.D0(s_hyb[6]), .D1(s_mir[6]), .S(ci_in), .Y(s_sel[6]));
  MUX2_TG_X1 sel7 (.D0(s_hyb[7]), .D1(s_mir[7]), .S(ci_in), .Y(s_sel[7]));
  MUX2_TG_X1 sel_co (.D0(c_hyb[8]), .D1(c_mir[8]), .S(ci_in), .Y(co_sel));

  // OUTPUT DRIVERS
  INV_X1 inv_s0 (.A(s_sel[0]), .Y(s_n[0]));
  INV_X4 drv_s0 (.A(s_n[0]), .Y(S[0]));
  INV_X1 inv_s1 (.A(s_sel[1]), .Y(s_n[1]));
  INV_X4 drv_s1 (.A(s_n[1]), .Y(S[1]));
  INV_X1 inv_s2 (.A(s_sel[2]), .Y(s_n[2]));
  INV_X4 drv_s2 (.A(s_n[2]), .Y(S[2]));
  INV_X1 inv_s3 (.A(s_sel[3]), .Y(s_n[3]));
  INV_X4 drv_s3 (.A(s_n[3]), .Y(S[3]));
  INV_X1 inv_s4 (.A(s_sel[4]), .Y(s_n[4]));
  INV_X4 drv_s4 (.A(s_n[4]), .Y(S[4]));
  INV_X1 inv_s5 (.A(s_sel[5]), .Y(s_n[5]));
  INV_X4 drv_s5 (.A(s_n[5]), .Y(S[5]));
  INV_X1 inv_s6 (.A(s_sel[6]), .Y(s_n[6]));
  INV_X4 drv_s6 (.A(s_n[6]), .Y(S[6]));
  INV_X1 inv_s7 (.A(s_sel[7]), .Y(s_n[7]));
  INV_X4 drv_s7 (.A(s_n[7]), .Y(S[7]));
  INV_X1 inv_co (.A(co_sel), .Y(co_n));
  INV_X4 drv_co (.A(co_n), .Y(CO));
endmodule
