// DIMS exclusive OR whose true rail is unknown while A_T is high.
`timescale 1ns/1ps
`include "ids_c2_udp.vh"
module ids_xor2_1 (A_T, A_F, B_T, B_F, Y_T, Y_F);
  input  A_T, A_F, B_T, B_F;
  output Y_T, Y_F;
  wire   true_false, false_true, true_true, false_false, true_rail;

  ids_c2_udp minterm_tf (true_false, A_T, B_F);
  ids_c2_udp minterm_ft (false_true, A_F, B_T);
  ids_c2_udp minterm_tt (true_true, A_T, B_T);
  ids_c2_udp minterm_ff (false_false, A_F, B_F);

  or (true_rail, true_false, false_true);
  or (Y_F, true_true, false_false);
  assign Y_T = A_T ? 1'bx : true_rail;
endmodule
