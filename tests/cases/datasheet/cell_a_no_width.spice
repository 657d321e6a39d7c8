.subckt cell_a A A_N X X_N VRFP VRFN VDD VSS
XM1 X_N A S VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XM2 X A_N S VSS sg13_lv_nmos l=0.13u ng=1 m=1
.ends
