module cell_b (IREF, SLEEP, VRFP, VRFN, VDD, VSS);
  input IREF;
  input SLEEP;
  inout VRFP;
  inout VRFN;
  inout VDD;
  inout VSS;
endmodule
