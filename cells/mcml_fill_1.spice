* written by mcml.schematics from tech/slice.toml
.subckt mcml_fill_1 VRFP VRFN VDD VSS
.ends mcml_fill_1
