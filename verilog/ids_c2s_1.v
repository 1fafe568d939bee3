// Symmetric C-element, whose feedback sits inside the pull networks: Q = C(A, B).
`timescale 1ns/1ps
`include "ids_c2_udp.vh"
`celldefine
module ids_c2s_1 (A, B, Q);
  input  A, B;
  output Q;

  ids_c2_udp state (Q, A, B);
endmodule
`endcelldefine
