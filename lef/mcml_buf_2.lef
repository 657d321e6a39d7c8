# written by python3 -m mcml.lef from the cells' GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN mcml_buf_2 0 0 ;
  SIZE 4.800 BY 7.560 ;
  SYMMETRY X Y ;
  SITE mcml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 2.240 0.820 4.720 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 2.240 1.780 4.720 ;
    END
  END A_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 5.320 0.820 6.750 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 4.930 1.780 6.750 ;
    END
  END X_N
  PIN VRFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.620 4.800 6.820 ;
    END
  END VRFP
  PIN VRFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 4.800 0.940 ;
    END
  END VRFN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 4.800 7.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.600 0.220 1.760 1.340 ;
      RECT 3.520 0.220 3.680 1.340 ;
      RECT 0.680 0.400 0.840 1.920 ;
      RECT 2.560 0.400 2.720 1.920 ;
      RECT 4.440 0.400 4.600 1.920 ;
      RECT 1.070 1.530 2.290 1.690 ;
      RECT 2.990 1.530 4.210 1.690 ;
      RECT 1.535 1.690 1.825 1.740 ;
      RECT 3.455 1.690 3.745 1.740 ;
      RECT 0.680 1.920 4.600 2.080 ;
      RECT 1.120 2.080 1.280 4.220 ;
      RECT 0.250 2.260 0.545 4.220 ;
      RECT 1.855 2.260 2.165 4.220 ;
      RECT 0.250 4.220 0.410 4.970 ;
      RECT 2.005 4.220 2.165 5.360 ;
      RECT 0.590 4.400 0.850 4.750 ;
      RECT 1.550 4.400 1.810 4.750 ;
      RECT 0.250 4.970 1.825 5.180 ;
      RECT 0.575 5.360 2.165 5.570 ;
      RECT 2.495 5.760 2.785 5.785 ;
      RECT 0.780 5.785 2.785 5.945 ;
      RECT 2.495 5.945 2.785 5.970 ;
      RECT 0.540 6.135 0.700 6.500 ;
      RECT 1.120 6.135 1.280 7.340 ;
      RECT 1.700 6.135 1.860 6.500 ;
      RECT 0.540 6.500 0.865 6.710 ;
      RECT 1.535 6.500 1.860 6.710 ;
      RECT 0.540 6.710 0.700 7.075 ;
      RECT 1.700 6.710 1.860 7.075 ;
    LAYER Metal2 ;
      RECT 1.580 0.695 1.780 1.780 ;
      RECT 3.500 0.695 3.700 1.780 ;
      RECT 2.540 5.720 2.740 6.865 ;
  END
END mcml_buf_2

END LIBRARY
