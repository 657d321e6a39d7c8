// Routed library block of the bias cell, a buffer chain through a latch and a flip-flop beside it, to which the flow adds taps and fills.
module libtest (IREF, SLEEP, RESET_B, CLK, CLK_N, IN, IN_N, OUT, OUT_N, FLOP, FLOP_N);
  inout IREF;
  input SLEEP;
  input RESET_B;
  input CLK;
  input CLK_N;
  input IN;
  input IN_N;
  output OUT;
  output OUT_N;
  output FLOP;
  output FLOP_N;

  wire VRFP;
  wire VRFN;
  wire s1, s1_n, s2, s2_n, q, q_n, s3, s3_n;

  mcml_sleepbias bias (.IREF(IREF), .SLEEP(SLEEP), .VRFP(VRFP), .VRFN(VRFN));

  // INPUT BUFFERS
  mcml_buf_1 stage1 (.A(IN), .A_N(IN_N), .X(s1), .X_N(s1_n), .VRFP(VRFP), .VRFN(VRFN));
  mcml_buf_2 stage2 (.A(s1), .A_N(s1_n), .X(s2), .X_N(s2_n), .VRFP(VRFP), .VRFN(VRFN));

  // LATCH
  mcml_dlat_1 latch (.D(s2), .D_N(s2_n), .CLK(CLK), .CLK_N(CLK_N), .Q(q), .Q_N(q_n), .VRFP(VRFP), .VRFN(VRFN));

  // FLIP-FLOP
  mcml_dfr_1 flop (.D(s2), .D_N(s2_n), .CLK(CLK), .CLK_N(CLK_N), .RESET_B(RESET_B), .Q(FLOP), .Q_N(FLOP_N),
                   .VRFP(VRFP), .VRFN(VRFN));

  // OUTPUT BUFFERS
  mcml_buf_1 stage3 (.A(q), .A_N(q_n), .X(s3), .X_N(s3_n), .VRFP(VRFP), .VRFN(VRFN));
  mcml_buf_2 stage4 (.A(s3), .A_N(s3_n), .X(OUT), .X_N(OUT_N), .VRFP(VRFP), .VRFN(VRFN));
endmodule
