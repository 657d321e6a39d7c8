# written by python3 -m mcml.lef from the cells' GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN mcml_fill_2 0 0 ;
  SIZE 0.960 BY 7.560 ;
  SYMMETRY X Y ;
  SITE mcml_site ;
  PIN VRFP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.620 0.960 6.820 ;
    END
  END VRFP
  PIN VRFN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VRFN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 0.960 7.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
  END VSS
END mcml_fill_2

END LIBRARY
