// Written by mcml.verilog: mcml_tap, tap, no logic.
`timescale 1ns/1ps
module mcml_tap (VRFP, VRFN, VDD, VSS);
  inout VRFP;
  inout VRFN;
  inout VDD;
  inout VSS;
endmodule
