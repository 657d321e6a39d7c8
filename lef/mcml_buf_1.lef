# written by python3 -m mcml.lef from the cells' GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN mcml_buf_1 0 0 ;
  SIZE 3.360 BY 7.560 ;
  SYMMETRY X Y ;
  SITE mcml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 4.055 0.340 4.765 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 4.055 0.820 4.765 ;
    END
  END A_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 4.055 1.300 4.765 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 4.055 1.780 4.765 ;
    END
  END X_N
  PIN VRFP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.620 3.360 6.820 ;
    END
  END VRFP
  PIN VRFN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 3.360 0.940 ;
    END
  END VRFN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 3.360 7.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.220 0.335 1.380 ;
      RECT 1.935 0.220 2.095 1.380 ;
      RECT 1.055 0.440 1.215 0.805 ;
      RECT 1.055 0.805 1.345 1.015 ;
      RECT 1.055 1.015 1.215 1.380 ;
      RECT 0.565 1.570 1.705 1.780 ;
      RECT 0.540 2.295 0.700 2.490 ;
      RECT 1.050 2.295 1.210 2.490 ;
      RECT 1.560 2.295 1.720 2.490 ;
      RECT 0.540 2.490 0.865 2.700 ;
      RECT 1.050 2.490 1.345 2.700 ;
      RECT 1.535 2.490 1.825 2.700 ;
      RECT 0.540 2.700 0.700 2.895 ;
      RECT 1.050 2.700 1.210 2.895 ;
      RECT 1.560 2.700 1.720 2.895 ;
      RECT 0.745 3.130 1.005 3.200 ;
      RECT 1.255 3.130 1.515 3.200 ;
      RECT 0.095 3.200 1.005 3.410 ;
      RECT 1.255 3.200 2.305 3.410 ;
      RECT 0.745 3.410 1.005 3.480 ;
      RECT 1.255 3.410 1.515 3.480 ;
      RECT 0.780 6.065 1.620 6.275 ;
      RECT 0.540 6.555 0.700 6.580 ;
      RECT 1.120 6.555 1.280 7.340 ;
      RECT 1.700 6.555 1.860 6.580 ;
      RECT 0.540 6.580 0.865 6.790 ;
      RECT 1.535 6.580 1.860 6.790 ;
      RECT 0.540 6.790 0.700 7.120 ;
      RECT 1.700 6.790 1.860 7.120 ;
    LAYER Metal2 ;
      RECT 0.620 0.695 0.820 1.820 ;
      RECT 1.100 0.765 1.300 2.740 ;
      RECT 0.620 2.365 0.820 3.085 ;
      RECT 1.580 2.450 1.780 3.505 ;
      RECT 2.540 2.795 2.740 6.445 ;
      RECT 0.140 3.160 0.340 4.055 ;
      RECT 2.060 3.160 2.260 3.925 ;
      RECT 1.100 3.215 1.300 4.055 ;
      RECT 0.620 3.635 0.820 4.055 ;
      RECT 1.580 4.045 1.780 4.055 ;
      RECT 1.100 4.765 1.300 5.605 ;
      RECT 1.580 4.765 1.780 5.185 ;
      RECT 2.060 5.305 2.260 6.025 ;
      RECT 1.580 5.735 1.780 6.830 ;
      RECT 1.100 6.025 1.300 6.865 ;
      RECT 0.620 6.110 0.820 6.830 ;
    LAYER Metal3 ;
      RECT 0.575 2.840 2.785 3.040 ;
      RECT 1.055 3.260 1.825 3.460 ;
      RECT 0.575 3.680 2.305 3.880 ;
      RECT 1.535 4.940 2.785 5.140 ;
      RECT 1.055 5.360 2.305 5.560 ;
      RECT 1.535 5.780 2.305 5.980 ;
      RECT 0.575 6.200 2.785 6.400 ;
  END
END mcml_buf_1

END LIBRARY
