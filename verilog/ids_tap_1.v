// Functional model of the ids_tap_1 well tap, which carries no logic.
`timescale 1ns/1ps
`celldefine
module ids_tap_1;

  // SPECIFY: written by char/verilog_delays.py from idle_spacer_tt_3p30V_25C.lib
endmodule
`endcelldefine
