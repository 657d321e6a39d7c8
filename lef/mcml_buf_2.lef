# written by python3 -m mcml.lef from the cells' GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN mcml_buf_2 0 0 ;
  SIZE 4.320 BY 7.560 ;
  SYMMETRY X Y ;
  SITE mcml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 4.475 0.340 5.185 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 4.475 0.820 5.185 ;
    END
  END A_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 4.475 1.300 5.185 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 4.475 1.780 5.185 ;
    END
  END X_N
  PIN VRFP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.620 4.320 6.820 ;
    END
  END VRFP
  PIN VRFN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 4.320 0.940 ;
    END
  END VRFN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 4.320 7.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.225 0.220 0.385 1.380 ;
      RECT 1.985 0.220 2.145 1.380 ;
      RECT 3.745 0.220 3.905 1.380 ;
      RECT 1.105 0.440 1.265 0.805 ;
      RECT 2.865 0.440 3.025 0.805 ;
      RECT 1.055 0.805 1.345 1.015 ;
      RECT 2.865 0.805 3.265 1.015 ;
      RECT 1.105 1.015 1.265 1.380 ;
      RECT 2.865 1.015 3.025 1.380 ;
      RECT 0.615 1.570 3.515 1.780 ;
      RECT 0.175 2.330 0.335 2.865 ;
      RECT 0.685 2.330 0.845 2.865 ;
      RECT 1.195 2.330 1.355 2.865 ;
      RECT 0.095 2.865 0.385 3.075 ;
      RECT 0.575 2.865 0.865 3.075 ;
      RECT 1.055 2.865 1.355 3.075 ;
      RECT 0.175 3.075 0.335 3.610 ;
      RECT 0.685 3.075 0.845 3.610 ;
      RECT 1.195 3.075 1.355 3.610 ;
      RECT 0.380 3.880 0.640 3.950 ;
      RECT 0.890 3.880 1.150 3.950 ;
      RECT 0.095 3.950 0.640 4.160 ;
      RECT 0.890 3.950 1.825 4.160 ;
      RECT 0.380 4.160 0.640 4.230 ;
      RECT 0.890 4.160 1.150 4.230 ;
      RECT 0.645 6.065 2.645 6.275 ;
      RECT 0.405 6.555 0.565 7.340 ;
      RECT 0.985 6.555 1.145 6.580 ;
      RECT 1.565 6.555 1.725 7.340 ;
      RECT 2.145 6.555 2.305 6.580 ;
      RECT 2.725 6.555 2.885 7.340 ;
      RECT 0.985 6.580 1.345 6.790 ;
      RECT 2.015 6.580 2.305 6.790 ;
      RECT 0.985 6.790 1.145 7.120 ;
      RECT 2.145 6.790 2.305 7.120 ;
    LAYER Metal2 ;
      RECT 1.100 0.685 1.300 1.405 ;
      RECT 3.020 0.685 3.220 1.405 ;
      RECT 2.060 0.695 2.260 1.820 ;
      RECT 0.620 1.115 0.820 3.115 ;
      RECT 0.140 2.785 0.340 3.505 ;
      RECT 1.100 2.825 1.300 4.475 ;
      RECT 2.540 3.215 2.740 7.285 ;
      RECT 1.580 3.480 1.780 4.200 ;
      RECT 0.620 3.635 0.820 4.475 ;
      RECT 0.140 3.910 0.340 4.475 ;
      RECT 1.100 5.185 1.300 6.025 ;
      RECT 1.580 5.185 1.780 5.605 ;
      RECT 2.060 5.735 2.260 6.830 ;
      RECT 1.580 6.025 1.780 6.865 ;
      RECT 1.100 6.235 1.300 7.285 ;
    LAYER Metal3 ;
      RECT 0.575 1.160 3.265 1.360 ;
      RECT 0.140 3.215 0.340 3.260 ;
      RECT 0.140 3.260 2.785 3.460 ;
      RECT 0.140 3.460 0.340 3.505 ;
      RECT 0.575 3.680 1.825 3.880 ;
      RECT 1.535 5.360 2.785 5.560 ;
      RECT 1.055 5.780 2.305 5.980 ;
      RECT 1.055 7.040 2.785 7.240 ;
  END
END mcml_buf_2

END LIBRARY
