# written by python3 -m mcml.lef from the cells' GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN mcml_buf_1 0 0 ;
  SIZE 2.880 BY 7.560 ;
  SYMMETRY X Y ;
  SITE mcml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 2.185 0.820 3.415 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 2.185 1.780 3.415 ;
    END
  END A_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 4.015 0.820 7.000 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 3.625 1.780 7.000 ;
    END
  END X_N
  PIN VRFP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.620 2.880 6.820 ;
    END
  END VRFP
  PIN VRFN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 2.880 0.940 ;
    END
  END VRFN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 2.880 7.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.600 0.220 1.760 1.340 ;
      RECT 0.680 0.400 0.840 1.920 ;
      RECT 2.520 0.400 2.680 1.920 ;
      RECT 1.070 1.530 2.290 1.690 ;
      RECT 1.535 1.690 1.825 1.740 ;
      RECT 0.680 1.920 2.680 2.080 ;
      RECT 1.120 2.080 1.280 2.860 ;
      RECT 0.250 2.260 0.545 2.860 ;
      RECT 1.855 2.260 2.165 2.860 ;
      RECT 0.250 2.860 0.410 3.665 ;
      RECT 2.005 2.860 2.165 4.055 ;
      RECT 0.590 3.095 0.850 3.445 ;
      RECT 1.550 3.095 1.810 3.445 ;
      RECT 0.250 3.665 1.825 3.875 ;
      RECT 0.575 4.055 2.165 4.265 ;
      RECT 2.495 6.260 2.785 6.285 ;
      RECT 0.780 6.285 2.785 6.445 ;
      RECT 2.495 6.445 2.785 6.470 ;
      RECT 0.540 6.725 0.700 6.750 ;
      RECT 1.120 6.725 1.280 7.340 ;
      RECT 1.700 6.725 1.860 6.750 ;
      RECT 0.470 6.750 0.865 6.960 ;
      RECT 1.535 6.750 1.930 6.960 ;
      RECT 0.540 6.960 0.700 6.985 ;
      RECT 1.700 6.960 1.860 6.985 ;
    LAYER Metal2 ;
      RECT 1.580 0.695 1.780 1.780 ;
      RECT 2.540 6.220 2.740 6.940 ;
  END
END mcml_buf_1

END LIBRARY
