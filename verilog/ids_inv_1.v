// Functional model of the ids_inv_1 inverter.
`timescale 1ns/1ps
`celldefine
module ids_inv_1 (A, Y);
  input  A;
  output Y;

  not (Y, A);
endmodule
`endcelldefine
