The 4-bit dual-rail adder: its structural Verilog, flow configuration and SDC. It is not built yet; `signoff/pending` lists it.
