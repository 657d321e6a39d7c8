.subckt cell_b IREF SLEEP VRFP VRFN VDD VSS
XMD IREF IREF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
.ends
