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
        RECT 0.620 4.895 0.820 5.605 ;
    END
  END CLK
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 4.895 1.300 5.605 ;
    END
  END CLK_N
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.540 4.895 2.740 5.605 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.020 4.895 3.220 5.605 ;
    END
  END D_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.500 4.895 3.700 5.605 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.980 4.895 4.180 5.605 ;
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
      RECT 3.170 0.440 3.430 0.510 ;
      RECT 4.190 0.440 4.450 0.510 ;
      RECT 2.975 0.510 3.430 0.720 ;
      RECT 4.190 0.510 4.705 0.720 ;
      RECT 3.170 0.720 3.430 0.790 ;
      RECT 4.190 0.720 4.450 0.790 ;
      RECT 1.055 0.805 1.345 1.015 ;
      RECT 1.055 1.015 1.215 1.380 ;
      RECT 2.455 1.130 2.615 2.345 ;
      RECT 2.965 1.130 3.125 2.345 ;
      RECT 3.475 1.130 3.635 2.345 ;
      RECT 3.985 1.130 4.145 2.345 ;
      RECT 4.495 1.130 4.655 2.345 ;
      RECT 0.565 1.570 1.705 1.780 ;
      RECT 0.175 2.320 0.335 3.365 ;
      RECT 0.685 2.320 0.845 3.365 ;
      RECT 1.195 2.320 1.355 3.365 ;
      RECT 2.455 2.345 2.785 2.555 ;
      RECT 2.965 2.345 3.265 2.555 ;
      RECT 3.455 2.345 3.745 2.555 ;
      RECT 3.935 2.345 4.225 2.555 ;
      RECT 4.415 2.345 4.705 2.555 ;
      RECT 2.455 2.555 2.615 3.770 ;
      RECT 2.965 2.555 3.125 3.770 ;
      RECT 3.475 2.555 3.635 3.770 ;
      RECT 3.985 2.555 4.145 3.770 ;
      RECT 4.495 2.555 4.655 3.770 ;
      RECT 0.095 3.365 0.385 3.575 ;
      RECT 0.575 3.365 0.865 3.575 ;
      RECT 1.055 3.365 1.355 3.575 ;
      RECT 0.175 3.575 0.335 4.620 ;
      RECT 0.685 3.575 0.845 4.620 ;
      RECT 1.195 3.575 1.355 4.620 ;
      RECT 2.660 4.110 2.920 4.180 ;
      RECT 3.680 4.110 3.940 4.180 ;
      RECT 2.495 4.180 2.920 4.390 ;
      RECT 3.455 4.180 3.940 4.390 ;
      RECT 2.660 4.390 2.920 4.460 ;
      RECT 3.680 4.390 3.940 4.460 ;
      RECT 0.380 4.880 0.640 4.950 ;
      RECT 0.890 4.880 1.150 4.950 ;
      RECT 0.095 4.950 0.640 5.160 ;
      RECT 0.890 4.950 1.825 5.160 ;
      RECT 0.380 5.160 0.640 5.230 ;
      RECT 0.890 5.160 1.150 5.230 ;
      RECT 0.645 6.065 1.485 6.275 ;
      RECT 0.405 6.555 0.565 6.580 ;
      RECT 0.985 6.555 1.145 7.340 ;
      RECT 1.565 6.555 1.725 6.580 ;
      RECT 0.095 6.580 0.565 6.790 ;
      RECT 1.535 6.580 1.825 6.790 ;
      RECT 0.405 6.790 0.565 7.120 ;
      RECT 1.565 6.790 1.725 7.120 ;
    LAYER Metal2 ;
      RECT 3.020 0.210 3.220 0.930 ;
      RECT 1.580 0.275 1.780 3.925 ;
      RECT 4.460 0.470 4.660 1.405 ;
      RECT 0.620 0.695 0.820 1.820 ;
      RECT 1.100 0.765 1.300 2.665 ;
      RECT 3.500 1.115 3.700 3.085 ;
      RECT 0.140 1.535 0.340 3.615 ;
      RECT 3.020 1.535 3.220 2.595 ;
      RECT 2.540 1.945 2.740 2.665 ;
      RECT 4.460 1.945 4.660 4.345 ;
      RECT 3.980 2.305 4.180 3.505 ;
      RECT 0.620 2.375 0.820 3.615 ;
      RECT 2.060 2.795 2.260 6.445 ;
      RECT 1.100 2.895 1.300 3.615 ;
      RECT 3.020 3.635 3.220 4.895 ;
      RECT 3.500 3.710 3.700 4.430 ;
      RECT 0.140 4.055 0.340 5.200 ;
      RECT 0.620 4.055 0.820 4.895 ;
      RECT 3.980 4.055 4.180 4.895 ;
      RECT 2.540 4.140 2.740 4.895 ;
      RECT 1.100 4.475 1.300 4.895 ;
      RECT 1.580 4.475 1.780 5.200 ;
      RECT 3.500 4.885 3.700 4.895 ;
      RECT 3.500 5.605 3.700 6.445 ;
      RECT 3.980 5.605 4.180 6.025 ;
      RECT 0.140 5.735 0.340 6.830 ;
      RECT 1.100 6.025 1.300 6.865 ;
      RECT 1.580 6.110 1.780 6.830 ;
    LAYER Metal3 ;
      RECT 1.535 0.320 3.265 0.520 ;
      RECT 3.455 1.160 4.705 1.360 ;
      RECT 0.140 1.535 0.340 1.580 ;
      RECT 0.140 1.580 3.265 1.780 ;
      RECT 0.140 1.780 0.340 1.825 ;
      RECT 0.575 2.420 1.345 2.620 ;
      RECT 2.495 2.420 4.705 2.620 ;
      RECT 2.015 2.840 3.745 3.040 ;
      RECT 1.055 3.260 4.225 3.460 ;
      RECT 1.535 3.680 3.265 3.880 ;
      RECT 0.140 4.055 0.340 4.100 ;
      RECT 0.140 4.100 0.865 4.300 ;
      RECT 3.455 4.100 4.705 4.300 ;
      RECT 0.140 4.300 0.340 4.345 ;
      RECT 1.055 4.520 1.825 4.720 ;
      RECT 0.140 5.735 0.340 5.780 ;
      RECT 0.140 5.780 4.225 5.980 ;
      RECT 0.140 5.980 0.340 6.025 ;
      RECT 1.535 6.200 3.745 6.400 ;
  END
END mcml_dlat_1

END LIBRARY
