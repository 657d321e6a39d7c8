.subckt pair A B OUT VDD VSS
XMLOAD OUT OUT VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1 mm_ok=0
XMLOAD_DRAW 0 0 0 0 sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1
XMIN OUT A S VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMREF VDD B S VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 mm_ok=0
XMREF_DRAW 0 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XRLEG S VSS VSS rppd w=0.5u l=7.025u m=1 b=0
.ends pair
