// Symmetric C-element, whose feedback sits inside the pull networks: Q = C(A, B).
`timescale 1ns/1ps
`include "ids_c2_udp.vh"
`celldefine
module ids_c2s_1 (A, B, Q);
  input  A, B;
  output Q;

  ids_c2_udp state (Q, A, B);

  // SPECIFY: written by char/verilog_delays.py from idle_spacer_tt_3p30V_25C.lib
  specify
    (A => Q) = (0.1527, 0.1891);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
    (B => Q) = (0.1614, 0.1805);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
  endspecify
endmodule
`endcelldefine
