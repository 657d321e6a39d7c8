# written by python3 -m mcml.lef from the cells' GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN mcml_buf_1 0 0 ;
  SIZE 2.400 BY 7.560 ;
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
        RECT 0.000 6.620 2.400 6.820 ;
    END
  END VRFP
  PIN VRFN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 2.400 0.940 ;
    END
  END VRFN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 2.400 7.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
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
      RECT 0.175 2.295 0.335 2.490 ;
      RECT 0.685 2.295 0.845 2.490 ;
      RECT 1.195 2.295 1.355 2.490 ;
      RECT 0.095 2.490 0.385 2.700 ;
      RECT 0.575 2.490 0.865 2.700 ;
      RECT 1.055 2.490 1.355 2.700 ;
      RECT 0.175 2.700 0.335 2.895 ;
      RECT 0.685 2.700 0.845 2.895 ;
      RECT 1.195 2.700 1.355 2.895 ;
      RECT 0.380 3.130 0.640 3.200 ;
      RECT 0.890 3.130 1.150 3.200 ;
      RECT 0.095 3.200 0.640 3.410 ;
      RECT 0.890 3.200 1.825 3.410 ;
      RECT 0.380 3.410 0.640 3.480 ;
      RECT 0.890 3.410 1.150 3.480 ;
      RECT 0.645 6.065 1.485 6.275 ;
      RECT 0.405 6.555 0.565 6.580 ;
      RECT 0.985 6.555 1.145 7.340 ;
      RECT 1.565 6.555 1.725 6.580 ;
      RECT 0.095 6.580 0.565 6.790 ;
      RECT 1.535 6.580 1.825 6.790 ;
      RECT 0.405 6.790 0.565 7.120 ;
      RECT 1.565 6.790 1.725 7.120 ;
    LAYER Metal2 ;
      RECT 1.100 0.685 1.300 1.405 ;
      RECT 0.620 0.695 0.820 1.820 ;
      RECT 1.580 1.115 1.780 2.665 ;
      RECT 0.140 1.535 0.340 2.740 ;
      RECT 2.060 1.535 2.260 6.025 ;
      RECT 0.620 2.030 0.820 2.750 ;
      RECT 1.100 2.450 1.300 4.055 ;
      RECT 1.580 2.875 1.780 3.595 ;
      RECT 0.140 3.160 0.340 4.055 ;
      RECT 0.620 3.215 0.820 4.055 ;
      RECT 1.580 4.045 1.780 4.055 ;
      RECT 1.100 4.765 1.300 5.605 ;
      RECT 1.580 4.765 1.780 6.025 ;
      RECT 0.620 5.315 0.820 7.285 ;
      RECT 0.140 5.735 0.340 6.830 ;
      RECT 1.100 6.025 1.300 6.865 ;
      RECT 1.580 6.540 1.780 7.285 ;
    LAYER Metal3 ;
      RECT 1.055 1.160 1.825 1.360 ;
      RECT 0.140 1.535 0.340 1.580 ;
      RECT 2.060 1.535 2.260 1.580 ;
      RECT 0.140 1.580 2.260 1.780 ;
      RECT 0.140 1.780 0.340 1.825 ;
      RECT 2.060 1.780 2.260 1.825 ;
      RECT 0.575 2.420 1.825 2.620 ;
      RECT 0.575 3.260 1.825 3.460 ;
      RECT 0.575 5.360 1.345 5.560 ;
      RECT 0.140 5.735 0.340 5.780 ;
      RECT 2.060 5.735 2.260 5.780 ;
      RECT 0.140 5.780 2.260 5.980 ;
      RECT 0.140 5.980 0.340 6.025 ;
      RECT 2.060 5.980 2.260 6.025 ;
      RECT 0.575 7.040 1.825 7.240 ;
  END
END mcml_buf_1

END LIBRARY
