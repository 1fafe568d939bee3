// Dual-rail carry of a full adder with one TH23 gate per rail: CO = maj(A, B, CI).
`timescale 1ns/1ps
`include "ids_th23_udp.vh"
`celldefine
module ids_fac_1 (A_T, A_F, B_T, B_F, CI_T, CI_F, CO_T, CO_F);
  input  A_T, A_F, B_T, B_F, CI_T, CI_F;
  output CO_T, CO_F;

  // RAILS
  ids_th23_udp rail_t (CO_T, A_T, B_T, CI_T);
  ids_th23_udp rail_f (CO_F, A_F, B_F, CI_F);

  // SPECIFY: written by char/verilog_delays.py from idle_spacer_tt_3p30V_25C.lib
  specify
    (A_T => CO_T) = (0.2800, 0.3536);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
    (B_T => CO_T) = (0.2550, 0.3438);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
    (CI_T => CO_T) = (0.2553, 0.3215);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
    (A_F => CO_F) = (0.2800, 0.3530);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
    (B_F => CO_F) = (0.2550, 0.3448);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
    (CI_F => CO_F) = (0.2553, 0.3214);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
  endspecify
endmodule
`endcelldefine
