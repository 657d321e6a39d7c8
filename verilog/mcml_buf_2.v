// Written by mcml.verilog: mcml_buf_2, buffer, X follows A.
`timescale 1ns/1ps
module mcml_buf_2 (A, A_N, X, X_N, VRFP, VRFN, VDD, VSS);
  input A;
  input A_N;
  output X;
  output X_N;
  inout VRFP;
  inout VRFN;
  inout VDD;
  inout VSS;
  // LEGAL INPUT PAIRS
  wire legal = (A ^ A_N) === 1'b1;
  assign X = legal ? A : 1'bx;
  assign X_N = legal ? ~A : 1'bx;
endmodule
