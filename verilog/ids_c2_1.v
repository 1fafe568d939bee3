// Standard static C-element with a weak feedback keeper: Q = C(A, B).
`timescale 1ns/1ps
`include "ids_c2_udp.vh"
`celldefine
module ids_c2_1 (A, B, Q);
  input  A, B;
  output Q;

  ids_c2_udp state (Q, A, B);

  // SPECIFY: written by char/verilog_delays.py from idle_spacer_tt_3p30V_25C.lib
  specify
    (A => Q) = (0.1780, 0.2216);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
    (B => Q) = (0.1542, 0.2092);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
  endspecify
endmodule
`endcelldefine
