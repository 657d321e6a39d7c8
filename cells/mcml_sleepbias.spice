* written by mcml.schematics from tech/slice.toml
.subckt mcml_sleepbias IREF SLEEP VRFP VRFN VDD VSS
XMINVP SLEEP_N SLEEP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMINVN SLEEP_N SLEEP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMDIODE IREF IREF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XMCLAMP IREF SLEEP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPASS VRFN SLEEP IREF VRFN sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMVRFNOFF VRFN SLEEP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMRLOAD RLOW VRFP VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1
XMRPAIR RLOW SLEEP_N RTAIL VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
XMRTAIL RTAIL IREF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XRREF1 VDD REF1 VSS rppd w=0.5u l=7.025u m=1 b=0
XRREF2 REF1 REF2 VSS rppd w=0.5u l=7.025u m=1 b=0
XRREF3 REF2 REF3 VSS rppd w=0.5u l=7.025u m=1 b=0
XRREF4 REF3 VREF VSS rppd w=0.5u l=7.025u m=1 b=0
XMFPAIR VREF SLEEP_N FTAIL VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
XMFTAIL FTAIL IREF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XMAIN AP1 RLOW ACS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMAREF AP2 VREF ACS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMATAIL ACS IREF VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XMAP1 AP1 AP1 VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XMAP2 AP2 AP2 VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XMAUP VRFP AP1 VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XMAP3 AN1 AP2 VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XMAN1 AN1 AN1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XMADOWN VRFP AN1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XMCAP VDD VRFP VDD VDD sg13_lv_pmos w=2u l=4u ng=2 m=1
XMVRFPOFF VRFP SLEEP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends mcml_sleepbias
