// Written by mcml.verilog: mcml_buf_1, buffer, X follows A.
`timescale 1ns/1ps
module mcml_buf_1 (A, A_N, X, X_N, VRFP, VRFN, VDD, VSS);
  input A;
  input A_N;
  output X;
  output X_N;
  inout VRFP;
  inout VRFN;
  inout VDD;
  inout VSS;
  assign X = A;
  assign X_N = ~X;
endmodule
