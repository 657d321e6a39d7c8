* written by mcml.schematics from tech/slice.toml
.subckt mcml_fill_2 VRFP VRFN VDD VSS
.ends mcml_fill_2
