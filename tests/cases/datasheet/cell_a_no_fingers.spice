.subckt cell_a A A_N X X_N VRFP VRFN VDD VSS
XM1 X_N A S VSS sg13_lv_nmos w=1.0u l=0.13u m=1
.ends
