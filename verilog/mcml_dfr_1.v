// Written by mcml.verilog: mcml_dfr_1, flip-flop, Q takes D at each rise of CLK and is cleared while RESET_B = 0.
`timescale 1ns/1ps
module mcml_dfr_1 (D, D_N, CLK, CLK_N, RESET_B, Q, Q_N, VRFP, VRFN, VDD, VSS);
  input D;
  input D_N;
  input CLK;
  input CLK_N;
  input RESET_B;
  output Q;
  output Q_N;
  inout VRFP;
  inout VRFN;
  inout VDD;
  inout VSS;
  // STATE
  reg master, slave;
  always @*
    if (RESET_B === 1'b0)
      {master, slave} = 2'b00;
    else if (RESET_B !== 1'b1)
      {master, slave} = 2'bxx;
    else if (CLK === 1'b0 && CLK_N === 1'b1)
      master = (D ^ D_N) === 1'b1 ? D : 1'bx;
    else if (CLK === 1'b1 && CLK_N === 1'b0)
      slave = master;
  // LEGAL CLOCK PAIR AND RESET
  wire legal = (CLK ^ CLK_N) === 1'b1 && RESET_B === 1'b1;
  assign Q = RESET_B === 1'b0 ? 1'b0 : legal ? slave : 1'bx;
  assign Q_N = RESET_B === 1'b0 ? 1'b1 : legal ? ~slave : 1'bx;
endmodule
