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
endmodule
`endcelldefine
