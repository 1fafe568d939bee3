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

  // SPECIFY: written by char/verilog_delays.py from idle_spacer_tt_3p30V_25C.lib
  specify
    (A_T => Y_T) = (0.1632, 0.2218);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
    (A_F => Y_T) = (0.1705, 0.2160);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
    (B_T => Y_T) = (0.1774, 0.1995);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
    (B_F => Y_T) = (0.1702, 0.2062);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
    (A_T => Y_F) = (0.1620, 0.2203);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
    (A_F => Y_F) = (0.1717, 0.2170);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
    (B_T => Y_F) = (0.1691, 0.2048);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
    (B_F => Y_F) = (0.1785, 0.2005);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
  endspecify
endmodule
`endcelldefine
