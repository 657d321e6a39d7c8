* written by mcml.schematics from tech/slice.toml
.subckt mcml_buf_2 A A_N X X_N VRFP VRFN VDD VSS
XMLX X VRFP VDD VDD sg13_lv_pmos w=1u l=0.2u ng=2 m=1
XMLXN X_N VRFP VDD VDD sg13_lv_pmos w=1u l=0.2u ng=2 m=1
XMPA X_N A TAIL VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMPAN X A_N TAIL VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMT TAIL VRFN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=4 m=1
.ends mcml_buf_2
