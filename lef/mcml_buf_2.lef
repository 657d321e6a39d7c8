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
        RECT 1.580 2.150 1.780 4.130 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.540 2.150 2.740 4.130 ;
    END
  END A_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 4.730 1.780 7.000 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.540 4.340 2.740 7.000 ;
    END
  END X_N
  PIN VRFP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.620 4.800 6.820 ;
    END
  END VRFP
  PIN VRFN
    DIRECTION INOUT ;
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
      RECT 2.080 2.080 2.240 3.540 ;
      RECT 1.210 2.260 1.505 3.540 ;
      RECT 2.815 2.260 3.125 3.540 ;
      RECT 1.210 3.540 1.370 4.380 ;
      RECT 2.965 3.540 3.125 4.770 ;
      RECT 1.550 3.810 1.810 4.160 ;
      RECT 2.510 3.810 2.770 4.160 ;
      RECT 1.210 4.380 2.785 4.590 ;
      RECT 1.535 4.770 3.125 4.980 ;
      RECT 4.415 6.260 4.705 6.285 ;
      RECT 1.160 6.285 4.705 6.445 ;
      RECT 4.415 6.445 4.705 6.470 ;
      RECT 0.920 6.725 1.080 7.340 ;
      RECT 1.500 6.725 1.660 6.750 ;
      RECT 2.080 6.725 2.240 7.340 ;
      RECT 2.660 6.725 2.820 6.750 ;
      RECT 3.240 6.725 3.400 7.340 ;
      RECT 1.430 6.750 1.825 6.960 ;
      RECT 2.495 6.750 2.890 6.960 ;
      RECT 1.500 6.960 1.660 6.985 ;
      RECT 2.660 6.960 2.820 6.985 ;
    LAYER Metal2 ;
      RECT 1.580 0.695 1.780 1.780 ;
      RECT 3.500 0.695 3.700 1.780 ;
      RECT 4.460 6.220 4.660 6.940 ;
  END
END mcml_buf_2

END LIBRARY
