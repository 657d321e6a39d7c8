# written by python3 -m mcml.lef from the cells' GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN mcml_tap 0 0 ;
  SIZE 1.920 BY 7.560 ;
  SYMMETRY X Y ;
  SITE mcml_site ;
  PIN VRFP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 0.000 1.780 7.560 ;
      LAYER Metal3 ;
        RECT 0.000 6.620 1.920 6.820 ;
    END
  END VRFP
  PIN VRFN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.000 0.820 7.560 ;
      LAYER Metal3 ;
        RECT 0.000 0.740 1.920 0.940 ;
    END
  END VRFN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.920 7.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.490 0.220 1.430 0.415 ;
      RECT 0.490 7.145 1.430 7.340 ;
  END
END mcml_tap

END LIBRARY
