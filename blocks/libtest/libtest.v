// Routed library block: the bias cell and a chain of MCML buffers; the flow adds taps and fills.
module libtest (IREF, SLEEP, IN, IN_N, OUT, OUT_N);
  inout IREF;
  input SLEEP;
  input IN;
  input IN_N;
  output OUT;
  output OUT_N;

  wire VRFP;
  wire VRFN;
  wire s1, s1_n, s2, s2_n, s3, s3_n;

  mcml_sleepbias bias (.IREF(IREF), .SLEEP(SLEEP), .VRFP(VRFP), .VRFN(VRFN));

  // BUFFER CHAIN
  mcml_buf_1 stage1 (.A(IN), .A_N(IN_N), .X(s1), .X_N(s1_n), .VRFP(VRFP), .VRFN(VRFN));
  mcml_buf_2 stage2 (.A(s1), .A_N(s1_n), .X(s2), .X_N(s2_n), .VRFP(VRFP), .VRFN(VRFN));
  mcml_buf_1 stage3 (.A(s2), .A_N(s2_n), .X(s3), .X_N(s3_n), .VRFP(VRFP), .VRFN(VRFN));
  mcml_buf_2 stage4 (.A(s3), .A_N(s3_n), .X(OUT), .X_N(OUT_N), .VRFP(VRFP), .VRFN(VRFN));
endmodule
