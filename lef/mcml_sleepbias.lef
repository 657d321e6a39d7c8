# written by python3 -m mcml.lef from the cells' GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_sleepbias
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN mcml_sleepbias 0 0 ;
  SIZE 21.120 BY 7.560 ;
  SYMMETRY X Y ;
  SITE mcml_site ;
  PIN IREF
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 2.540 4.055 2.740 4.765 ;
    END
  END IREF
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.020 4.055 3.220 4.765 ;
    END
  END SLEEP
  PIN VRFP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.620 21.120 6.820 ;
    END
  END VRFP
  PIN VRFN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 21.120 0.940 ;
    END
  END VRFN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 21.120 7.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 21.120 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.560 0.220 3.720 1.380 ;
      RECT 5.440 0.220 5.600 1.380 ;
      RECT 7.360 0.220 7.520 1.380 ;
      RECT 9.240 0.220 9.400 1.380 ;
      RECT 9.820 0.220 9.980 1.005 ;
      RECT 13.120 0.220 13.280 1.005 ;
      RECT 16.000 0.220 16.160 1.005 ;
      RECT 18.880 0.220 19.040 1.005 ;
      RECT 4.480 0.440 4.640 0.805 ;
      RECT 6.400 0.440 6.560 0.805 ;
      RECT 8.320 0.440 8.480 0.805 ;
      RECT 11.200 0.440 11.360 0.770 ;
      RECT 12.160 0.440 12.320 0.770 ;
      RECT 14.080 0.440 14.240 0.770 ;
      RECT 15.040 0.440 15.200 0.770 ;
      RECT 16.960 0.440 17.120 0.770 ;
      RECT 17.920 0.440 18.080 0.770 ;
      RECT 19.840 0.440 20.000 0.770 ;
      RECT 11.135 0.770 11.425 0.980 ;
      RECT 12.095 0.770 12.385 0.980 ;
      RECT 14.015 0.770 14.305 0.980 ;
      RECT 14.975 0.770 15.265 0.980 ;
      RECT 16.895 0.770 17.185 0.980 ;
      RECT 17.855 0.770 18.145 0.980 ;
      RECT 19.775 0.770 20.065 0.980 ;
      RECT 4.415 0.805 4.705 1.015 ;
      RECT 6.335 0.805 6.625 1.015 ;
      RECT 8.255 0.805 8.545 1.015 ;
      RECT 11.200 0.980 11.360 1.005 ;
      RECT 12.160 0.980 12.320 1.005 ;
      RECT 14.080 0.980 14.240 1.005 ;
      RECT 15.040 0.980 15.200 1.005 ;
      RECT 16.960 0.980 17.120 1.005 ;
      RECT 17.920 0.980 18.080 1.005 ;
      RECT 19.840 0.980 20.000 1.005 ;
      RECT 4.480 1.015 4.640 1.380 ;
      RECT 6.400 1.015 6.560 1.380 ;
      RECT 8.320 1.015 8.480 1.380 ;
      RECT 1.420 1.230 1.580 2.105 ;
      RECT 2.080 1.230 2.240 2.105 ;
      RECT 2.590 1.230 2.750 2.105 ;
      RECT 10.460 1.285 10.720 1.355 ;
      RECT 12.550 1.285 13.850 1.495 ;
      RECT 15.245 1.285 16.915 1.495 ;
      RECT 18.125 1.285 19.795 1.495 ;
      RECT 10.460 1.355 10.945 1.565 ;
      RECT 10.460 1.565 10.720 1.635 ;
      RECT 3.950 1.570 9.010 1.780 ;
      RECT 1.420 2.105 2.305 2.315 ;
      RECT 2.495 2.105 2.785 2.315 ;
      RECT 6.400 2.230 6.560 2.595 ;
      RECT 7.280 2.230 7.440 2.595 ;
      RECT 8.160 2.230 8.320 2.595 ;
      RECT 3.520 2.275 3.680 2.470 ;
      RECT 4.030 2.275 4.190 2.470 ;
      RECT 4.960 2.275 5.120 2.470 ;
      RECT 5.470 2.275 5.630 2.470 ;
      RECT 1.420 2.315 1.580 3.190 ;
      RECT 2.080 2.315 2.240 3.190 ;
      RECT 2.590 2.315 2.750 3.190 ;
      RECT 3.455 2.470 3.745 2.680 ;
      RECT 3.935 2.470 4.225 2.680 ;
      RECT 4.895 2.470 5.185 2.680 ;
      RECT 5.375 2.470 5.665 2.680 ;
      RECT 9.230 2.485 9.490 2.555 ;
      RECT 16.815 2.485 17.075 3.515 ;
      RECT 9.215 2.555 9.505 2.765 ;
      RECT 6.335 2.595 6.625 2.805 ;
      RECT 7.280 2.595 7.585 2.805 ;
      RECT 8.160 2.595 8.545 2.805 ;
      RECT 3.520 2.680 3.680 2.875 ;
      RECT 4.030 2.680 4.190 2.875 ;
      RECT 4.960 2.680 5.120 2.875 ;
      RECT 5.470 2.680 5.630 2.875 ;
      RECT 9.230 2.765 9.490 2.835 ;
      RECT 6.400 2.805 6.560 3.170 ;
      RECT 7.280 2.805 7.440 3.170 ;
      RECT 8.160 2.805 8.320 3.170 ;
      RECT 3.725 3.110 3.985 3.180 ;
      RECT 5.165 3.110 5.425 3.180 ;
      RECT 9.230 3.165 9.490 4.195 ;
      RECT 3.725 3.180 4.705 3.390 ;
      RECT 5.165 3.180 6.145 3.390 ;
      RECT 6.790 3.360 7.050 3.430 ;
      RECT 7.670 3.360 7.930 3.430 ;
      RECT 2.285 3.370 2.545 3.440 ;
      RECT 3.725 3.390 3.985 3.460 ;
      RECT 5.165 3.390 5.425 3.460 ;
      RECT 6.790 3.430 7.105 3.640 ;
      RECT 7.670 3.430 8.065 3.640 ;
      RECT 2.285 3.440 3.265 3.650 ;
      RECT 6.790 3.640 7.050 3.710 ;
      RECT 7.670 3.640 7.930 3.710 ;
      RECT 2.285 3.650 2.545 3.720 ;
      RECT 16.815 3.845 17.075 4.875 ;
      RECT 9.230 4.525 9.490 7.340 ;
      RECT 13.760 5.735 18.400 5.945 ;
      RECT 7.535 5.925 7.795 5.995 ;
      RECT 10.380 5.925 10.640 5.995 ;
      RECT 7.295 5.995 7.795 6.205 ;
      RECT 10.175 5.995 10.640 6.205 ;
      RECT 1.990 6.065 3.290 6.275 ;
      RECT 4.870 6.065 6.170 6.275 ;
      RECT 11.620 6.135 11.780 7.340 ;
      RECT 16.000 6.135 16.160 7.340 ;
      RECT 20.380 6.135 20.540 7.340 ;
      RECT 7.535 6.205 7.795 6.275 ;
      RECT 10.380 6.205 10.640 6.275 ;
      RECT 1.600 6.555 1.760 6.580 ;
      RECT 2.560 6.555 2.720 7.340 ;
      RECT 3.520 6.555 3.680 6.580 ;
      RECT 4.480 6.555 4.640 6.580 ;
      RECT 5.440 6.555 5.600 7.340 ;
      RECT 6.400 6.555 6.560 6.580 ;
      RECT 7.330 6.555 7.490 7.340 ;
      RECT 7.840 6.555 8.000 6.580 ;
      RECT 10.140 6.555 10.300 7.340 ;
      RECT 10.720 6.555 10.880 6.580 ;
      RECT 1.535 6.580 1.825 6.790 ;
      RECT 3.455 6.580 3.745 6.790 ;
      RECT 4.415 6.580 4.705 6.790 ;
      RECT 6.335 6.580 6.625 6.790 ;
      RECT 7.775 6.580 8.065 6.790 ;
      RECT 10.655 6.580 10.945 6.790 ;
      RECT 1.600 6.790 1.760 7.120 ;
      RECT 3.520 6.790 3.680 7.120 ;
      RECT 4.480 6.790 4.640 7.120 ;
      RECT 6.400 6.790 6.560 7.120 ;
      RECT 7.840 6.790 8.000 7.120 ;
      RECT 10.720 6.790 10.880 7.120 ;
      RECT 0.435 7.145 1.005 7.340 ;
    LAYER Metal2 ;
      RECT 3.500 0.275 3.700 2.720 ;
      RECT 6.380 0.275 6.580 1.055 ;
      RECT 7.340 0.275 7.540 2.845 ;
      RECT 11.180 0.275 11.380 1.020 ;
      RECT 17.900 0.300 18.100 1.020 ;
      RECT 4.460 0.685 4.660 1.405 ;
      RECT 12.140 0.685 12.340 5.605 ;
      RECT 19.820 0.685 20.020 1.405 ;
      RECT 2.060 0.695 2.260 2.355 ;
      RECT 14.060 0.730 14.260 6.865 ;
      RECT 15.020 0.730 15.220 3.085 ;
      RECT 16.940 0.730 17.140 1.825 ;
      RECT 8.300 0.765 8.500 1.825 ;
      RECT 13.100 0.815 13.300 1.535 ;
      RECT 10.700 0.885 10.900 1.825 ;
      RECT 6.860 1.100 7.060 1.820 ;
      RECT 2.540 1.115 2.740 4.055 ;
      RECT 15.980 1.245 16.180 3.505 ;
      RECT 18.860 1.245 19.060 2.245 ;
      RECT 4.940 1.535 5.140 2.720 ;
      RECT 5.420 1.955 5.620 2.720 ;
      RECT 7.820 1.955 8.020 3.680 ;
      RECT 9.260 1.955 9.460 2.805 ;
      RECT 3.980 2.000 4.180 2.720 ;
      RECT 6.860 2.375 7.060 3.680 ;
      RECT 10.700 2.375 10.900 6.830 ;
      RECT 6.380 2.555 6.580 3.925 ;
      RECT 8.300 2.555 8.500 5.185 ;
      RECT 4.460 2.710 4.660 3.430 ;
      RECT 5.900 2.710 6.100 6.445 ;
      RECT 7.340 3.215 7.540 6.245 ;
      RECT 3.020 3.400 3.220 4.055 ;
      RECT 3.500 3.635 3.700 5.605 ;
      RECT 3.020 4.765 3.220 6.025 ;
      RECT 4.460 4.895 4.660 6.830 ;
      RECT 5.420 4.895 5.620 6.315 ;
      RECT 2.540 5.315 2.740 6.445 ;
      RECT 6.380 5.315 6.580 6.830 ;
      RECT 15.980 5.695 16.180 6.865 ;
      RECT 10.220 5.955 10.420 6.865 ;
      RECT 1.580 6.110 1.780 6.830 ;
      RECT 7.820 6.110 8.020 6.830 ;
      RECT 3.500 6.145 3.700 6.865 ;
    LAYER Metal3 ;
      RECT 3.455 0.320 6.625 0.520 ;
      RECT 7.295 0.320 11.425 0.520 ;
      RECT 2.495 1.160 10.945 1.360 ;
      RECT 12.095 1.160 13.345 1.360 ;
      RECT 14.015 1.160 20.065 1.360 ;
      RECT 4.895 1.580 8.545 1.780 ;
      RECT 10.655 1.580 17.185 1.780 ;
      RECT 5.375 2.000 9.505 2.200 ;
      RECT 15.935 2.000 19.105 2.200 ;
      RECT 3.935 2.420 10.945 2.620 ;
      RECT 4.415 2.840 15.265 3.040 ;
      RECT 7.295 3.260 16.225 3.460 ;
      RECT 3.455 3.680 6.625 3.880 ;
      RECT 4.415 4.940 8.545 5.140 ;
      RECT 2.495 5.360 3.745 5.560 ;
      RECT 6.335 5.360 12.385 5.560 ;
      RECT 2.975 5.780 7.585 5.980 ;
      RECT 1.535 6.200 2.785 6.400 ;
      RECT 5.855 6.200 8.065 6.400 ;
  END
END mcml_sleepbias

END LIBRARY
