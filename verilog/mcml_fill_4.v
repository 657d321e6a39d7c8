// Written by mcml.verilog: mcml_fill_4, fill, no logic.
`timescale 1ns/1ps
module mcml_fill_4 (VRFP, VRFN, VDD, VSS);
  inout VRFP;
  inout VRFN;
  inout VDD;
  inout VSS;
endmodule
