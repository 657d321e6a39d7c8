module cell_a (A, A_N, X, X_N, VRFP, VRFN, VDD, VSS);
  input A, A_N;
  output X;
  output X_N;
  inout VRFP;
  inout VRFN;
  inout VDD;
  inout VSS;
  assign X = A;
  assign X_N = ~X;
endmodule
