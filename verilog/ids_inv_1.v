// Functional model of the ids_inv_1 inverter.
`timescale 1ns/1ps
`celldefine
module ids_inv_1 (A, Y);
  input  A;
  output Y;

  not (Y, A);

  // SPECIFY: written by char/verilog_delays.py from idle_spacer_tt_3p30V_25C.lib
  specify
    (A => Y) = (0.0792, 0.0704);  // cell_rise and cell_fall [1][1], at slew 0.1 ns and load 0.008 pF
  endspecify
endmodule
`endcelldefine
