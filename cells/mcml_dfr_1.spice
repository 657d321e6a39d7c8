* written by mcml.schematics from tech/slice.toml
.subckt mcml_dfr_1 D D_N CLK CLK_N RESET_B Q Q_N VRFP VRFN VDD VSS
XMI1P R1 RESET_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMI1N R1 RESET_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI2P RB R1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMI2N RB R1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI3P RST RB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMI3N RST RB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMLM M VRFP VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1
XMLMN M_N VRFP VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1
XMSM M_N D SM VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMSMN M D_N SM VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMHM M_N M HM VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMHMN M M_N HM VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMKM SM CLK_N CM VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XMKMN HM CLK CM VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XMBM CM RB TM VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMRM M RST TM VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMTM TM VRFN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XMLS Q VRFP VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1
XMLSN Q_N VRFP VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1
XMSS Q_N M SS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMSSN Q M_N SS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMHS Q_N Q HS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMHSN Q Q_N HS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMKS SS CLK CS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XMKSN HS CLK_N CS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XMBS CS RB TS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMRS Q RST TS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMTS TS VRFN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
.ends mcml_dfr_1
