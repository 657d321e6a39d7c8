* written by mcml.schematics from tech/slice.toml
.subckt mcml_fill_4 VRFP VRFN VDD VSS
.ends mcml_fill_4
