VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO mishift_els_1
  CLASS CORE ;
  FOREIGN mishift_els_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 25.440 BY 7.560 ;
  SYMMETRY X Y ;
  SITE mishift_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.995000 ;
    PORT
      LAYER GatPoly ;
        RECT 2.735 2.350 3.035 2.650 ;
        RECT 7.695 2.580 8.145 2.950 ;
        RECT 8.655 2.580 9.105 2.950 ;
        RECT 2.820 2.210 2.950 2.350 ;
        RECT 1.305 1.420 1.605 1.720 ;
        RECT 1.390 1.280 1.520 1.420 ;
        RECT 2.820 1.030 2.950 1.210 ;
        RECT 1.390 0.600 1.520 0.780 ;
        RECT 7.695 0.400 8.145 0.580 ;
        RECT 8.655 0.400 9.105 0.580 ;
      LAYER Metal1 ;
        RECT 2.805 2.665 2.965 2.935 ;
        RECT 7.840 2.665 8.000 2.930 ;
        RECT 8.800 2.665 8.960 2.930 ;
        RECT 1.350 2.375 1.560 2.665 ;
        RECT 2.780 2.375 2.990 2.665 ;
        RECT 7.815 2.375 8.025 2.665 ;
        RECT 8.775 2.375 8.985 2.665 ;
        RECT 1.375 1.440 1.535 2.375 ;
        RECT 2.805 2.370 2.965 2.375 ;
        RECT 7.840 2.365 8.000 2.375 ;
        RECT 8.800 2.365 8.960 2.375 ;
      LAYER Metal2 ;
        RECT 1.310 2.420 9.025 2.620 ;
      LAYER Via1 ;
        RECT 1.360 2.425 1.550 2.615 ;
        RECT 2.790 2.425 2.980 2.615 ;
        RECT 7.825 2.425 8.015 2.615 ;
        RECT 8.785 2.425 8.975 2.615 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.500000 ;
    PORT
      LAYER GatPoly ;
        RECT 19.240 6.980 19.640 7.160 ;
        RECT 20.200 6.980 20.600 7.160 ;
        RECT 21.160 6.980 21.560 7.160 ;
        RECT 22.120 6.980 22.520 7.160 ;
        RECT 19.240 5.610 19.640 5.980 ;
        RECT 20.200 5.610 20.600 5.980 ;
        RECT 21.160 5.610 21.560 5.980 ;
        RECT 22.120 5.610 22.520 5.980 ;
        RECT 19.215 1.580 19.665 1.950 ;
        RECT 12.495 1.080 12.945 1.450 ;
        RECT 21.135 1.080 21.585 1.450 ;
        RECT 12.495 0.400 12.945 0.580 ;
        RECT 19.215 0.400 19.665 0.580 ;
        RECT 21.135 0.400 21.585 0.580 ;
      LAYER Metal1 ;
        RECT 19.360 6.025 19.520 6.195 ;
        RECT 20.320 6.025 20.480 6.195 ;
        RECT 21.280 6.025 21.440 6.195 ;
        RECT 22.240 6.025 22.400 6.195 ;
        RECT 19.335 5.735 19.545 6.025 ;
        RECT 20.295 5.735 20.505 6.025 ;
        RECT 21.255 5.735 21.465 6.025 ;
        RECT 22.215 5.735 22.425 6.025 ;
        RECT 12.640 0.985 12.800 1.430 ;
        RECT 19.360 0.985 19.520 5.735 ;
        RECT 20.320 5.630 20.480 5.735 ;
        RECT 21.280 5.630 21.440 5.735 ;
        RECT 22.240 5.630 22.400 5.735 ;
        RECT 21.280 0.985 21.440 1.430 ;
        RECT 12.615 0.695 12.825 0.985 ;
        RECT 19.335 0.695 19.545 0.985 ;
        RECT 21.255 0.695 21.465 0.985 ;
      LAYER Metal2 ;
        RECT 19.295 5.780 22.465 5.980 ;
        RECT 12.575 0.740 21.505 0.940 ;
      LAYER Via1 ;
        RECT 12.625 0.745 12.815 0.935 ;
        RECT 19.345 0.745 19.535 0.935 ;
        RECT 21.265 0.745 21.455 0.935 ;
        RECT 19.345 5.785 19.535 5.975 ;
        RECT 20.305 5.785 20.495 5.975 ;
        RECT 21.265 5.785 21.455 5.975 ;
        RECT 22.225 5.785 22.415 5.975 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.755000 ;
    PORT
      LAYER Metal1 ;
        RECT 23.680 1.825 23.840 6.870 ;
        RECT 17.895 1.535 18.105 1.825 ;
        RECT 19.815 1.535 20.025 1.825 ;
        RECT 23.655 1.535 23.865 1.825 ;
        RECT 17.920 0.610 18.080 1.535 ;
        RECT 19.840 0.610 20.000 1.535 ;
      LAYER Metal2 ;
        RECT 17.855 1.580 23.905 1.780 ;
      LAYER Via1 ;
        RECT 17.905 1.585 18.095 1.775 ;
        RECT 19.825 1.585 20.015 1.775 ;
        RECT 23.665 1.585 23.855 1.775 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 25.440 7.780 ;
        RECT 4.960 6.700 5.120 7.340 ;
        RECT 7.840 6.700 8.000 7.340 ;
        RECT 9.760 6.010 9.920 7.340 ;
        RECT 14.080 5.590 14.240 7.340 ;
        RECT 16.000 5.590 16.160 7.340 ;
        RECT 19.840 6.010 20.000 7.340 ;
        RECT 21.760 6.010 21.920 7.340 ;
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
        RECT 0.000 1.950 25.440 2.250 ;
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
        RECT 6.400 0.220 6.560 2.560 ;
        RECT 11.200 0.220 11.360 3.400 ;
        RECT 13.120 0.220 13.280 2.560 ;
        RECT 15.040 0.220 15.200 1.550 ;
        RECT 16.960 0.220 17.120 1.550 ;
        RECT 18.880 0.220 19.040 1.550 ;
        RECT 20.800 0.220 20.960 0.960 ;
        RECT 0.000 -0.220 25.440 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 1.000 6.980 1.400 7.160 ;
        RECT 1.960 6.980 2.360 7.160 ;
        RECT 2.890 6.980 4.790 7.160 ;
        RECT 5.320 6.980 5.720 7.160 ;
        RECT 7.240 6.980 7.640 7.160 ;
        RECT 8.200 6.980 8.600 7.160 ;
        RECT 9.160 6.980 9.560 7.160 ;
        RECT 11.080 6.980 11.480 7.160 ;
        RECT 12.010 6.980 13.910 7.160 ;
        RECT 14.440 6.980 14.840 7.160 ;
        RECT 15.400 6.980 15.800 7.160 ;
        RECT 16.360 6.980 16.760 7.160 ;
        RECT 17.320 6.980 17.720 7.160 ;
        RECT 23.080 6.980 23.480 7.160 ;
        RECT 24.040 6.980 24.440 7.160 ;
        RECT 2.890 6.310 4.790 6.680 ;
        RECT 5.320 6.310 5.720 6.680 ;
        RECT 7.240 6.310 7.640 6.680 ;
        RECT 8.200 6.310 8.600 6.680 ;
        RECT 12.010 6.310 13.910 6.680 ;
        RECT 9.160 5.610 9.560 5.980 ;
        RECT 11.080 5.610 11.480 5.980 ;
        RECT 1.000 5.110 1.400 5.480 ;
        RECT 1.960 5.110 2.360 5.480 ;
        RECT 14.440 5.110 14.840 5.480 ;
        RECT 15.400 5.110 15.800 5.480 ;
        RECT 16.360 5.110 16.760 5.480 ;
        RECT 17.320 5.110 17.720 5.480 ;
        RECT 23.080 5.110 23.480 5.480 ;
        RECT 24.040 5.110 24.440 5.480 ;
        RECT 10.575 3.580 11.025 3.950 ;
        RECT 11.535 3.580 11.985 3.950 ;
        RECT 5.775 2.580 6.225 2.950 ;
        RECT 6.735 2.580 7.185 2.950 ;
        RECT 13.455 2.580 13.905 2.950 ;
        RECT 15.375 1.580 15.825 1.950 ;
        RECT 16.335 1.580 16.785 1.950 ;
        RECT 17.295 1.580 17.745 1.950 ;
        RECT 18.255 1.580 18.705 1.950 ;
        RECT 5.775 0.400 6.225 0.580 ;
        RECT 6.735 0.400 7.185 0.580 ;
        RECT 10.575 0.400 11.025 0.580 ;
        RECT 11.535 0.400 11.985 0.580 ;
        RECT 13.455 0.400 13.905 0.580 ;
        RECT 15.375 0.400 15.825 0.580 ;
        RECT 16.335 0.400 16.785 0.580 ;
        RECT 17.295 0.400 17.745 0.580 ;
        RECT 18.255 0.400 18.705 0.580 ;
      LAYER Metal1 ;
        RECT 0.640 6.445 0.800 6.870 ;
        RECT 0.615 6.155 0.825 6.445 ;
        RECT 1.095 6.155 1.305 6.445 ;
        RECT 0.640 5.590 0.800 6.155 ;
        RECT 1.120 5.130 1.280 6.155 ;
        RECT 1.600 6.025 1.760 6.870 ;
        RECT 2.560 6.445 2.720 6.870 ;
        RECT 2.055 6.155 2.265 6.445 ;
        RECT 2.535 6.155 2.745 6.445 ;
        RECT 1.575 5.735 1.785 6.025 ;
        RECT 1.600 5.590 1.760 5.735 ;
        RECT 2.080 5.130 2.240 6.155 ;
        RECT 2.560 5.590 2.720 6.155 ;
        RECT 3.760 5.185 3.920 6.895 ;
        RECT 3.735 4.895 3.945 5.185 ;
        RECT 5.440 3.085 5.600 6.895 ;
        RECT 5.920 6.445 6.080 6.960 ;
        RECT 5.895 6.155 6.105 6.445 ;
        RECT 6.880 5.185 7.040 6.960 ;
        RECT 7.360 6.445 7.520 6.895 ;
        RECT 8.320 6.865 8.480 6.895 ;
        RECT 8.800 6.865 8.960 6.950 ;
        RECT 10.720 6.865 10.880 6.950 ;
        RECT 8.295 6.575 8.505 6.865 ;
        RECT 8.775 6.575 8.985 6.865 ;
        RECT 10.695 6.575 10.905 6.865 ;
        RECT 7.335 6.155 7.545 6.445 ;
        RECT 8.320 6.330 8.480 6.575 ;
        RECT 6.855 4.895 7.065 5.185 ;
        RECT 7.360 3.505 7.520 6.155 ;
        RECT 8.800 6.010 8.960 6.575 ;
        RECT 9.280 5.185 9.440 6.195 ;
        RECT 10.720 6.010 10.880 6.575 ;
        RECT 11.175 6.155 11.385 6.445 ;
        RECT 11.200 5.630 11.360 6.155 ;
        RECT 9.255 4.895 9.465 5.185 ;
        RECT 11.680 4.765 11.840 6.950 ;
        RECT 12.880 5.605 13.040 6.895 ;
        RECT 14.535 6.575 14.745 6.865 ;
        RECT 12.855 5.315 13.065 5.605 ;
        RECT 14.055 4.895 14.265 5.185 ;
        RECT 14.560 5.130 14.720 6.575 ;
        RECT 15.040 6.025 15.200 6.870 ;
        RECT 15.495 6.575 15.705 6.865 ;
        RECT 15.015 5.735 15.225 6.025 ;
        RECT 15.040 5.590 15.200 5.735 ;
        RECT 15.520 5.130 15.680 6.575 ;
        RECT 10.215 4.475 10.425 4.765 ;
        RECT 11.655 4.475 11.865 4.765 ;
        RECT 12.135 4.475 12.345 4.765 ;
        RECT 7.335 3.215 7.545 3.505 ;
        RECT 8.295 3.215 8.505 3.505 ;
        RECT 5.415 2.795 5.625 3.085 ;
        RECT 5.895 2.795 6.105 3.085 ;
        RECT 6.855 2.795 7.065 3.085 ;
        RECT 1.630 0.985 1.790 1.160 ;
        RECT 2.550 0.985 2.710 2.180 ;
        RECT 5.440 1.405 5.600 2.560 ;
        RECT 5.920 2.365 6.080 2.795 ;
        RECT 6.880 2.365 7.040 2.795 ;
        RECT 7.360 1.405 7.520 2.560 ;
        RECT 5.415 1.115 5.625 1.405 ;
        RECT 7.335 1.115 7.545 1.405 ;
        RECT 1.605 0.695 1.815 0.985 ;
        RECT 2.525 0.695 2.735 0.985 ;
        RECT 1.630 0.595 1.790 0.695 ;
        RECT 5.440 0.600 5.600 1.115 ;
        RECT 7.360 0.600 7.520 1.115 ;
        RECT 8.320 0.600 8.480 3.215 ;
        RECT 9.280 1.405 9.440 2.560 ;
        RECT 9.255 1.115 9.465 1.405 ;
        RECT 9.280 0.600 9.440 1.115 ;
        RECT 10.240 0.760 10.400 4.475 ;
        RECT 10.720 3.925 10.880 3.930 ;
        RECT 11.680 3.925 11.840 3.930 ;
        RECT 10.695 3.635 10.905 3.925 ;
        RECT 11.655 3.635 11.865 3.925 ;
        RECT 10.720 0.985 10.880 3.635 ;
        RECT 11.680 3.365 11.840 3.635 ;
        RECT 10.695 0.695 10.905 0.985 ;
        RECT 12.160 0.760 12.320 4.475 ;
        RECT 13.575 3.215 13.785 3.505 ;
        RECT 13.600 2.365 13.760 3.215 ;
        RECT 14.080 1.825 14.240 4.895 ;
        RECT 16.480 4.765 16.640 5.695 ;
        RECT 16.960 5.590 17.120 6.870 ;
        RECT 17.440 5.185 17.600 5.695 ;
        RECT 17.920 5.605 18.080 6.870 ;
        RECT 17.895 5.315 18.105 5.605 ;
        RECT 18.375 5.315 18.585 5.605 ;
        RECT 17.415 4.895 17.625 5.185 ;
        RECT 16.455 4.475 16.665 4.765 ;
        RECT 15.520 1.825 15.680 1.930 ;
        RECT 14.055 1.535 14.265 1.825 ;
        RECT 15.495 1.535 15.705 1.825 ;
        RECT 14.080 0.600 14.240 1.535 ;
        RECT 15.520 1.365 15.680 1.535 ;
        RECT 16.000 1.405 16.160 1.550 ;
        RECT 15.975 1.115 16.185 1.405 ;
        RECT 16.480 1.365 16.640 4.475 ;
        RECT 17.440 1.405 17.600 1.930 ;
        RECT 18.400 1.405 18.560 5.315 ;
        RECT 18.880 3.085 19.040 6.950 ;
        RECT 20.800 6.445 20.960 6.950 ;
        RECT 22.720 6.445 22.880 6.870 ;
        RECT 24.640 6.445 24.800 6.870 ;
        RECT 20.775 6.155 20.985 6.445 ;
        RECT 22.695 6.155 22.905 6.445 ;
        RECT 24.615 6.155 24.825 6.445 ;
        RECT 20.800 6.010 20.960 6.155 ;
        RECT 22.720 5.590 22.880 6.155 ;
        RECT 23.200 5.605 23.360 5.695 ;
        RECT 24.160 5.605 24.320 5.695 ;
        RECT 23.175 5.315 23.385 5.605 ;
        RECT 24.135 5.315 24.345 5.605 ;
        RECT 24.640 5.590 24.800 6.155 ;
        RECT 23.200 5.130 23.360 5.315 ;
        RECT 24.160 5.130 24.320 5.315 ;
        RECT 18.855 2.795 19.065 3.085 ;
        RECT 21.735 2.795 21.945 3.085 ;
        RECT 17.415 1.115 17.625 1.405 ;
        RECT 18.375 1.115 18.585 1.405 ;
        RECT 16.000 0.610 16.160 1.115 ;
        RECT 21.760 0.700 21.920 2.795 ;
      LAYER Metal2 ;
        RECT 8.255 6.620 15.745 6.820 ;
        RECT 0.575 6.200 11.425 6.400 ;
        RECT 20.735 6.200 24.865 6.400 ;
        RECT 1.535 5.780 15.265 5.980 ;
        RECT 12.815 5.360 24.385 5.560 ;
        RECT 3.695 4.940 17.665 5.140 ;
        RECT 10.175 4.520 16.705 4.720 ;
        RECT 10.655 3.680 11.905 3.880 ;
        RECT 7.295 3.260 13.825 3.460 ;
        RECT 5.375 2.840 21.985 3.040 ;
        RECT 14.015 1.580 15.745 1.780 ;
        RECT 5.375 1.160 9.505 1.360 ;
        RECT 15.935 1.160 18.625 1.360 ;
        RECT 1.565 0.740 10.945 0.940 ;
      LAYER Via1 ;
        RECT 1.615 0.745 1.805 0.935 ;
        RECT 2.535 0.745 2.725 0.935 ;
        RECT 10.705 0.745 10.895 0.935 ;
        RECT 5.425 1.165 5.615 1.355 ;
        RECT 7.345 1.165 7.535 1.355 ;
        RECT 9.265 1.165 9.455 1.355 ;
        RECT 15.985 1.165 16.175 1.355 ;
        RECT 17.425 1.165 17.615 1.355 ;
        RECT 18.385 1.165 18.575 1.355 ;
        RECT 14.065 1.585 14.255 1.775 ;
        RECT 15.505 1.585 15.695 1.775 ;
        RECT 5.425 2.845 5.615 3.035 ;
        RECT 5.905 2.845 6.095 3.035 ;
        RECT 6.865 2.845 7.055 3.035 ;
        RECT 18.865 2.845 19.055 3.035 ;
        RECT 21.745 2.845 21.935 3.035 ;
        RECT 7.345 3.265 7.535 3.455 ;
        RECT 8.305 3.265 8.495 3.455 ;
        RECT 13.585 3.265 13.775 3.455 ;
        RECT 10.705 3.685 10.895 3.875 ;
        RECT 11.665 3.685 11.855 3.875 ;
        RECT 10.225 4.525 10.415 4.715 ;
        RECT 11.665 4.525 11.855 4.715 ;
        RECT 12.145 4.525 12.335 4.715 ;
        RECT 16.465 4.525 16.655 4.715 ;
        RECT 3.745 4.945 3.935 5.135 ;
        RECT 6.865 4.945 7.055 5.135 ;
        RECT 9.265 4.945 9.455 5.135 ;
        RECT 14.065 4.945 14.255 5.135 ;
        RECT 17.425 4.945 17.615 5.135 ;
        RECT 12.865 5.365 13.055 5.555 ;
        RECT 17.905 5.365 18.095 5.555 ;
        RECT 18.385 5.365 18.575 5.555 ;
        RECT 23.185 5.365 23.375 5.555 ;
        RECT 24.145 5.365 24.335 5.555 ;
        RECT 1.585 5.785 1.775 5.975 ;
        RECT 15.025 5.785 15.215 5.975 ;
        RECT 0.625 6.205 0.815 6.395 ;
        RECT 1.105 6.205 1.295 6.395 ;
        RECT 2.065 6.205 2.255 6.395 ;
        RECT 2.545 6.205 2.735 6.395 ;
        RECT 5.905 6.205 6.095 6.395 ;
        RECT 7.345 6.205 7.535 6.395 ;
        RECT 11.185 6.205 11.375 6.395 ;
        RECT 20.785 6.205 20.975 6.395 ;
        RECT 22.705 6.205 22.895 6.395 ;
        RECT 24.625 6.205 24.815 6.395 ;
        RECT 8.305 6.625 8.495 6.815 ;
        RECT 8.785 6.625 8.975 6.815 ;
        RECT 10.705 6.625 10.895 6.815 ;
        RECT 14.545 6.625 14.735 6.815 ;
        RECT 15.505 6.625 15.695 6.815 ;
  END
END mishift_els_1
END LIBRARY

