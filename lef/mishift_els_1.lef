VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO mishift_els_1
  CLASS CORE ;
  FOREIGN mishift_els_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 24.000 BY 7.560 ;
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
        RECT 7.840 3.085 8.000 3.930 ;
        RECT 8.800 3.085 8.960 3.930 ;
        RECT 1.350 2.795 1.560 3.085 ;
        RECT 2.780 2.795 2.990 3.085 ;
        RECT 7.815 2.795 8.025 3.085 ;
        RECT 8.775 2.795 8.985 3.085 ;
        RECT 1.375 1.440 1.535 2.795 ;
        RECT 2.805 2.370 2.965 2.795 ;
      LAYER Metal2 ;
        RECT 1.310 2.840 9.025 3.040 ;
      LAYER Via1 ;
        RECT 1.360 2.845 1.550 3.035 ;
        RECT 2.790 2.845 2.980 3.035 ;
        RECT 7.825 2.845 8.015 3.035 ;
        RECT 8.785 2.845 8.975 3.035 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.950000 ;
    PORT
      LAYER GatPoly ;
        RECT 21.640 6.980 22.040 7.160 ;
        RECT 21.640 4.910 22.040 5.280 ;
        RECT 19.215 1.180 19.665 1.550 ;
        RECT 19.215 0.400 19.665 0.580 ;
      LAYER Metal1 ;
        RECT 21.760 2.245 21.920 5.495 ;
        RECT 19.335 1.955 19.545 2.245 ;
        RECT 21.735 1.955 21.945 2.245 ;
        RECT 19.360 0.965 19.520 1.955 ;
      LAYER Metal2 ;
        RECT 19.295 2.000 21.985 2.200 ;
      LAYER Via1 ;
        RECT 19.345 2.005 19.535 2.195 ;
        RECT 21.745 2.005 21.935 2.195 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.484000 ;
    PORT
      LAYER Metal1 ;
        RECT 17.920 1.405 18.080 1.550 ;
        RECT 23.200 1.405 23.360 6.940 ;
        RECT 17.895 1.115 18.105 1.405 ;
        RECT 19.815 1.115 20.025 1.405 ;
        RECT 23.175 1.115 23.385 1.405 ;
        RECT 17.920 0.610 18.080 1.115 ;
        RECT 19.840 0.750 20.000 1.115 ;
      LAYER Metal2 ;
        RECT 17.855 1.160 23.425 1.360 ;
      LAYER Via1 ;
        RECT 17.905 1.165 18.095 1.355 ;
        RECT 19.825 1.165 20.015 1.355 ;
        RECT 23.185 1.165 23.375 1.355 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 24.000 7.780 ;
        RECT 5.920 6.700 6.080 7.340 ;
        RECT 8.800 6.010 8.960 7.340 ;
        RECT 14.560 5.320 14.720 7.340 ;
        RECT 16.480 5.320 16.640 7.340 ;
        RECT 18.400 5.320 18.560 7.340 ;
        RECT 21.280 5.320 21.440 7.340 ;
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
        RECT 0.000 1.950 24.000 2.250 ;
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
        RECT 13.120 0.220 13.280 1.550 ;
        RECT 15.040 0.220 15.200 1.550 ;
        RECT 16.960 0.220 17.120 1.550 ;
        RECT 18.880 0.220 19.040 1.550 ;
        RECT 0.000 -0.220 24.000 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 1.000 6.980 1.400 7.160 ;
        RECT 1.960 6.980 2.360 7.160 ;
        RECT 2.920 6.980 3.320 7.160 ;
        RECT 3.850 6.980 5.750 7.160 ;
        RECT 6.280 6.980 6.680 7.160 ;
        RECT 8.200 6.980 8.600 7.160 ;
        RECT 9.160 6.980 9.560 7.160 ;
        RECT 10.120 6.980 10.520 7.160 ;
        RECT 11.220 6.980 14.220 7.160 ;
        RECT 14.920 6.980 15.320 7.160 ;
        RECT 15.880 6.980 16.280 7.160 ;
        RECT 16.840 6.980 17.240 7.160 ;
        RECT 18.760 6.980 19.160 7.160 ;
        RECT 19.720 6.980 20.120 7.160 ;
        RECT 22.600 6.980 23.000 7.160 ;
        RECT 3.850 6.310 5.750 6.680 ;
        RECT 6.280 6.310 6.680 6.680 ;
        RECT 8.200 6.310 8.600 6.680 ;
        RECT 11.220 6.310 14.220 6.680 ;
        RECT 9.160 5.610 9.560 5.980 ;
        RECT 1.000 4.910 1.400 5.280 ;
        RECT 1.960 4.910 2.360 5.280 ;
        RECT 2.920 4.910 3.320 5.280 ;
        RECT 10.120 5.110 10.520 5.480 ;
        RECT 14.920 4.910 15.320 5.280 ;
        RECT 15.880 4.910 16.280 5.280 ;
        RECT 16.840 4.910 17.240 5.280 ;
        RECT 18.760 4.910 19.160 5.280 ;
        RECT 19.720 4.910 20.120 5.280 ;
        RECT 22.600 4.910 23.000 5.280 ;
        RECT 10.575 3.580 11.025 3.950 ;
        RECT 11.535 3.580 11.985 3.950 ;
        RECT 13.455 1.580 13.905 1.950 ;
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
        RECT 0.640 5.605 0.800 6.940 ;
        RECT 1.600 6.025 1.760 6.940 ;
        RECT 1.095 5.735 1.305 6.025 ;
        RECT 1.575 5.735 1.785 6.025 ;
        RECT 2.055 5.735 2.265 6.025 ;
        RECT 0.615 5.315 0.825 5.605 ;
        RECT 1.120 4.930 1.280 5.735 ;
        RECT 1.600 5.320 1.760 5.735 ;
        RECT 2.080 4.930 2.240 5.735 ;
        RECT 2.560 5.605 2.720 6.940 ;
        RECT 3.520 6.025 3.680 6.940 ;
        RECT 4.720 6.865 4.880 6.895 ;
        RECT 4.695 6.575 4.905 6.865 ;
        RECT 4.720 6.330 4.880 6.575 ;
        RECT 6.400 6.025 6.560 6.895 ;
        RECT 6.880 6.865 7.040 6.960 ;
        RECT 6.855 6.575 7.065 6.865 ;
        RECT 3.015 5.735 3.225 6.025 ;
        RECT 3.495 5.735 3.705 6.025 ;
        RECT 6.375 5.735 6.585 6.025 ;
        RECT 2.535 5.315 2.745 5.605 ;
        RECT 3.040 4.930 3.200 5.735 ;
        RECT 3.520 5.320 3.680 5.735 ;
        RECT 5.895 4.475 6.105 4.765 ;
        RECT 1.630 0.985 1.790 1.160 ;
        RECT 2.550 0.985 2.710 2.180 ;
        RECT 1.605 0.695 1.815 0.985 ;
        RECT 2.525 0.695 2.735 0.985 ;
        RECT 1.630 0.595 1.790 0.695 ;
        RECT 5.920 0.665 6.080 4.475 ;
        RECT 6.880 3.925 7.040 6.575 ;
        RECT 7.840 6.445 8.000 6.960 ;
        RECT 8.320 6.445 8.480 6.895 ;
        RECT 9.255 6.575 9.465 6.865 ;
        RECT 7.815 6.155 8.025 6.445 ;
        RECT 8.295 6.155 8.505 6.445 ;
        RECT 7.335 5.735 7.545 6.025 ;
        RECT 6.855 3.635 7.065 3.925 ;
        RECT 6.400 0.600 6.560 1.165 ;
        RECT 6.880 0.665 7.040 3.635 ;
        RECT 7.360 1.405 7.520 5.735 ;
        RECT 9.280 5.630 9.440 6.575 ;
        RECT 9.760 6.445 9.920 6.870 ;
        RECT 9.735 6.155 9.945 6.445 ;
        RECT 9.760 5.590 9.920 6.155 ;
        RECT 10.215 5.735 10.425 6.025 ;
        RECT 10.240 5.130 10.400 5.735 ;
        RECT 10.720 4.765 10.880 6.870 ;
        RECT 12.640 6.025 12.800 6.895 ;
        RECT 15.015 6.155 15.225 6.445 ;
        RECT 12.615 5.735 12.825 6.025 ;
        RECT 15.040 4.930 15.200 6.155 ;
        RECT 15.520 5.605 15.680 6.940 ;
        RECT 15.975 6.155 16.185 6.445 ;
        RECT 16.935 6.155 17.145 6.445 ;
        RECT 15.495 5.315 15.705 5.605 ;
        RECT 16.000 4.930 16.160 6.155 ;
        RECT 16.960 4.930 17.120 6.155 ;
        RECT 17.440 5.605 17.600 6.940 ;
        RECT 17.415 5.315 17.625 5.605 ;
        RECT 18.880 4.765 19.040 5.495 ;
        RECT 19.360 5.320 19.520 6.940 ;
        RECT 20.320 6.025 20.480 6.940 ;
        RECT 20.295 5.735 20.505 6.025 ;
        RECT 10.215 4.475 10.425 4.765 ;
        RECT 10.695 4.475 10.905 4.765 ;
        RECT 12.135 4.475 12.345 4.765 ;
        RECT 16.455 4.475 16.665 4.765 ;
        RECT 18.855 4.475 19.065 4.765 ;
        RECT 9.280 1.405 9.440 3.400 ;
        RECT 7.335 1.115 7.545 1.405 ;
        RECT 9.255 1.115 9.465 1.405 ;
        RECT 7.360 0.760 7.520 1.115 ;
        RECT 9.280 0.760 9.440 1.115 ;
        RECT 10.240 0.760 10.400 4.475 ;
        RECT 10.720 3.505 10.880 3.930 ;
        RECT 11.680 3.505 11.840 3.930 ;
        RECT 10.695 3.215 10.905 3.505 ;
        RECT 11.655 3.215 11.865 3.505 ;
        RECT 10.720 0.985 10.880 3.215 ;
        RECT 10.695 0.695 10.905 0.985 ;
        RECT 12.160 0.760 12.320 4.475 ;
        RECT 14.055 3.635 14.265 3.925 ;
        RECT 15.495 3.635 15.705 3.925 ;
        RECT 13.600 1.405 13.760 1.930 ;
        RECT 12.615 1.115 12.825 1.405 ;
        RECT 13.575 1.115 13.785 1.405 ;
        RECT 12.640 0.665 12.800 1.115 ;
        RECT 14.080 0.610 14.240 3.635 ;
        RECT 15.520 1.365 15.680 3.635 ;
        RECT 15.975 1.535 16.185 1.825 ;
        RECT 16.000 0.610 16.160 1.535 ;
        RECT 16.480 1.365 16.640 4.475 ;
        RECT 19.840 3.925 20.000 5.495 ;
        RECT 19.815 3.635 20.025 3.925 ;
        RECT 17.440 1.825 17.600 1.930 ;
        RECT 18.400 1.825 18.560 1.930 ;
        RECT 20.320 1.825 20.480 5.735 ;
        RECT 22.240 5.320 22.400 6.940 ;
        RECT 22.695 5.735 22.905 6.025 ;
        RECT 22.720 4.930 22.880 5.735 ;
        RECT 17.415 1.535 17.625 1.825 ;
        RECT 18.375 1.535 18.585 1.825 ;
        RECT 20.295 1.535 20.505 1.825 ;
        RECT 17.440 1.365 17.600 1.535 ;
        RECT 18.400 1.365 18.560 1.535 ;
      LAYER Metal2 ;
        RECT 4.655 6.620 9.505 6.820 ;
        RECT 7.775 6.200 17.185 6.400 ;
        RECT 1.055 5.780 10.465 5.980 ;
        RECT 12.575 5.780 22.945 5.980 ;
        RECT 0.575 5.360 17.665 5.560 ;
        RECT 5.855 4.520 19.105 4.720 ;
        RECT 6.815 3.680 20.065 3.880 ;
        RECT 10.655 3.260 11.905 3.460 ;
        RECT 15.935 1.580 20.545 1.780 ;
        RECT 7.295 1.160 13.825 1.360 ;
        RECT 1.565 0.740 10.945 0.940 ;
      LAYER Via1 ;
        RECT 1.615 0.745 1.805 0.935 ;
        RECT 2.535 0.745 2.725 0.935 ;
        RECT 10.705 0.745 10.895 0.935 ;
        RECT 7.345 1.165 7.535 1.355 ;
        RECT 9.265 1.165 9.455 1.355 ;
        RECT 12.625 1.165 12.815 1.355 ;
        RECT 13.585 1.165 13.775 1.355 ;
        RECT 15.985 1.585 16.175 1.775 ;
        RECT 17.425 1.585 17.615 1.775 ;
        RECT 18.385 1.585 18.575 1.775 ;
        RECT 20.305 1.585 20.495 1.775 ;
        RECT 10.705 3.265 10.895 3.455 ;
        RECT 11.665 3.265 11.855 3.455 ;
        RECT 6.865 3.685 7.055 3.875 ;
        RECT 14.065 3.685 14.255 3.875 ;
        RECT 15.505 3.685 15.695 3.875 ;
        RECT 19.825 3.685 20.015 3.875 ;
        RECT 5.905 4.525 6.095 4.715 ;
        RECT 10.225 4.525 10.415 4.715 ;
        RECT 10.705 4.525 10.895 4.715 ;
        RECT 12.145 4.525 12.335 4.715 ;
        RECT 16.465 4.525 16.655 4.715 ;
        RECT 18.865 4.525 19.055 4.715 ;
        RECT 0.625 5.365 0.815 5.555 ;
        RECT 2.545 5.365 2.735 5.555 ;
        RECT 15.505 5.365 15.695 5.555 ;
        RECT 17.425 5.365 17.615 5.555 ;
        RECT 1.105 5.785 1.295 5.975 ;
        RECT 1.585 5.785 1.775 5.975 ;
        RECT 2.065 5.785 2.255 5.975 ;
        RECT 3.025 5.785 3.215 5.975 ;
        RECT 3.505 5.785 3.695 5.975 ;
        RECT 6.385 5.785 6.575 5.975 ;
        RECT 7.345 5.785 7.535 5.975 ;
        RECT 10.225 5.785 10.415 5.975 ;
        RECT 12.625 5.785 12.815 5.975 ;
        RECT 20.305 5.785 20.495 5.975 ;
        RECT 22.705 5.785 22.895 5.975 ;
        RECT 7.825 6.205 8.015 6.395 ;
        RECT 8.305 6.205 8.495 6.395 ;
        RECT 9.745 6.205 9.935 6.395 ;
        RECT 15.025 6.205 15.215 6.395 ;
        RECT 15.985 6.205 16.175 6.395 ;
        RECT 16.945 6.205 17.135 6.395 ;
        RECT 4.705 6.625 4.895 6.815 ;
        RECT 6.865 6.625 7.055 6.815 ;
        RECT 9.265 6.625 9.455 6.815 ;
  END
END mishift_els_1
END LIBRARY

