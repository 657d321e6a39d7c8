// libtest with the latch's data pair taken from two buffers
module libtest (IREF, SLEEP, CLK, CLK_N, IN, IN_N, OUT, OUT_N);
  inout IREF;
  input SLEEP;
  input CLK;
  input CLK_N;
  input IN;
  input IN_N;
  output OUT;
  output OUT_N;

  wire VRFP;
  wire VRFN;
  wire s1, s1_n, s2, s2_n, q, q_n, s3, s3_n;

  mcml_sleepbias bias (.IREF(IREF), .SLEEP(SLEEP), .VRFP(VRFP), .VRFN(VRFN));

  // INPUT BUFFERS
  mcml_buf_1 stage1 (.A(IN), .A_N(IN_N), .X(s1), .X_N(s1_n), .VRFP(VRFP), .VRFN(VRFN));
  mcml_buf_2 stage2 (.A(s1), .A_N(s1_n), .X(s2), .X_N(s2_n), .VRFP(VRFP), .VRFN(VRFN));

  // LATCH
  mcml_dlat_1 latch (.D(s2), .D_N(s1_n), .CLK(CLK), .CLK_N(CLK_N), .Q(q), .Q_N(q_n), .VRFP(VRFP), .VRFN(VRFN));

  // OUTPUT BUFFERS
  mcml_buf_1 stage3 (.A(q), .A_N(q_n), .X(s3), .X_N(s3_n), .VRFP(VRFP), .VRFN(VRFN));
  mcml_buf_2 stage4 (.A(s3), .A_N(s3_n), .X(OUT), .X_N(OUT_N), .VRFP(VRFP), .VRFN(VRFN));
endmodule
