* written by mcml.schematics from tech/slice.toml
.subckt mcml_buf_1 A A_N X X_N VRFP VRFN VDD VSS
XMLX X VRFP VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1
XMLXN X_N VRFP VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1
XMPA X_N A TAIL VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
XMPAN X A_N TAIL VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
XMT TAIL VRFN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
.ends mcml_buf_1
