# written by python3 -m mcml.lef from the cells' GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_sleepbias
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN mcml_sleepbias 0 0 ;
  SIZE 22.080 BY 7.560 ;
  SYMMETRY X Y ;
  SITE mcml_site ;
  PIN IREF
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 12.140 2.785 12.340 6.025 ;
    END
  END IREF
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.100 2.375 13.300 7.285 ;
    END
  END SLEEP
  PIN VRFP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.620 22.080 6.820 ;
    END
  END VRFP
  PIN VRFN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 22.080 0.940 ;
    END
  END VRFN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 22.080 7.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 22.080 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.520 0.220 4.680 1.380 ;
      RECT 6.400 0.220 6.560 1.380 ;
      RECT 8.320 0.220 8.480 1.380 ;
      RECT 10.200 0.220 10.360 1.380 ;
      RECT 10.780 0.220 10.940 1.005 ;
      RECT 14.080 0.220 14.240 1.005 ;
      RECT 16.960 0.220 17.120 1.005 ;
      RECT 19.840 0.220 20.000 1.005 ;
      RECT 5.440 0.440 5.600 0.805 ;
      RECT 7.360 0.440 7.520 0.805 ;
      RECT 9.280 0.440 9.440 0.805 ;
      RECT 12.160 0.440 12.320 0.770 ;
      RECT 13.120 0.440 13.280 0.770 ;
      RECT 15.040 0.440 15.200 0.770 ;
      RECT 16.000 0.440 16.160 0.770 ;
      RECT 17.920 0.440 18.080 0.770 ;
      RECT 18.880 0.440 19.040 0.770 ;
      RECT 20.800 0.440 20.960 0.770 ;
      RECT 12.095 0.770 12.385 0.980 ;
      RECT 13.055 0.770 13.345 0.980 ;
      RECT 14.975 0.770 15.265 0.980 ;
      RECT 15.935 0.770 16.225 0.980 ;
      RECT 17.855 0.770 18.145 0.980 ;
      RECT 18.815 0.770 19.105 0.980 ;
      RECT 20.735 0.770 21.025 0.980 ;
      RECT 5.375 0.805 5.665 1.015 ;
      RECT 7.295 0.805 7.585 1.015 ;
      RECT 9.215 0.805 9.505 1.015 ;
      RECT 12.160 0.980 12.320 1.005 ;
      RECT 13.120 0.980 13.280 1.005 ;
      RECT 15.040 0.980 15.200 1.005 ;
      RECT 16.000 0.980 16.160 1.005 ;
      RECT 17.920 0.980 18.080 1.005 ;
      RECT 18.880 0.980 19.040 1.005 ;
      RECT 20.800 0.980 20.960 1.005 ;
      RECT 5.440 1.015 5.600 1.380 ;
      RECT 7.360 1.015 7.520 1.380 ;
      RECT 9.280 1.015 9.440 1.380 ;
      RECT 1.900 1.230 2.060 2.105 ;
      RECT 2.560 1.230 2.720 2.105 ;
      RECT 3.070 1.230 3.230 2.105 ;
      RECT 11.420 1.285 11.680 1.355 ;
      RECT 13.510 1.285 14.810 1.495 ;
      RECT 16.205 1.285 17.875 1.495 ;
      RECT 19.085 1.285 20.755 1.495 ;
      RECT 11.135 1.355 11.680 1.565 ;
      RECT 11.420 1.565 11.680 1.635 ;
      RECT 4.910 1.570 9.970 1.780 ;
      RECT 1.900 2.105 2.785 2.315 ;
      RECT 3.070 2.105 3.745 2.315 ;
      RECT 8.320 2.230 8.480 2.595 ;
      RECT 9.200 2.230 9.360 2.595 ;
      RECT 10.080 2.230 10.240 2.595 ;
      RECT 4.480 2.275 4.640 2.470 ;
      RECT 4.990 2.275 5.150 2.470 ;
      RECT 6.400 2.275 6.560 2.470 ;
      RECT 6.910 2.275 7.070 2.470 ;
      RECT 1.900 2.315 2.060 3.190 ;
      RECT 2.560 2.315 2.720 3.190 ;
      RECT 3.070 2.315 3.230 3.190 ;
      RECT 4.415 2.470 4.705 2.680 ;
      RECT 4.990 2.470 5.665 2.680 ;
      RECT 6.335 2.470 6.625 2.680 ;
      RECT 6.910 2.470 7.585 2.680 ;
      RECT 11.150 2.485 11.410 2.555 ;
      RECT 18.735 2.485 18.995 3.515 ;
      RECT 11.135 2.555 11.425 2.765 ;
      RECT 8.255 2.595 8.545 2.805 ;
      RECT 9.200 2.595 9.505 2.805 ;
      RECT 10.080 2.595 10.465 2.805 ;
      RECT 4.480 2.680 4.640 2.875 ;
      RECT 4.990 2.680 5.150 2.875 ;
      RECT 6.400 2.680 6.560 2.875 ;
      RECT 6.910 2.680 7.070 2.875 ;
      RECT 11.150 2.765 11.410 2.835 ;
      RECT 8.320 2.805 8.480 3.170 ;
      RECT 9.200 2.805 9.360 3.170 ;
      RECT 10.080 2.805 10.240 3.170 ;
      RECT 4.685 3.110 4.945 3.180 ;
      RECT 6.605 3.110 6.865 3.180 ;
      RECT 11.150 3.165 11.410 4.195 ;
      RECT 3.455 3.180 4.945 3.390 ;
      RECT 5.375 3.180 6.865 3.390 ;
      RECT 8.710 3.360 8.970 3.430 ;
      RECT 9.590 3.360 9.850 3.430 ;
      RECT 2.765 3.370 3.025 3.440 ;
      RECT 4.685 3.390 4.945 3.460 ;
      RECT 6.605 3.390 6.865 3.460 ;
      RECT 7.295 3.430 8.970 3.640 ;
      RECT 9.590 3.430 10.465 3.640 ;
      RECT 1.535 3.440 3.025 3.650 ;
      RECT 8.710 3.640 8.970 3.710 ;
      RECT 9.590 3.640 9.850 3.710 ;
      RECT 2.765 3.650 3.025 3.720 ;
      RECT 18.735 3.845 18.995 4.875 ;
      RECT 11.150 4.525 11.410 7.340 ;
      RECT 14.720 5.735 19.360 5.945 ;
      RECT 8.015 5.925 8.275 5.995 ;
      RECT 9.900 5.925 10.160 5.995 ;
      RECT 7.295 5.995 8.275 6.205 ;
      RECT 9.215 5.995 10.160 6.205 ;
      RECT 1.990 6.065 3.290 6.275 ;
      RECT 4.870 6.065 6.170 6.275 ;
      RECT 12.580 6.135 12.740 7.340 ;
      RECT 16.960 6.135 17.120 7.340 ;
      RECT 21.340 6.135 21.500 7.340 ;
      RECT 8.015 6.205 8.275 6.275 ;
      RECT 9.900 6.205 10.160 6.275 ;
      RECT 1.600 6.555 1.760 6.580 ;
      RECT 2.560 6.555 2.720 7.340 ;
      RECT 3.520 6.555 3.680 6.580 ;
      RECT 4.480 6.555 4.640 6.580 ;
      RECT 5.440 6.555 5.600 7.340 ;
      RECT 6.400 6.555 6.560 6.580 ;
      RECT 7.810 6.555 7.970 7.340 ;
      RECT 8.320 6.555 8.480 6.580 ;
      RECT 9.660 6.555 9.820 7.340 ;
      RECT 10.240 6.555 10.400 6.580 ;
      RECT 1.535 6.580 1.825 6.790 ;
      RECT 3.455 6.580 3.745 6.790 ;
      RECT 4.415 6.580 4.705 6.790 ;
      RECT 6.335 6.580 6.625 6.790 ;
      RECT 8.255 6.580 8.545 6.790 ;
      RECT 10.175 6.580 10.465 6.790 ;
      RECT 1.600 6.790 1.760 7.120 ;
      RECT 3.520 6.790 3.680 7.120 ;
      RECT 4.480 6.790 4.640 7.120 ;
      RECT 6.400 6.790 6.560 7.120 ;
      RECT 8.320 6.790 8.480 7.120 ;
      RECT 10.240 6.790 10.400 7.120 ;
      RECT 0.435 7.145 1.005 7.340 ;
    LAYER Metal2 ;
      RECT 1.580 0.275 1.780 2.665 ;
      RECT 9.260 0.275 9.460 1.055 ;
      RECT 13.100 0.275 13.300 1.825 ;
      RECT 14.060 0.275 14.260 1.535 ;
      RECT 15.020 0.275 15.220 1.020 ;
      RECT 20.780 0.275 20.980 6.865 ;
      RECT 18.860 0.300 19.060 1.020 ;
      RECT 5.420 0.335 5.620 1.405 ;
      RECT 17.900 0.685 18.100 6.025 ;
      RECT 2.540 0.695 2.740 2.355 ;
      RECT 12.140 0.730 12.340 1.825 ;
      RECT 15.980 0.730 16.180 4.765 ;
      RECT 7.340 0.765 7.540 1.825 ;
      RECT 16.940 0.815 17.140 1.825 ;
      RECT 11.180 0.885 11.380 1.605 ;
      RECT 6.380 1.100 6.580 1.820 ;
      RECT 3.500 1.115 3.700 2.355 ;
      RECT 19.820 1.245 20.020 2.665 ;
      RECT 4.460 1.535 4.660 2.720 ;
      RECT 9.260 1.535 9.460 2.845 ;
      RECT 15.020 1.535 15.220 4.345 ;
      RECT 0.620 1.955 0.820 3.925 ;
      RECT 5.420 1.955 5.620 2.720 ;
      RECT 10.220 1.955 10.420 2.845 ;
      RECT 14.060 1.955 14.260 3.925 ;
      RECT 6.380 2.030 6.580 2.750 ;
      RECT 7.340 2.035 7.540 2.755 ;
      RECT 11.180 2.085 11.380 4.345 ;
      RECT 8.300 2.555 8.500 3.925 ;
      RECT 5.420 2.930 5.620 4.765 ;
      RECT 10.220 3.055 10.420 4.345 ;
      RECT 3.500 3.140 3.700 4.765 ;
      RECT 7.340 3.390 7.540 5.185 ;
      RECT 1.580 3.400 1.780 5.185 ;
      RECT 2.540 3.625 2.740 4.345 ;
      RECT 6.380 3.635 6.580 5.185 ;
      RECT 19.820 3.635 20.020 5.605 ;
      RECT 16.940 4.055 17.140 5.185 ;
      RECT 8.300 4.475 8.500 6.830 ;
      RECT 0.620 4.895 0.820 7.285 ;
      RECT 2.540 4.895 2.740 6.445 ;
      RECT 10.220 4.895 10.420 6.830 ;
      RECT 11.180 4.895 11.380 6.025 ;
      RECT 5.420 5.315 5.620 6.315 ;
      RECT 16.940 5.695 17.140 6.865 ;
      RECT 4.460 5.735 4.660 6.830 ;
      RECT 6.380 5.735 6.580 6.830 ;
      RECT 7.340 5.955 7.540 7.285 ;
      RECT 9.260 5.955 9.460 6.865 ;
      RECT 1.580 6.110 1.780 6.830 ;
      RECT 3.500 6.145 3.700 6.865 ;
    LAYER Metal3 ;
      RECT 1.535 0.320 9.505 0.520 ;
      RECT 13.055 0.320 14.305 0.520 ;
      RECT 14.975 0.320 21.025 0.520 ;
      RECT 3.455 1.160 18.145 1.360 ;
      RECT 4.415 1.580 7.585 1.780 ;
      RECT 9.215 1.580 12.385 1.780 ;
      RECT 13.055 1.580 15.265 1.780 ;
      RECT 16.895 1.580 20.065 1.780 ;
      RECT 0.575 2.000 5.665 2.200 ;
      RECT 10.175 2.000 14.305 2.200 ;
      RECT 1.535 2.420 6.625 2.620 ;
      RECT 7.295 2.420 11.425 2.620 ;
      RECT 13.055 2.420 20.065 2.620 ;
      RECT 0.575 3.680 2.785 3.880 ;
      RECT 6.335 3.680 8.545 3.880 ;
      RECT 14.015 3.680 20.065 3.880 ;
      RECT 2.495 4.100 7.585 4.300 ;
      RECT 10.175 4.100 11.425 4.300 ;
      RECT 14.975 4.100 17.185 4.300 ;
      RECT 3.455 4.520 16.225 4.720 ;
      RECT 0.575 4.940 1.825 5.140 ;
      RECT 2.495 4.940 6.625 5.140 ;
      RECT 7.295 4.940 10.465 5.140 ;
      RECT 11.135 4.940 17.185 5.140 ;
      RECT 5.375 5.360 20.065 5.560 ;
      RECT 4.415 5.780 5.665 5.980 ;
      RECT 6.335 5.780 11.425 5.980 ;
      RECT 12.095 5.780 18.145 5.980 ;
      RECT 1.535 6.200 2.785 6.400 ;
      RECT 0.575 7.040 13.345 7.240 ;
  END
END mcml_sleepbias

END LIBRARY
