// Completion detector of two dual-rail inputs: CD = C(A_T + A_F, B_T + B_F).
`timescale 1ns/1ps
`include "ids_c2_udp.vh"
`celldefine
module ids_cd2_1 (A_T, A_F, B_T, B_F, CD);
  input  A_T, A_F, B_T, B_F;
  output CD;
  wire   a_or, b_or;

  or either_a (a_or, A_T, A_F);
  or either_b (b_or, B_T, B_F);
  ids_c2_udp state (CD, a_or, b_or);

  // SPECIFY: written by char/verilog_delays.py from idle_spacer_tt_3p30V_25C.lib
  specify
    (A_T => CD) = (0.3260, 0.3687);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
    (A_F => CD) = (0.3550, 0.3745);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
    (B_T => CD) = (0.3323, 0.3467);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
    (B_F => CD) = (0.3614, 0.3525);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
  endspecify
endmodule
`endcelldefine
