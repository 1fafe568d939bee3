// TH23 gate with hysteresis: the output sets once two inputs are high, resets once all are low, and holds otherwise.
`ifndef IDS_TH23_UDP
`define IDS_TH23_UDP
primitive ids_th23_udp (q, a, b, c);
  output q;
  reg q;
  input a, b, c;

  table
  // a b c : q : q+
     1 1 ? : ? : 1;
     1 ? 1 : ? : 1;
     ? 1 1 : ? : 1;
     0 0 0 : ? : 0;
     1 0 0 : ? : -;
     0 1 0 : ? : -;
     0 0 1 : ? : -;
     1 x x : 1 : 1;
     x 1 x : 1 : 1;
     x x 1 : 1 : 1;
     0 0 x : 0 : 0;
     0 x 0 : 0 : 0;
     x 0 0 : 0 : 0;
  endtable
endprimitive
`endif
