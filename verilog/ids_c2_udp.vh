// C-element: the output follows the inputs when they agree and holds otherwise.
`ifndef IDS_C2_UDP
`define IDS_C2_UDP
primitive ids_c2_udp (q, a, b);
  output q;
  reg q;
  input a, b;

  table
  // a b : q : q+
     0 0 : ? : 0;
     1 1 : ? : 1;
     0 1 : ? : -;
     1 0 : ? : -;
     0 x : 0 : 0;
     x 0 : 0 : 0;
     1 x : 1 : 1;
     x 1 : 1 : 1;
  endtable
endprimitive
`endif
