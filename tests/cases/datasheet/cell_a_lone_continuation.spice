+ w=1.0u l=0.13u
.subckt cell_a A A_N X X_N VRFP VRFN VDD VSS
.ends
