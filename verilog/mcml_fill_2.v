// Written by mcml.verilog: mcml_fill_2, fill, no logic.
`timescale 1ns/1ps
module mcml_fill_2 (VRFP, VRFN, VDD, VSS);
  inout VRFP;
  inout VRFN;
  inout VDD;
  inout VSS;
endmodule
