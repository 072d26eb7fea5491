VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO mishift_lsup_1
  CLASS CORE ;
  FOREIGN mishift_lsup_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.520 BY 7.560 ;
  SYMMETRY X Y ;
  SITE mishift_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.640000 ;
    PORT
      LAYER GatPoly ;
        RECT 8.175 3.080 8.625 3.450 ;
        RECT 9.135 3.080 9.585 3.450 ;
        RECT 2.735 2.350 3.035 2.650 ;
        RECT 3.245 2.350 3.545 2.650 ;
        RECT 1.305 1.920 1.605 2.220 ;
        RECT 2.820 2.210 2.950 2.350 ;
        RECT 3.330 2.210 3.460 2.350 ;
        RECT 1.390 1.780 1.520 1.920 ;
        RECT 2.820 1.030 2.950 1.210 ;
        RECT 3.330 1.030 3.460 1.210 ;
        RECT 1.390 0.600 1.520 0.780 ;
        RECT 8.175 0.400 8.625 0.580 ;
        RECT 9.135 0.400 9.585 0.580 ;
      LAYER Metal1 ;
        RECT 8.320 3.085 8.480 3.430 ;
        RECT 9.280 3.085 9.440 3.430 ;
        RECT 1.350 2.795 1.560 3.085 ;
        RECT 2.780 2.795 2.990 3.085 ;
        RECT 3.290 2.795 3.500 3.085 ;
        RECT 8.295 2.795 8.505 3.085 ;
        RECT 9.255 2.795 9.465 3.085 ;
        RECT 1.375 1.940 1.535 2.795 ;
        RECT 2.805 2.370 2.965 2.795 ;
        RECT 3.315 2.370 3.475 2.795 ;
      LAYER Metal2 ;
        RECT 1.310 2.840 9.505 3.040 ;
      LAYER Via1 ;
        RECT 1.360 2.845 1.550 3.035 ;
        RECT 2.790 2.845 2.980 3.035 ;
        RECT 3.300 2.845 3.490 3.035 ;
        RECT 8.305 2.845 8.495 3.035 ;
        RECT 9.265 2.845 9.455 3.035 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.754000 ;
    PORT
      LAYER Metal1 ;
        RECT 10.720 0.680 10.880 6.950 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 11.520 7.780 ;
        RECT 7.840 6.600 8.000 7.340 ;
        RECT 9.760 6.010 9.920 7.340 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 2.550 1.825 2.710 2.180 ;
        RECT 3.570 1.825 3.730 2.180 ;
        RECT 2.525 1.535 2.735 1.825 ;
        RECT 3.545 1.535 3.755 1.825 ;
        RECT 2.550 1.240 2.710 1.535 ;
        RECT 3.570 1.450 3.755 1.535 ;
        RECT 4.055 1.535 4.265 2.245 ;
        RECT 4.055 1.450 4.240 1.535 ;
        RECT 3.570 1.290 4.240 1.450 ;
        RECT 3.570 1.240 3.730 1.290 ;
        RECT 4.080 1.260 4.240 1.290 ;
      LAYER Metal2 ;
        RECT 3.800 2.000 4.520 2.200 ;
        RECT 2.485 1.580 4.305 1.780 ;
      LAYER Metal3 ;
        RECT 0.000 1.950 11.520 2.250 ;
      LAYER Via1 ;
        RECT 2.535 1.585 2.725 1.775 ;
        RECT 3.555 1.585 3.745 1.775 ;
        RECT 4.065 1.585 4.255 1.775 ;
        RECT 4.065 2.005 4.255 2.195 ;
      LAYER Via2 ;
        RECT 4.065 2.005 4.255 2.195 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.560 4.100 5.250 4.360 ;
        RECT 0.610 0.220 0.770 4.100 ;
        RECT 1.120 0.220 1.280 1.750 ;
        RECT 5.040 0.220 5.200 4.100 ;
        RECT 5.920 0.220 6.080 2.560 ;
        RECT 7.840 0.220 8.000 2.980 ;
        RECT 9.760 0.220 9.920 2.980 ;
        RECT 0.000 -0.220 11.520 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 7.240 6.980 7.640 7.160 ;
        RECT 8.200 6.980 8.600 7.160 ;
        RECT 10.120 6.980 10.520 7.160 ;
        RECT 7.240 6.110 7.640 6.480 ;
        RECT 8.200 6.310 8.600 6.680 ;
        RECT 10.120 5.610 10.520 5.980 ;
        RECT 6.255 2.580 6.705 2.950 ;
        RECT 7.215 2.580 7.665 2.950 ;
        RECT 10.095 1.380 10.545 1.750 ;
        RECT 6.255 0.400 6.705 0.580 ;
        RECT 7.215 0.400 7.665 0.580 ;
        RECT 10.095 0.400 10.545 0.580 ;
      LAYER Metal1 ;
        RECT 6.880 6.025 7.040 6.860 ;
        RECT 7.335 6.575 7.545 6.865 ;
        RECT 6.855 5.735 7.065 6.025 ;
        RECT 7.360 3.505 7.520 6.575 ;
        RECT 8.320 6.025 8.480 6.895 ;
        RECT 8.800 6.865 8.960 6.960 ;
        RECT 8.775 6.575 8.985 6.865 ;
        RECT 8.800 6.395 8.960 6.575 ;
        RECT 10.240 6.025 10.400 6.195 ;
        RECT 8.295 5.735 8.505 6.025 ;
        RECT 8.775 5.735 8.985 6.025 ;
        RECT 10.215 5.735 10.425 6.025 ;
        RECT 6.855 3.215 7.065 3.505 ;
        RECT 7.335 3.215 7.545 3.505 ;
        RECT 6.400 2.665 6.560 2.930 ;
        RECT 6.375 2.375 6.585 2.665 ;
        RECT 1.630 1.405 1.790 1.750 ;
        RECT 3.060 1.405 3.220 2.180 ;
        RECT 6.400 1.405 6.560 2.375 ;
        RECT 1.605 1.115 1.815 1.405 ;
        RECT 3.035 1.115 3.245 1.405 ;
        RECT 6.375 1.115 6.585 1.405 ;
        RECT 1.630 0.810 1.790 1.115 ;
        RECT 6.880 0.600 7.040 3.215 ;
        RECT 7.360 2.665 7.520 2.930 ;
        RECT 7.335 2.375 7.545 2.665 ;
        RECT 7.360 2.365 7.520 2.375 ;
        RECT 8.800 1.405 8.960 5.735 ;
        RECT 10.240 5.630 10.400 5.735 ;
        RECT 10.240 1.405 10.400 1.730 ;
        RECT 8.775 1.115 8.985 1.405 ;
        RECT 10.215 1.115 10.425 1.405 ;
        RECT 8.800 0.680 8.960 1.115 ;
      LAYER Metal2 ;
        RECT 7.295 6.620 9.025 6.820 ;
        RECT 6.815 5.780 10.465 5.980 ;
        RECT 6.815 3.260 7.585 3.460 ;
        RECT 6.335 2.420 7.585 2.620 ;
        RECT 1.565 1.160 6.625 1.360 ;
        RECT 8.735 1.160 10.465 1.360 ;
      LAYER Via1 ;
        RECT 1.615 1.165 1.805 1.355 ;
        RECT 3.045 1.165 3.235 1.355 ;
        RECT 6.385 1.165 6.575 1.355 ;
        RECT 8.785 1.165 8.975 1.355 ;
        RECT 10.225 1.165 10.415 1.355 ;
        RECT 6.385 2.425 6.575 2.615 ;
        RECT 7.345 2.425 7.535 2.615 ;
        RECT 6.865 3.265 7.055 3.455 ;
        RECT 7.345 3.265 7.535 3.455 ;
        RECT 6.865 5.785 7.055 5.975 ;
        RECT 8.305 5.785 8.495 5.975 ;
        RECT 8.785 5.785 8.975 5.975 ;
        RECT 10.225 5.785 10.415 5.975 ;
        RECT 7.345 6.625 7.535 6.815 ;
        RECT 8.785 6.625 8.975 6.815 ;
  END
END mishift_lsup_1
END LIBRARY

