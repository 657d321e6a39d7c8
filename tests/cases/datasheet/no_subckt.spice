XM1 X_N A S VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
