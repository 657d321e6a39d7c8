module cell_b (IREF, SLEEP, VRFP, VRFN, VDD, VSS);
  inout IREF;
  input SLEEP;
  inout VRFP;
  inout VRFN;
  inout VDD;
  inout VSS;
endmodule
