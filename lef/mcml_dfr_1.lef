# written by python3 -m mcml.lef from the cells' GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_dfr_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN mcml_dfr_1 0 0 ;
  SIZE 18.720 BY 7.560 ;
  SYMMETRY X Y ;
  SITE mcml_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.540 4.895 2.740 5.605 ;
    END
  END CLK
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.020 4.895 3.220 5.605 ;
    END
  END CLK_N
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.620 4.895 12.820 5.605 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.100 4.895 13.300 5.605 ;
    END
  END D_N
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.980 4.895 4.180 5.605 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.940 4.895 17.140 5.605 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.420 4.895 17.620 5.605 ;
    END
  END Q_N
  PIN VRFP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.620 18.720 6.820 ;
    END
  END VRFP
  PIN VRFN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 18.720 0.940 ;
    END
  END VRFN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 18.720 7.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 18.720 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.225 0.220 0.385 1.380 ;
      RECT 1.985 0.220 2.145 1.380 ;
      RECT 3.745 0.220 3.905 1.380 ;
      RECT 5.640 0.220 5.800 1.005 ;
      RECT 7.325 0.220 7.485 1.005 ;
      RECT 1.105 0.440 1.265 0.805 ;
      RECT 2.865 0.440 3.025 0.805 ;
      RECT 5.130 0.440 5.290 0.770 ;
      RECT 6.150 0.440 6.310 0.770 ;
      RECT 7.835 0.440 7.995 0.770 ;
      RECT 13.320 0.440 13.580 0.510 ;
      RECT 14.340 0.440 14.600 0.510 ;
      RECT 16.610 0.440 16.870 0.510 ;
      RECT 17.630 0.440 17.890 0.510 ;
      RECT 8.825 0.450 8.985 1.665 ;
      RECT 9.335 0.450 9.495 1.665 ;
      RECT 10.710 0.450 10.870 1.665 ;
      RECT 11.220 0.450 11.380 1.665 ;
      RECT 13.320 0.510 13.825 0.720 ;
      RECT 14.340 0.510 14.785 0.720 ;
      RECT 16.415 0.510 16.870 0.720 ;
      RECT 17.375 0.510 17.890 0.720 ;
      RECT 13.320 0.720 13.580 0.790 ;
      RECT 14.340 0.720 14.600 0.790 ;
      RECT 16.610 0.720 16.870 0.790 ;
      RECT 17.630 0.720 17.890 0.790 ;
      RECT 4.895 0.770 5.290 0.980 ;
      RECT 6.150 0.770 6.625 0.980 ;
      RECT 7.775 0.770 8.065 0.980 ;
      RECT 1.055 0.805 1.345 1.015 ;
      RECT 2.865 0.805 3.265 1.015 ;
      RECT 5.130 0.980 5.290 1.005 ;
      RECT 6.150 0.980 6.310 1.005 ;
      RECT 7.835 0.980 7.995 1.005 ;
      RECT 1.105 1.015 1.265 1.380 ;
      RECT 2.865 1.015 3.025 1.380 ;
      RECT 12.605 1.130 12.765 2.345 ;
      RECT 13.115 1.130 13.275 2.345 ;
      RECT 13.625 1.130 13.785 2.345 ;
      RECT 14.135 1.130 14.295 2.345 ;
      RECT 14.645 1.130 14.805 2.345 ;
      RECT 15.895 1.130 16.055 2.345 ;
      RECT 16.405 1.130 16.565 2.345 ;
      RECT 16.915 1.130 17.075 2.345 ;
      RECT 17.425 1.130 17.585 2.345 ;
      RECT 17.935 1.130 18.095 2.345 ;
      RECT 5.335 1.285 5.595 1.355 ;
      RECT 5.845 1.285 6.105 1.355 ;
      RECT 7.530 1.285 7.790 1.355 ;
      RECT 5.335 1.355 5.665 1.565 ;
      RECT 5.845 1.355 6.145 1.565 ;
      RECT 7.295 1.355 7.790 1.565 ;
      RECT 5.335 1.565 5.595 1.635 ;
      RECT 5.845 1.565 6.105 1.635 ;
      RECT 7.530 1.565 7.790 1.635 ;
      RECT 0.615 1.570 3.515 1.780 ;
      RECT 8.735 1.665 9.025 1.875 ;
      RECT 9.215 1.665 9.505 1.875 ;
      RECT 10.655 1.665 10.945 1.875 ;
      RECT 11.135 1.665 11.425 1.875 ;
      RECT 8.825 1.875 8.985 3.090 ;
      RECT 9.335 1.875 9.495 3.090 ;
      RECT 10.710 1.875 10.870 3.090 ;
      RECT 11.220 1.875 11.380 3.090 ;
      RECT 4.950 2.065 5.110 2.430 ;
      RECT 5.460 2.065 5.620 2.430 ;
      RECT 6.390 2.065 6.550 2.430 ;
      RECT 6.900 2.065 7.060 2.430 ;
      RECT 0.175 2.320 0.335 3.365 ;
      RECT 0.685 2.320 0.845 3.365 ;
      RECT 1.195 2.320 1.355 3.365 ;
      RECT 2.935 2.320 3.095 3.365 ;
      RECT 3.445 2.320 3.605 3.365 ;
      RECT 3.955 2.320 4.115 3.365 ;
      RECT 12.575 2.345 12.865 2.555 ;
      RECT 13.055 2.345 13.345 2.555 ;
      RECT 13.535 2.345 13.825 2.555 ;
      RECT 14.015 2.345 14.305 2.555 ;
      RECT 14.495 2.345 14.805 2.555 ;
      RECT 15.895 2.345 16.225 2.555 ;
      RECT 16.405 2.345 16.705 2.555 ;
      RECT 16.895 2.345 17.185 2.555 ;
      RECT 17.375 2.345 17.665 2.555 ;
      RECT 17.855 2.345 18.145 2.555 ;
      RECT 4.895 2.430 5.185 2.640 ;
      RECT 5.375 2.430 5.665 2.640 ;
      RECT 6.335 2.430 6.625 2.640 ;
      RECT 6.815 2.430 7.105 2.640 ;
      RECT 12.605 2.555 12.765 3.770 ;
      RECT 13.115 2.555 13.275 3.770 ;
      RECT 13.625 2.555 13.785 3.770 ;
      RECT 14.135 2.555 14.295 3.770 ;
      RECT 14.645 2.555 14.805 3.770 ;
      RECT 15.895 2.555 16.055 3.770 ;
      RECT 16.405 2.555 16.565 3.770 ;
      RECT 16.915 2.555 17.075 3.770 ;
      RECT 17.425 2.555 17.585 3.770 ;
      RECT 17.935 2.555 18.095 3.770 ;
      RECT 4.950 2.640 5.110 3.005 ;
      RECT 5.460 2.640 5.620 3.005 ;
      RECT 6.390 2.640 6.550 3.005 ;
      RECT 6.900 2.640 7.060 3.005 ;
      RECT 5.155 3.195 5.415 3.265 ;
      RECT 6.595 3.195 6.855 3.265 ;
      RECT 5.155 3.265 6.145 3.475 ;
      RECT 6.595 3.265 7.585 3.475 ;
      RECT 0.095 3.365 0.385 3.575 ;
      RECT 0.575 3.365 0.865 3.575 ;
      RECT 1.055 3.365 1.355 3.575 ;
      RECT 2.935 3.365 3.265 3.575 ;
      RECT 3.445 3.365 3.745 3.575 ;
      RECT 3.935 3.365 4.225 3.575 ;
      RECT 9.030 3.430 9.290 3.500 ;
      RECT 10.915 3.430 11.175 3.500 ;
      RECT 5.155 3.475 5.415 3.545 ;
      RECT 6.595 3.475 6.855 3.545 ;
      RECT 9.030 3.500 9.985 3.710 ;
      RECT 10.915 3.500 11.905 3.710 ;
      RECT 0.175 3.575 0.335 4.620 ;
      RECT 0.685 3.575 0.845 4.620 ;
      RECT 1.195 3.575 1.355 4.620 ;
      RECT 2.935 3.575 3.095 4.620 ;
      RECT 3.445 3.575 3.605 4.620 ;
      RECT 3.955 3.575 4.115 4.620 ;
      RECT 9.030 3.710 9.290 3.780 ;
      RECT 10.915 3.710 11.175 3.780 ;
      RECT 12.810 4.110 13.070 4.180 ;
      RECT 13.830 4.110 14.090 4.180 ;
      RECT 16.100 4.110 16.360 4.180 ;
      RECT 17.120 4.110 17.380 4.180 ;
      RECT 12.575 4.180 13.070 4.390 ;
      RECT 13.830 4.180 14.305 4.390 ;
      RECT 15.935 4.180 16.360 4.390 ;
      RECT 16.895 4.180 17.380 4.390 ;
      RECT 12.810 4.390 13.070 4.460 ;
      RECT 13.830 4.390 14.090 4.460 ;
      RECT 16.100 4.390 16.360 4.460 ;
      RECT 17.120 4.390 17.380 4.460 ;
      RECT 0.380 4.880 0.640 4.950 ;
      RECT 0.890 4.880 1.150 4.950 ;
      RECT 3.140 4.880 3.400 4.950 ;
      RECT 3.650 4.880 3.910 4.950 ;
      RECT 0.095 4.950 0.640 5.160 ;
      RECT 0.890 4.950 1.825 5.160 ;
      RECT 2.495 4.950 3.400 5.160 ;
      RECT 3.650 4.950 4.705 5.160 ;
      RECT 0.380 5.160 0.640 5.230 ;
      RECT 0.890 5.160 1.150 5.230 ;
      RECT 3.140 5.160 3.400 5.230 ;
      RECT 3.650 5.160 3.910 5.230 ;
      RECT 4.020 5.925 4.280 5.995 ;
      RECT 4.530 5.925 4.790 5.995 ;
      RECT 6.755 5.925 7.015 5.995 ;
      RECT 3.935 5.995 4.280 6.205 ;
      RECT 4.530 5.995 5.665 6.205 ;
      RECT 6.755 5.995 7.105 6.205 ;
      RECT 11.390 6.065 12.230 6.275 ;
      RECT 14.680 6.065 15.520 6.275 ;
      RECT 4.020 6.205 4.280 6.275 ;
      RECT 4.530 6.205 4.790 6.275 ;
      RECT 6.755 6.205 7.015 6.275 ;
      RECT 3.815 6.555 3.975 6.580 ;
      RECT 4.325 6.555 4.485 7.340 ;
      RECT 4.835 6.555 4.995 6.580 ;
      RECT 6.550 6.555 6.710 7.340 ;
      RECT 7.060 6.555 7.220 6.580 ;
      RECT 11.150 6.555 11.310 6.580 ;
      RECT 11.730 6.555 11.890 7.340 ;
      RECT 12.310 6.555 12.470 6.580 ;
      RECT 14.440 6.555 14.600 6.580 ;
      RECT 15.020 6.555 15.180 7.340 ;
      RECT 15.600 6.555 15.760 6.580 ;
      RECT 3.455 6.580 3.975 6.790 ;
      RECT 4.835 6.580 5.185 6.790 ;
      RECT 7.060 6.580 7.585 6.790 ;
      RECT 11.135 6.580 11.425 6.790 ;
      RECT 12.095 6.580 12.470 6.790 ;
      RECT 14.440 6.580 14.785 6.790 ;
      RECT 15.455 6.580 15.760 6.790 ;
      RECT 3.815 6.790 3.975 7.120 ;
      RECT 4.835 6.790 4.995 7.120 ;
      RECT 7.060 6.790 7.220 7.120 ;
      RECT 11.150 6.790 11.310 7.120 ;
      RECT 12.310 6.790 12.470 7.120 ;
      RECT 14.440 6.790 14.600 7.120 ;
      RECT 15.600 6.790 15.760 7.120 ;
    LAYER Metal2 ;
      RECT 13.580 0.210 13.780 0.930 ;
      RECT 14.540 0.210 14.740 0.930 ;
      RECT 17.420 0.210 17.620 0.930 ;
      RECT 1.580 0.275 1.780 3.925 ;
      RECT 5.420 0.275 5.620 1.605 ;
      RECT 6.380 0.275 6.580 1.020 ;
      RECT 7.340 0.275 7.540 6.025 ;
      RECT 12.140 0.275 12.340 6.025 ;
      RECT 15.500 0.275 15.700 3.505 ;
      RECT 16.940 0.275 17.140 3.505 ;
      RECT 16.460 0.470 16.660 1.825 ;
      RECT 4.940 0.685 5.140 1.405 ;
      RECT 2.060 0.695 2.260 1.820 ;
      RECT 7.820 0.730 8.020 7.285 ;
      RECT 1.100 0.765 1.300 2.665 ;
      RECT 3.020 0.765 3.220 2.245 ;
      RECT 5.900 0.885 6.100 1.605 ;
      RECT 8.300 1.115 8.500 6.445 ;
      RECT 10.220 1.115 10.420 3.505 ;
      RECT 15.020 1.115 15.220 4.345 ;
      RECT 10.700 1.525 10.900 2.245 ;
      RECT 0.140 1.535 0.340 3.615 ;
      RECT 13.100 1.535 13.300 2.595 ;
      RECT 14.540 1.535 14.740 4.765 ;
      RECT 17.420 1.535 17.620 2.595 ;
      RECT 18.380 1.535 18.580 4.345 ;
      RECT 8.780 1.625 8.980 2.665 ;
      RECT 9.260 1.625 9.460 7.285 ;
      RECT 11.180 1.625 11.380 2.665 ;
      RECT 12.620 1.875 12.820 2.595 ;
      RECT 15.980 1.945 16.180 2.665 ;
      RECT 17.900 1.945 18.100 4.765 ;
      RECT 6.380 1.955 6.580 2.680 ;
      RECT 4.940 1.960 5.140 2.680 ;
      RECT 13.580 2.305 13.780 3.085 ;
      RECT 14.060 2.305 14.260 3.505 ;
      RECT 16.460 2.305 16.660 3.925 ;
      RECT 5.420 2.365 5.620 3.085 ;
      RECT 6.860 2.390 7.060 3.505 ;
      RECT 0.620 2.795 0.820 3.615 ;
      RECT 9.740 2.795 9.940 4.345 ;
      RECT 10.700 2.795 10.900 6.025 ;
      RECT 3.500 2.895 3.700 3.615 ;
      RECT 3.020 3.205 3.220 3.925 ;
      RECT 8.780 3.215 8.980 4.345 ;
      RECT 11.180 3.215 11.380 4.765 ;
      RECT 15.980 3.215 16.180 4.430 ;
      RECT 17.420 3.215 17.620 4.895 ;
      RECT 5.900 3.225 6.100 6.025 ;
      RECT 1.100 3.325 1.300 4.765 ;
      RECT 3.980 3.325 4.180 4.345 ;
      RECT 11.660 3.460 11.860 4.345 ;
      RECT 2.060 3.635 2.260 6.025 ;
      RECT 12.620 3.710 12.820 4.430 ;
      RECT 16.940 3.715 17.140 4.895 ;
      RECT 13.100 4.055 13.300 4.895 ;
      RECT 14.060 4.140 14.260 7.285 ;
      RECT 15.500 4.475 15.700 6.830 ;
      RECT 3.980 4.885 4.180 4.895 ;
      RECT 0.140 4.910 0.340 6.025 ;
      RECT 1.580 4.910 1.780 6.445 ;
      RECT 4.460 4.910 4.660 7.285 ;
      RECT 5.420 5.525 5.620 6.445 ;
      RECT 6.860 5.525 7.060 6.245 ;
      RECT 2.540 5.605 2.740 6.445 ;
      RECT 3.020 5.605 3.220 7.285 ;
      RECT 3.980 5.605 4.180 6.245 ;
      RECT 12.620 5.605 12.820 6.025 ;
      RECT 17.420 5.605 17.620 6.025 ;
      RECT 0.620 5.735 0.820 7.285 ;
      RECT 4.940 5.735 5.140 6.830 ;
      RECT 11.180 5.735 11.380 6.830 ;
      RECT 14.540 5.735 14.740 6.830 ;
      RECT 11.660 6.025 11.860 6.865 ;
      RECT 15.020 6.025 15.220 6.865 ;
      RECT 3.500 6.110 3.700 6.830 ;
      RECT 7.340 6.540 7.540 7.285 ;
      RECT 12.140 6.540 12.340 7.285 ;
    LAYER Metal3 ;
      RECT 1.535 0.320 5.665 0.520 ;
      RECT 6.335 0.320 7.585 0.520 ;
      RECT 12.095 0.320 13.825 0.520 ;
      RECT 14.495 0.320 15.745 0.520 ;
      RECT 16.895 0.320 17.665 0.520 ;
      RECT 4.895 1.160 8.545 1.360 ;
      RECT 10.175 1.160 15.265 1.360 ;
      RECT 0.140 1.535 0.340 1.580 ;
      RECT 18.380 1.535 18.580 1.580 ;
      RECT 0.140 1.580 13.345 1.780 ;
      RECT 14.495 1.580 16.705 1.780 ;
      RECT 17.375 1.580 18.580 1.780 ;
      RECT 0.140 1.780 0.340 1.825 ;
      RECT 18.380 1.780 18.580 1.825 ;
      RECT 2.975 2.000 10.945 2.200 ;
      RECT 12.575 2.000 14.785 2.200 ;
      RECT 1.055 2.420 9.025 2.620 ;
      RECT 11.135 2.420 18.145 2.620 ;
      RECT 0.575 2.840 5.665 3.040 ;
      RECT 7.775 2.840 9.985 3.040 ;
      RECT 10.655 2.840 15.745 3.040 ;
      RECT 3.455 3.260 7.105 3.460 ;
      RECT 8.735 3.260 10.465 3.460 ;
      RECT 11.135 3.260 14.305 3.460 ;
      RECT 15.455 3.260 16.225 3.460 ;
      RECT 16.895 3.260 17.665 3.460 ;
      RECT 1.535 3.680 2.305 3.880 ;
      RECT 2.975 3.680 16.705 3.880 ;
      RECT 18.380 4.055 18.580 4.100 ;
      RECT 3.935 4.100 9.025 4.300 ;
      RECT 9.695 4.100 11.905 4.300 ;
      RECT 12.575 4.100 13.345 4.300 ;
      RECT 14.975 4.100 18.580 4.300 ;
      RECT 18.380 4.300 18.580 4.345 ;
      RECT 1.055 4.520 11.425 4.720 ;
      RECT 14.015 4.520 14.785 4.720 ;
      RECT 15.455 4.520 18.145 4.720 ;
      RECT 0.140 5.735 0.340 5.780 ;
      RECT 0.140 5.780 0.865 5.980 ;
      RECT 2.015 5.780 4.225 5.980 ;
      RECT 4.895 5.780 7.585 5.980 ;
      RECT 10.655 5.780 11.425 5.980 ;
      RECT 12.095 5.780 12.865 5.980 ;
      RECT 14.495 5.780 17.665 5.980 ;
      RECT 0.140 5.980 0.340 6.025 ;
      RECT 1.535 6.200 2.785 6.400 ;
      RECT 3.455 6.200 8.545 6.400 ;
      RECT 0.575 7.040 4.705 7.240 ;
      RECT 7.295 7.040 8.065 7.240 ;
      RECT 9.215 7.040 14.305 7.240 ;
  END
END mcml_dfr_1

END LIBRARY
