// Duplicated dual-rail 4-bit ripple adder whose output rails are joined through C-elements, with completion detection.
module adder4 (
  A0_T, A0_F, A1_T, A1_F, A2_T, A2_F, A3_T, A3_F,
  B0_T, B0_F, B1_T, B1_F, B2_T, B2_F, B3_T, B3_F,
  CI_T, CI_F,
  S0_T, S0_F, S1_T, S1_F, S2_T, S2_F, S3_T, S3_F,
  CO_T, CO_F,
  CD, ACK,
  VDD, VSS
);
  input  A0_T, A0_F, A1_T, A1_F, A2_T, A2_F, A3_T, A3_F;
  input  B0_T, B0_F, B1_T, B1_F, B2_T, B2_F, B3_T, B3_F;
  input  CI_T, CI_F;
  output S0_T, S0_F, S1_T, S1_F, S2_T, S2_F, S3_T, S3_F;
  output CO_T, CO_F;
  output CD, ACK;
  inout  VDD, VSS;

  wire a_p0_t, a_p0_f, a_p1_t, a_p1_f, a_p2_t, a_p2_f, a_p3_t, a_p3_f;  // propagate
  wire a_s0_t, a_s0_f, a_s1_t, a_s1_f, a_s2_t, a_s2_f, a_s3_t, a_s3_f;  // sum
  wire a_c0_t, a_c0_f, a_c1_t, a_c1_f, a_c2_t, a_c2_f, a_c3_t, a_c3_f;  // carry out
  wire b_p0_t, b_p0_f, b_p1_t, b_p1_f, b_p2_t, b_p2_f, b_p3_t, b_p3_f;
  wire b_s0_t, b_s0_f, b_s1_t, b_s1_f, b_s2_t, b_s2_f, b_s3_t, b_s3_f;
  wire b_c0_t, b_c0_f, b_c1_t, b_c1_f, b_c2_t, b_c2_f, b_c3_t, b_c3_f;
  wire done_s01, done_s23, done_s3co, done_low;

  // COPY A
  ids_xor2_1 a_bit0_p (.A_T(A0_T), .A_F(A0_F), .B_T(B0_T), .B_F(B0_F), .Y_T(a_p0_t), .Y_F(a_p0_f), .VDD(VDD), .VSS(VSS));
  ids_xor2_1 a_bit0_s (.A_T(a_p0_t), .A_F(a_p0_f), .B_T(CI_T), .B_F(CI_F), .Y_T(a_s0_t), .Y_F(a_s0_f), .VDD(VDD), .VSS(VSS));
  ids_fac_1  a_bit0_c (.A_T(A0_T), .A_F(A0_F), .B_T(B0_T), .B_F(B0_F), .CI_T(CI_T), .CI_F(CI_F),
                       .CO_T(a_c0_t), .CO_F(a_c0_f), .VDD(VDD), .VSS(VSS));

  ids_xor2_1 a_bit1_p (.A_T(A1_T), .A_F(A1_F), .B_T(B1_T), .B_F(B1_F), .Y_T(a_p1_t), .Y_F(a_p1_f), .VDD(VDD), .VSS(VSS));
  ids_xor2_1 a_bit1_s (.A_T(a_p1_t), .A_F(a_p1_f), .B_T(a_c0_t), .B_F(a_c0_f), .Y_T(a_s1_t), .Y_F(a_s1_f), .VDD(VDD), .VSS(VSS));
  ids_fac_1  a_bit1_c (.A_T(A1_T), .A_F(A1_F), .B_T(B1_T), .B_F(B1_F), .CI_T(a_c0_t), .CI_F(a_c0_f),
                       .CO_T(a_c1_t), .CO_F(a_c1_f), .VDD(VDD), .VSS(VSS));

  ids_xor2_1 a_bit2_p (.A_T(A2_T), .A_F(A2_F), .B_T(B2_T), .B_F(B2_F), .Y_T(a_p2_t), .Y_F(a_p2_f), .VDD(VDD), .VSS(VSS));
  ids_xor2_1 a_bit2_s (.A_T(a_p2_t), .A_F(a_p2_f), .B_T(a_c1_t), .B_F(a_c1_f), .Y_T(a_s2_t), .Y_F(a_s2_f), .VDD(VDD), .VSS(VSS));
  ids_fac_1  a_bit2_c (.A_T(A2_T), .A_F(A2_F), .B_T(B2_T), .B_F(B2_F), .CI_T(a_c1_t), .CI_F(a_c1_f),
                       .CO_T(a_c2_t), .CO_F(a_c2_f), .VDD(VDD), .VSS(VSS));

  ids_xor2_1 a_bit3_p (.A_T(A3_T), .A_F(A3_F), .B_T(B3_T), .B_F(B3_F), .Y_T(a_p3_t), .Y_F(a_p3_f), .VDD(VDD), .VSS(VSS));
  ids_xor2_1 a_bit3_s (.A_T(a_p3_t), .A_F(a_p3_f), .B_T(a_c2_t), .B_F(a_c2_f), .Y_T(a_s3_t), .Y_F(a_s3_f), .VDD(VDD), .VSS(VSS));
  ids_fac_1  a_bit3_c (.A_T(A3_T), .A_F(A3_F), .B_T(B3_T), .B_F(B3_F), .CI_T(a_c2_t), .CI_F(a_c2_f),
                       .CO_T(a_c3_t), .CO_F(a_c3_f), .VDD(VDD), .VSS(VSS));

  // COPY B
  ids_xor2_1 b_bit0_p (.A_T(A0_T), .A_F(A0_F), .B_T(B0_T), .B_F(B0_F), .Y_T(b_p0_t), .Y_F(b_p0_f), .VDD(VDD), .VSS(VSS));
  ids_xor2_1 b_bit0_s (.A_T(b_p0_t), .A_F(b_p0_f), .B_T(CI_T), .B_F(CI_F), .Y_T(b_s0_t), .Y_F(b_s0_f), .VDD(VDD), .VSS(VSS));
  ids_fac_1  b_bit0_c (.A_T(A0_T), .A_F(A0_F), .B_T(B0_T), .B_F(B0_F), .CI_T(CI_T), .CI_F(CI_F),
                       .CO_T(b_c0_t), .CO_F(b_c0_f), .VDD(VDD), .VSS(VSS));

  ids_xor2_1 b_bit1_p (.A_T(A1_T), .A_F(A1_F), .B_T(B1_T), .B_F(B1_F), .Y_T(b_p1_t), .Y_F(b_p1_f), .VDD(VDD), .VSS(VSS));
  ids_xor2_1 b_bit1_s (.A_T(b_p1_t), .A_F(b_p1_f), .B_T(b_c0_t), .B_F(b_c0_f), .Y_T(b_s1_t), .Y_F(b_s1_f), .VDD(VDD), .VSS(VSS));
  ids_fac_1  b_bit1_c (.A_T(A1_T), .A_F(A1_F), .B_T(B1_T), .B_F(B1_F), .CI_T(b_c0_t), .CI_F(b_c0_f),
                       .CO_T(b_c1_t), .CO_F(b_c1_f), .VDD(VDD), .VSS(VSS));

  ids_xor2_1 b_bit2_p (.A_T(A2_T), .A_F(A2_F), .B_T(B2_T), .B_F(B2_F), .Y_T(b_p2_t), .Y_F(b_p2_f), .VDD(VDD), .VSS(VSS));
  ids_xor2_1 b_bit2_s (.A_T(b_p2_t), .A_F(b_p2_f), .B_T(b_c1_t), .B_F(b_c1_f), .Y_T(b_s2_t), .Y_F(b_s2_f), .VDD(VDD), .VSS(VSS));
  ids_fac_1  b_bit2_c (.A_T(A2_T), .A_F(A2_F), .B_T(B2_T), .B_F(B2_F), .CI_T(b_c1_t), .CI_F(b_c1_f),
                       .CO_T(b_c2_t), .CO_F(b_c2_f), .VDD(VDD), .VSS(VSS));

  ids_xor2_1 b_bit3_p (.A_T(A3_T), .A_F(A3_F), .B_T(B3_T), .B_F(B3_F), .Y_T(b_p3_t), .Y_F(b_p3_f), .VDD(VDD), .VSS(VSS));
  ids_xor2_1 b_bit3_s (.A_T(b_p3_t), .A_F(b_p3_f), .B_T(b_c2_t), .B_F(b_c2_f), .Y_T(b_s3_t), .Y_F(b_s3_f), .VDD(VDD), .VSS(VSS));
  ids_fac_1  b_bit3_c (.A_T(A3_T), .A_F(A3_F), .B_T(B3_T), .B_F(B3_F), .CI_T(b_c2_t), .CI_F(b_c2_f),
                       .CO_T(b_c3_t), .CO_F(b_c3_f), .VDD(VDD), .VSS(VSS));

  // JOINS
  ids_c2s_1 join_s0_t (.A(a_s0_t), .B(b_s0_t), .Q(S0_T), .VDD(VDD), .VSS(VSS));
  ids_c2s_1 join_s0_f (.A(a_s0_f), .B(b_s0_f), .Q(S0_F), .VDD(VDD), .VSS(VSS));
  ids_c2s_1 join_s1_t (.A(a_s1_t), .B(b_s1_t), .Q(S1_T), .VDD(VDD), .VSS(VSS));
  ids_c2s_1 join_s1_f (.A(a_s1_f), .B(b_s1_f), .Q(S1_F), .VDD(VDD), .VSS(VSS));
  ids_c2s_1 join_s2_t (.A(a_s2_t), .B(b_s2_t), .Q(S2_T), .VDD(VDD), .VSS(VSS));
  ids_c2s_1 join_s2_f (.A(a_s2_f), .B(b_s2_f), .Q(S2_F), .VDD(VDD), .VSS(VSS));
  ids_c2s_1 join_s3_t (.A(a_s3_t), .B(b_s3_t), .Q(S3_T), .VDD(VDD), .VSS(VSS));
  ids_c2s_1 join_s3_f (.A(a_s3_f), .B(b_s3_f), .Q(S3_F), .VDD(VDD), .VSS(VSS));
  ids_c2s_1 join_co_t (.A(a_c3_t), .B(b_c3_t), .Q(CO_T), .VDD(VDD), .VSS(VSS));
  ids_c2s_1 join_co_f (.A(a_c3_f), .B(b_c3_f), .Q(CO_F), .VDD(VDD), .VSS(VSS));

  // COMPLETION
  ids_cd2_1 cd_s01  (.A_T(S0_T), .A_F(S0_F), .B_T(S1_T), .B_F(S1_F), .CD(done_s01), .VDD(VDD), .VSS(VSS));
  ids_cd2_1 cd_s23  (.A_T(S2_T), .A_F(S2_F), .B_T(S3_T), .B_F(S3_F), .CD(done_s23), .VDD(VDD), .VSS(VSS));
  ids_cd2_1 cd_s3co (.A_T(S3_T), .A_F(S3_F), .B_T(CO_T), .B_F(CO_F), .CD(done_s3co), .VDD(VDD), .VSS(VSS));
  ids_c2_1  cd_low  (.A(done_s01), .B(done_s23), .Q(done_low), .VDD(VDD), .VSS(VSS));
  ids_c2_1  cd_all  (.A(done_low), .B(done_s3co), .Q(CD), .VDD(VDD), .VSS(VSS));

  // ACKNOWLEDGE
  ids_inv_1 ack_inv (.A(CD), .Y(ACK), .VDD(VDD), .VSS(VSS));
endmodule
