* written by mcml.schematics from tech/slice.toml
.subckt mcml_dlat_1 D D_N CLK CLK_N Q Q_N VRFP VRFN VDD VSS
XMLQ Q VRFP VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1
XMLQN Q_N VRFP VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1
XMSD Q_N D SAMPLE VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMSDN Q D_N SAMPLE VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMHQ Q_N Q HOLD VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMHQN Q Q_N HOLD VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMCK SAMPLE CLK TAIL VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XMCKN HOLD CLK_N TAIL VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XMT TAIL VRFN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
.ends mcml_dlat_1
