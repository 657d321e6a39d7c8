// Written by mcml.verilog: mcml_sleepbias, bias and sleep cell, no logic.
`timescale 1ns/1ps
module mcml_sleepbias (IREF, SLEEP, VRFP, VRFN, VDD, VSS);
  inout IREF;
  input SLEEP;
  inout VRFP;
  inout VRFN;
  inout VDD;
  inout VSS;
endmodule
