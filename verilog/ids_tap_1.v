// Functional model of the ids_tap_1 well tap, which carries no logic.
`timescale 1ns/1ps
`celldefine
module ids_tap_1;
endmodule
`endcelldefine
