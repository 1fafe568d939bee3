// Dual-rail DIMS exclusive OR with one C-element for each minterm: Y = A ^ B.
`timescale 1ns/1ps
`include "ids_c2_udp.vh"
`celldefine
module ids_xor2_1 (A_T, A_F, B_T, B_F, Y_T, Y_F);
  input  A_T, A_F, B_T, B_F;
  output Y_T, Y_F;
  wire   true_false, false_true, true_true, false_false;

  // MINTERMS
  ids_c2_udp minterm_tf (true_false, A_T, B_F);
  ids_c2_udp minterm_ft (false_true, A_F, B_T);
  ids_c2_udp minterm_tt (true_true, A_T, B_T);
  ids_c2_udp minterm_ff (false_false, A_F, B_F);

  // RAILS
  or (Y_T, true_false, false_true);
  or (Y_F, true_true, false_false);
endmodule
`endcelldefine
