* written by mcml.schematics from tech/slice.toml
.subckt mcml_tap VRFP VRFN VDD VSS
.ends mcml_tap
