# written by python3 -m mcml.lef from the cells' GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_dlat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN mcml_dlat_1 0 0 ;
  SIZE 5.280 BY 7.560 ;
  SYMMETRY X Y ;
  SITE mcml_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 4.055 0.340 4.765 ;
    END
  END CLK
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 4.055 0.820 4.765 ;
    END
  END CLK_N
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 4.055 1.300 4.765 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 4.055 1.780 4.765 ;
    END
  END D_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.020 4.055 3.220 4.765 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.500 4.055 3.700 4.765 ;
    END
  END Q_N
  PIN VRFP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.620 5.280 6.820 ;
    END
  END VRFP
  PIN VRFN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 5.280 0.940 ;
    END
  END VRFN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 5.280 7.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.280 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.220 0.335 1.380 ;
      RECT 1.935 0.220 2.095 1.380 ;
      RECT 1.055 0.440 1.215 0.805 ;
      RECT 3.175 0.440 3.435 0.510 ;
      RECT 4.195 0.440 4.455 0.510 ;
      RECT 2.975 0.510 3.435 0.720 ;
      RECT 4.195 0.510 4.705 0.720 ;
      RECT 3.175 0.720 3.435 0.790 ;
      RECT 4.195 0.720 4.455 0.790 ;
      RECT 1.055 0.805 1.345 1.015 ;
      RECT 1.055 1.015 1.215 1.380 ;
      RECT 2.460 1.130 2.620 2.345 ;
      RECT 2.970 1.130 3.130 2.345 ;
      RECT 3.480 1.130 3.640 2.345 ;
      RECT 3.990 1.130 4.150 2.345 ;
      RECT 4.500 1.130 4.660 2.345 ;
      RECT 0.565 1.570 1.705 1.780 ;
      RECT 0.540 2.320 0.700 3.365 ;
      RECT 1.050 2.320 1.210 3.365 ;
      RECT 1.560 2.320 1.720 3.365 ;
      RECT 2.460 2.345 2.785 2.555 ;
      RECT 2.970 2.345 3.265 2.555 ;
      RECT 3.455 2.345 3.745 2.555 ;
      RECT 3.935 2.345 4.225 2.555 ;
      RECT 4.415 2.345 4.705 2.555 ;
      RECT 2.460 2.555 2.620 3.770 ;
      RECT 2.970 2.555 3.130 3.770 ;
      RECT 3.480 2.555 3.640 3.770 ;
      RECT 3.990 2.555 4.150 3.770 ;
      RECT 4.500 2.555 4.660 3.770 ;
      RECT 0.540 3.365 0.865 3.575 ;
      RECT 1.050 3.365 1.345 3.575 ;
      RECT 1.535 3.365 1.825 3.575 ;
      RECT 0.540 3.575 0.700 4.620 ;
      RECT 1.050 3.575 1.210 4.620 ;
      RECT 1.560 3.575 1.720 4.620 ;
      RECT 2.665 4.110 2.925 4.180 ;
      RECT 3.685 4.110 3.945 4.180 ;
      RECT 2.495 4.180 2.925 4.390 ;
      RECT 3.455 4.180 3.945 4.390 ;
      RECT 2.665 4.390 2.925 4.460 ;
      RECT 3.685 4.390 3.945 4.460 ;
      RECT 0.745 4.880 1.005 4.950 ;
      RECT 1.255 4.880 1.515 4.950 ;
      RECT 0.095 4.950 1.005 5.160 ;
      RECT 1.255 4.950 2.305 5.160 ;
      RECT 0.745 5.160 1.005 5.230 ;
      RECT 1.255 5.160 1.515 5.230 ;
      RECT 0.780 6.065 1.620 6.275 ;
      RECT 0.540 6.555 0.700 6.580 ;
      RECT 1.120 6.555 1.280 7.340 ;
      RECT 1.700 6.555 1.860 6.580 ;
      RECT 0.540 6.580 0.865 6.790 ;
      RECT 1.535 6.580 1.860 6.790 ;
      RECT 0.540 6.790 0.700 7.120 ;
      RECT 1.700 6.790 1.860 7.120 ;
    LAYER Metal2 ;
      RECT 3.020 0.470 3.220 1.825 ;
      RECT 4.460 0.470 4.660 1.405 ;
      RECT 0.620 0.695 0.820 1.820 ;
      RECT 1.100 0.765 1.300 3.615 ;
      RECT 3.500 1.115 3.700 3.085 ;
      RECT 4.940 1.535 5.140 6.025 ;
      RECT 3.980 1.875 4.180 2.595 ;
      RECT 1.580 1.955 1.780 3.615 ;
      RECT 3.020 2.035 3.220 2.755 ;
      RECT 2.540 2.305 2.740 3.925 ;
      RECT 4.460 2.305 4.660 3.925 ;
      RECT 0.620 2.375 0.820 3.615 ;
      RECT 2.060 2.785 2.260 3.505 ;
      RECT 3.020 3.215 3.220 4.055 ;
      RECT 3.500 3.635 3.700 4.055 ;
      RECT 2.540 4.140 2.740 5.185 ;
      RECT 0.140 4.765 0.340 5.200 ;
      RECT 0.620 4.765 0.820 5.605 ;
      RECT 1.100 4.765 1.300 5.185 ;
      RECT 1.580 4.765 1.780 6.025 ;
      RECT 3.020 4.765 3.220 7.285 ;
      RECT 3.500 4.765 3.700 6.445 ;
      RECT 2.060 4.885 2.260 5.605 ;
      RECT 1.100 6.025 1.300 6.865 ;
      RECT 0.620 6.110 0.820 6.830 ;
      RECT 1.580 6.540 1.780 7.285 ;
    LAYER Metal3 ;
      RECT 3.455 1.160 4.705 1.360 ;
      RECT 4.940 1.535 5.140 1.580 ;
      RECT 2.975 1.580 5.140 1.780 ;
      RECT 4.940 1.780 5.140 1.825 ;
      RECT 1.535 2.000 4.225 2.200 ;
      RECT 0.575 2.420 3.265 2.620 ;
      RECT 2.015 2.840 3.745 3.040 ;
      RECT 2.015 3.260 3.265 3.460 ;
      RECT 2.495 3.680 4.705 3.880 ;
      RECT 1.055 4.940 2.785 5.140 ;
      RECT 0.575 5.360 2.305 5.560 ;
      RECT 4.940 5.735 5.140 5.780 ;
      RECT 1.535 5.780 5.140 5.980 ;
      RECT 4.940 5.980 5.140 6.025 ;
      RECT 0.575 6.200 3.745 6.400 ;
      RECT 1.535 7.040 3.265 7.240 ;
  END
END mcml_dlat_1

END LIBRARY
