VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO mishift_els_1
  CLASS CORE ;
  FOREIGN mishift_els_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 23.040 BY 7.560 ;
  SYMMETRY X Y ;
  SITE mishift_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.895000 ;
    PORT
      LAYER GatPoly ;
        RECT 7.695 3.580 8.145 3.950 ;
        RECT 8.655 3.580 9.105 3.950 ;
        RECT 2.735 2.350 3.035 2.650 ;
        RECT 2.820 2.210 2.950 2.350 ;
        RECT 1.305 1.420 1.605 1.720 ;
        RECT 1.390 1.280 1.520 1.420 ;
        RECT 2.820 1.030 2.950 1.210 ;
        RECT 1.390 0.600 1.520 0.780 ;
        RECT 7.695 0.400 8.145 0.580 ;
        RECT 8.655 0.400 9.105 0.580 ;
      LAYER Metal1 ;
        RECT 7.840 3.925 8.000 3.930 ;
        RECT 8.800 3.925 8.960 3.930 ;
        RECT 7.815 3.635 8.025 3.925 ;
        RECT 8.775 3.635 8.985 3.925 ;
        RECT 2.805 2.665 2.965 2.935 ;
        RECT 7.840 2.665 8.000 3.635 ;
        RECT 8.800 3.365 8.960 3.635 ;
        RECT 1.350 2.375 1.560 2.665 ;
        RECT 2.780 2.375 2.990 2.665 ;
        RECT 7.815 2.375 8.025 2.665 ;
        RECT 1.375 1.440 1.535 2.375 ;
        RECT 2.805 2.370 2.965 2.375 ;
      LAYER Metal2 ;
        RECT 7.775 3.680 9.025 3.880 ;
        RECT 1.310 2.420 8.065 2.620 ;
      LAYER Via1 ;
        RECT 1.360 2.425 1.550 2.615 ;
        RECT 2.790 2.425 2.980 2.615 ;
        RECT 7.825 2.425 8.015 2.615 ;
        RECT 7.825 3.685 8.015 3.875 ;
        RECT 8.785 3.685 8.975 3.875 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.950000 ;
    PORT
      LAYER GatPoly ;
        RECT 20.680 6.980 21.080 7.160 ;
        RECT 20.680 4.910 21.080 5.280 ;
        RECT 19.215 1.180 19.665 1.550 ;
        RECT 19.215 0.400 19.665 0.580 ;
      LAYER Metal1 ;
        RECT 20.800 1.825 20.960 5.495 ;
        RECT 19.335 1.535 19.545 1.825 ;
        RECT 20.775 1.535 20.985 1.825 ;
        RECT 19.360 0.965 19.520 1.535 ;
      LAYER Metal2 ;
        RECT 19.295 1.580 21.025 1.780 ;
      LAYER Via1 ;
        RECT 19.345 1.585 19.535 1.775 ;
        RECT 20.785 1.585 20.975 1.775 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.484000 ;
    PORT
      LAYER Metal1 ;
        RECT 17.920 1.405 18.080 1.550 ;
        RECT 22.240 1.405 22.400 6.940 ;
        RECT 17.895 1.115 18.105 1.405 ;
        RECT 19.815 1.115 20.025 1.405 ;
        RECT 22.215 1.115 22.425 1.405 ;
        RECT 17.920 0.610 18.080 1.115 ;
        RECT 19.840 0.750 20.000 1.115 ;
      LAYER Metal2 ;
        RECT 17.855 1.160 22.465 1.360 ;
      LAYER Via1 ;
        RECT 17.905 1.165 18.095 1.355 ;
        RECT 19.825 1.165 20.015 1.355 ;
        RECT 22.225 1.165 22.415 1.355 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 23.040 7.780 ;
        RECT 0.640 5.320 0.800 7.340 ;
        RECT 2.560 5.320 2.720 7.340 ;
        RECT 8.800 6.700 8.960 7.340 ;
        RECT 11.680 6.010 11.840 7.340 ;
        RECT 17.440 5.320 17.600 7.340 ;
        RECT 20.320 5.320 20.480 7.340 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 3.060 1.450 3.220 2.180 ;
        RECT 3.545 1.955 3.755 2.245 ;
        RECT 3.570 1.450 3.730 1.955 ;
        RECT 3.060 1.405 3.730 1.450 ;
        RECT 3.035 1.290 3.755 1.405 ;
        RECT 3.035 1.115 3.245 1.290 ;
        RECT 3.545 1.115 3.755 1.290 ;
      LAYER Metal2 ;
        RECT 3.290 2.000 4.010 2.200 ;
        RECT 2.995 1.160 3.795 1.360 ;
      LAYER Metal3 ;
        RECT 0.000 1.950 23.040 2.250 ;
      LAYER Via1 ;
        RECT 3.045 1.165 3.235 1.355 ;
        RECT 3.555 1.165 3.745 1.355 ;
        RECT 3.555 2.005 3.745 2.195 ;
      LAYER Via2 ;
        RECT 3.555 2.005 3.745 2.195 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.560 4.100 4.740 4.360 ;
        RECT 0.610 0.220 0.770 4.100 ;
        RECT 1.120 0.220 1.280 1.160 ;
        RECT 4.530 0.220 4.690 4.100 ;
        RECT 5.440 0.220 5.600 0.860 ;
        RECT 8.320 0.220 8.480 3.400 ;
        RECT 11.200 0.220 11.360 3.400 ;
        RECT 13.120 0.220 13.280 1.700 ;
        RECT 15.040 0.220 15.200 1.550 ;
        RECT 16.960 0.220 17.120 1.550 ;
        RECT 18.880 0.220 19.040 1.550 ;
        RECT 0.000 -0.220 23.040 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 1.000 6.980 1.400 7.160 ;
        RECT 1.960 6.980 2.360 7.160 ;
        RECT 2.920 6.980 3.320 7.160 ;
        RECT 3.880 6.980 4.280 7.160 ;
        RECT 4.840 6.980 5.240 7.160 ;
        RECT 6.730 6.980 8.630 7.160 ;
        RECT 9.160 6.980 9.560 7.160 ;
        RECT 11.080 6.980 11.480 7.160 ;
        RECT 12.040 6.980 12.440 7.160 ;
        RECT 13.000 6.980 13.400 7.160 ;
        RECT 14.100 6.980 17.100 7.160 ;
        RECT 17.800 6.980 18.200 7.160 ;
        RECT 18.760 6.980 19.160 7.160 ;
        RECT 21.640 6.980 22.040 7.160 ;
        RECT 6.730 6.310 8.630 6.680 ;
        RECT 9.160 6.310 9.560 6.680 ;
        RECT 12.040 6.310 12.440 6.680 ;
        RECT 14.100 6.310 17.100 6.680 ;
        RECT 11.080 5.610 11.480 5.980 ;
        RECT 1.000 4.910 1.400 5.280 ;
        RECT 1.960 4.910 2.360 5.280 ;
        RECT 2.920 4.910 3.320 5.280 ;
        RECT 3.880 4.910 4.280 5.280 ;
        RECT 4.840 4.910 5.240 5.280 ;
        RECT 13.000 5.110 13.400 5.480 ;
        RECT 17.800 4.910 18.200 5.280 ;
        RECT 18.760 4.910 19.160 5.280 ;
        RECT 21.640 4.910 22.040 5.280 ;
        RECT 10.575 3.580 11.025 3.950 ;
        RECT 11.535 3.580 11.985 3.950 ;
        RECT 13.455 1.880 13.905 2.250 ;
        RECT 15.375 1.580 15.825 1.950 ;
        RECT 16.335 1.580 16.785 1.950 ;
        RECT 17.295 1.580 17.745 1.950 ;
        RECT 18.255 1.580 18.705 1.950 ;
        RECT 5.775 0.880 6.225 1.250 ;
        RECT 6.735 0.880 7.185 1.250 ;
        RECT 12.495 0.880 12.945 1.250 ;
        RECT 5.775 0.400 6.225 0.580 ;
        RECT 6.735 0.400 7.185 0.580 ;
        RECT 10.575 0.400 11.025 0.580 ;
        RECT 11.535 0.400 11.985 0.580 ;
        RECT 12.495 0.400 12.945 0.580 ;
        RECT 13.455 0.400 13.905 0.580 ;
        RECT 15.375 0.400 15.825 0.580 ;
        RECT 16.335 0.400 16.785 0.580 ;
        RECT 17.295 0.400 17.745 0.580 ;
        RECT 18.255 0.400 18.705 0.580 ;
      LAYER Metal1 ;
        RECT 1.600 6.445 1.760 6.940 ;
        RECT 3.520 6.445 3.680 6.940 ;
        RECT 1.575 6.155 1.785 6.445 ;
        RECT 3.495 6.155 3.705 6.445 ;
        RECT 1.095 5.315 1.305 5.605 ;
        RECT 1.600 5.320 1.760 6.155 ;
        RECT 2.055 5.315 2.265 5.605 ;
        RECT 3.015 5.315 3.225 5.605 ;
        RECT 3.520 5.320 3.680 6.155 ;
        RECT 4.480 6.025 4.640 6.940 ;
        RECT 5.440 6.445 5.600 6.940 ;
        RECT 5.415 6.155 5.625 6.445 ;
        RECT 3.975 5.735 4.185 6.025 ;
        RECT 4.455 5.735 4.665 6.025 ;
        RECT 4.935 5.735 5.145 6.025 ;
        RECT 1.120 4.930 1.280 5.315 ;
        RECT 2.080 4.930 2.240 5.315 ;
        RECT 3.040 4.930 3.200 5.315 ;
        RECT 4.000 4.930 4.160 5.735 ;
        RECT 4.480 5.320 4.640 5.735 ;
        RECT 1.630 0.985 1.790 1.160 ;
        RECT 2.550 0.985 2.710 2.180 ;
        RECT 4.960 1.825 5.120 5.735 ;
        RECT 5.440 5.320 5.600 6.155 ;
        RECT 6.400 6.025 6.560 6.960 ;
        RECT 6.375 5.735 6.585 6.025 ;
        RECT 7.600 5.185 7.760 6.895 ;
        RECT 9.280 6.025 9.440 6.895 ;
        RECT 9.255 5.735 9.465 6.025 ;
        RECT 9.760 5.185 9.920 6.960 ;
        RECT 10.720 5.605 10.880 6.950 ;
        RECT 10.695 5.315 10.905 5.605 ;
        RECT 11.200 5.185 11.360 6.195 ;
        RECT 12.160 5.605 12.320 6.895 ;
        RECT 12.640 5.605 12.800 6.870 ;
        RECT 13.095 5.735 13.305 6.025 ;
        RECT 12.135 5.315 12.345 5.605 ;
        RECT 12.615 5.315 12.825 5.605 ;
        RECT 6.855 4.895 7.065 5.185 ;
        RECT 7.575 4.895 7.785 5.185 ;
        RECT 9.735 4.895 9.945 5.185 ;
        RECT 11.175 4.895 11.385 5.185 ;
        RECT 13.120 5.130 13.280 5.735 ;
        RECT 5.895 2.795 6.105 3.085 ;
        RECT 4.935 1.535 5.145 1.825 ;
        RECT 1.605 0.695 1.815 0.985 ;
        RECT 2.525 0.695 2.735 0.985 ;
        RECT 1.630 0.595 1.790 0.695 ;
        RECT 5.920 0.665 6.080 2.795 ;
        RECT 6.400 0.600 6.560 1.165 ;
        RECT 6.880 0.665 7.040 4.895 ;
        RECT 10.720 3.925 10.880 3.930 ;
        RECT 11.680 3.925 11.840 3.930 ;
        RECT 10.695 3.635 10.905 3.925 ;
        RECT 11.655 3.635 11.865 3.925 ;
        RECT 7.360 1.825 7.520 3.400 ;
        RECT 9.280 1.825 9.440 3.400 ;
        RECT 10.240 3.085 10.400 3.400 ;
        RECT 10.215 2.795 10.425 3.085 ;
        RECT 7.335 1.535 7.545 1.825 ;
        RECT 9.255 1.535 9.465 1.825 ;
        RECT 7.360 0.760 7.520 1.535 ;
        RECT 9.280 0.760 9.440 1.535 ;
        RECT 10.240 0.760 10.400 2.795 ;
        RECT 10.720 0.985 10.880 3.635 ;
        RECT 11.680 3.365 11.840 3.635 ;
        RECT 12.160 3.085 12.320 3.400 ;
        RECT 13.600 3.085 13.760 6.870 ;
        RECT 15.520 6.025 15.680 6.895 ;
        RECT 15.495 5.735 15.705 6.025 ;
        RECT 15.975 5.735 16.185 6.025 ;
        RECT 14.055 4.895 14.265 5.185 ;
        RECT 15.495 4.895 15.705 5.185 ;
        RECT 12.135 2.795 12.345 3.085 ;
        RECT 13.575 2.795 13.785 3.085 ;
        RECT 10.695 0.695 10.905 0.985 ;
        RECT 12.160 0.760 12.320 2.795 ;
        RECT 13.600 1.825 13.760 2.230 ;
        RECT 12.615 1.535 12.825 1.825 ;
        RECT 13.575 1.535 13.785 1.825 ;
        RECT 12.640 0.665 12.800 1.535 ;
        RECT 14.080 0.760 14.240 4.895 ;
        RECT 15.520 1.365 15.680 4.895 ;
        RECT 16.000 1.825 16.160 5.735 ;
        RECT 17.920 3.085 18.080 5.495 ;
        RECT 18.400 5.320 18.560 6.940 ;
        RECT 19.360 6.025 19.520 6.940 ;
        RECT 19.335 5.735 19.545 6.025 ;
        RECT 18.880 5.185 19.040 5.495 ;
        RECT 19.360 5.320 19.520 5.735 ;
        RECT 21.280 5.320 21.440 6.940 ;
        RECT 21.735 5.735 21.945 6.025 ;
        RECT 18.855 4.895 19.065 5.185 ;
        RECT 21.760 4.930 21.920 5.735 ;
        RECT 16.455 2.795 16.665 3.085 ;
        RECT 17.895 2.795 18.105 3.085 ;
        RECT 15.975 1.535 16.185 1.825 ;
        RECT 16.000 0.610 16.160 1.535 ;
        RECT 16.480 1.365 16.640 2.795 ;
        RECT 17.440 1.825 17.600 1.930 ;
        RECT 18.400 1.825 18.560 1.930 ;
        RECT 17.415 1.535 17.625 1.825 ;
        RECT 18.375 1.535 18.585 1.825 ;
        RECT 17.440 1.365 17.600 1.535 ;
        RECT 18.400 1.365 18.560 1.535 ;
      LAYER Metal2 ;
        RECT 1.535 6.200 5.665 6.400 ;
        RECT 3.935 5.780 13.345 5.980 ;
        RECT 15.455 5.780 21.985 5.980 ;
        RECT 1.055 5.360 12.865 5.560 ;
        RECT 6.815 4.940 19.105 5.140 ;
        RECT 10.655 3.680 11.905 3.880 ;
        RECT 5.855 2.840 18.145 3.040 ;
        RECT 4.895 1.580 13.825 1.780 ;
        RECT 15.935 1.580 18.625 1.780 ;
        RECT 1.565 0.740 10.945 0.940 ;
      LAYER Via1 ;
        RECT 1.615 0.745 1.805 0.935 ;
        RECT 2.535 0.745 2.725 0.935 ;
        RECT 10.705 0.745 10.895 0.935 ;
        RECT 4.945 1.585 5.135 1.775 ;
        RECT 7.345 1.585 7.535 1.775 ;
        RECT 9.265 1.585 9.455 1.775 ;
        RECT 12.625 1.585 12.815 1.775 ;
        RECT 13.585 1.585 13.775 1.775 ;
        RECT 15.985 1.585 16.175 1.775 ;
        RECT 17.425 1.585 17.615 1.775 ;
        RECT 18.385 1.585 18.575 1.775 ;
        RECT 5.905 2.845 6.095 3.035 ;
        RECT 10.225 2.845 10.415 3.035 ;
        RECT 12.145 2.845 12.335 3.035 ;
        RECT 13.585 2.845 13.775 3.035 ;
        RECT 16.465 2.845 16.655 3.035 ;
        RECT 17.905 2.845 18.095 3.035 ;
        RECT 10.705 3.685 10.895 3.875 ;
        RECT 11.665 3.685 11.855 3.875 ;
        RECT 6.865 4.945 7.055 5.135 ;
        RECT 7.585 4.945 7.775 5.135 ;
        RECT 9.745 4.945 9.935 5.135 ;
        RECT 11.185 4.945 11.375 5.135 ;
        RECT 14.065 4.945 14.255 5.135 ;
        RECT 15.505 4.945 15.695 5.135 ;
        RECT 18.865 4.945 19.055 5.135 ;
        RECT 1.105 5.365 1.295 5.555 ;
        RECT 2.065 5.365 2.255 5.555 ;
        RECT 3.025 5.365 3.215 5.555 ;
        RECT 10.705 5.365 10.895 5.555 ;
        RECT 12.145 5.365 12.335 5.555 ;
        RECT 12.625 5.365 12.815 5.555 ;
        RECT 3.985 5.785 4.175 5.975 ;
        RECT 4.465 5.785 4.655 5.975 ;
        RECT 4.945 5.785 5.135 5.975 ;
        RECT 6.385 5.785 6.575 5.975 ;
        RECT 9.265 5.785 9.455 5.975 ;
        RECT 13.105 5.785 13.295 5.975 ;
        RECT 15.505 5.785 15.695 5.975 ;
        RECT 15.985 5.785 16.175 5.975 ;
        RECT 19.345 5.785 19.535 5.975 ;
        RECT 21.745 5.785 21.935 5.975 ;
        RECT 1.585 6.205 1.775 6.395 ;
        RECT 3.505 6.205 3.695 6.395 ;
        RECT 5.425 6.205 5.615 6.395 ;
  END
END mishift_els_1
END LIBRARY

