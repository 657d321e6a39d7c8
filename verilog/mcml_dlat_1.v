// Written by mcml.verilog: mcml_dlat_1, latch, Q follows D while CLK = 1 and holds while CLK = 0.
`timescale 1ns/1ps
module mcml_dlat_1 (D, D_N, CLK, CLK_N, Q, Q_N, VRFP, VRFN, VDD, VSS);
  input D;
  input D_N;
  input CLK;
  input CLK_N;
  output Q;
  output Q_N;
  inout VRFP;
  inout VRFN;
  inout VDD;
  inout VSS;
  // STATE
  reg state;
  initial state = 1'bx;
  always @*
    if (CLK === 1'b1 && CLK_N === 1'b0)
      state = (D ^ D_N) === 1'b1 ? D : 1'bx;
  // LEGAL ENABLE PAIR
  wire legal = (CLK ^ CLK_N) === 1'b1;
  assign Q = legal ? state : 1'bx;
  assign Q_N = legal ? ~state : 1'bx;
endmodule
