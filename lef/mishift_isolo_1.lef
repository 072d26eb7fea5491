VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO mishift_isolo_1
  CLASS CORE ;
  FOREIGN mishift_isolo_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 7.560 ;
  SYMMETRY X Y ;
  SITE mishift_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.870000 ;
    PORT
      LAYER GatPoly ;
        RECT 1.000 6.980 1.400 7.160 ;
        RECT 1.000 5.110 1.400 5.480 ;
        RECT 0.975 1.180 1.425 1.550 ;
        RECT 0.975 0.400 1.425 0.580 ;
      LAYER Metal1 ;
        RECT 1.120 0.965 1.280 5.695 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.650000 ;
    PORT
      LAYER GatPoly ;
        RECT 1.960 6.980 2.360 7.160 ;
        RECT 4.840 6.980 5.240 7.160 ;
        RECT 1.960 5.110 2.360 5.480 ;
        RECT 4.840 5.110 5.240 5.480 ;
        RECT 1.935 1.580 2.385 1.950 ;
        RECT 1.935 0.400 2.385 0.580 ;
      LAYER Metal1 ;
        RECT 2.080 5.185 2.240 5.695 ;
        RECT 4.960 5.185 5.120 5.695 ;
        RECT 2.055 4.895 2.265 5.185 ;
        RECT 4.935 4.895 5.145 5.185 ;
        RECT 2.080 1.365 2.240 4.895 ;
      LAYER Metal2 ;
        RECT 2.015 4.940 5.185 5.140 ;
      LAYER Via1 ;
        RECT 2.065 4.945 2.255 5.135 ;
        RECT 4.945 4.945 5.135 5.135 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.350000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.520 2.245 3.680 6.870 ;
        RECT 2.535 1.955 2.745 2.245 ;
        RECT 3.495 1.955 3.705 2.245 ;
        RECT 2.560 0.610 2.720 1.955 ;
      LAYER Metal2 ;
        RECT 2.495 2.000 3.745 2.200 ;
      LAYER Via1 ;
        RECT 2.545 2.005 2.735 2.195 ;
        RECT 3.505 2.005 3.695 2.195 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 6.240 7.780 ;
        RECT 1.600 5.590 1.760 7.340 ;
        RECT 5.440 5.590 5.600 7.340 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.950 6.240 2.250 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.600 0.220 1.760 1.550 ;
        RECT 3.520 0.220 3.680 1.550 ;
        RECT 0.000 -0.220 6.240 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 2.920 6.980 3.320 7.160 ;
        RECT 3.880 6.980 4.280 7.160 ;
        RECT 2.920 5.110 3.320 5.480 ;
        RECT 3.880 5.110 4.280 5.480 ;
        RECT 2.895 1.580 3.345 1.950 ;
        RECT 2.895 0.400 3.345 0.580 ;
      LAYER Metal1 ;
        RECT 0.640 5.605 0.800 6.870 ;
        RECT 2.560 6.025 2.720 6.870 ;
        RECT 4.480 6.025 4.640 6.870 ;
        RECT 2.535 5.735 2.745 6.025 ;
        RECT 4.455 5.735 4.665 6.025 ;
        RECT 0.615 5.315 0.825 5.605 ;
        RECT 2.560 5.590 2.720 5.735 ;
        RECT 3.040 5.605 3.200 5.695 ;
        RECT 4.000 5.605 4.160 5.695 ;
        RECT 3.015 5.315 3.225 5.605 ;
        RECT 3.975 5.315 4.185 5.605 ;
        RECT 4.480 5.590 4.640 5.735 ;
        RECT 0.640 1.825 0.800 5.315 ;
        RECT 3.040 5.130 3.200 5.315 ;
        RECT 4.000 5.130 4.160 5.315 ;
        RECT 3.040 1.825 3.200 1.930 ;
        RECT 0.615 1.535 0.825 1.825 ;
        RECT 3.015 1.535 3.225 1.825 ;
        RECT 0.640 0.750 0.800 1.535 ;
        RECT 3.040 1.365 3.200 1.535 ;
      LAYER Metal2 ;
        RECT 2.495 5.780 4.705 5.980 ;
        RECT 0.575 5.360 4.225 5.560 ;
        RECT 0.575 1.580 3.265 1.780 ;
      LAYER Via1 ;
        RECT 0.625 1.585 0.815 1.775 ;
        RECT 3.025 1.585 3.215 1.775 ;
        RECT 0.625 5.365 0.815 5.555 ;
        RECT 3.025 5.365 3.215 5.555 ;
        RECT 3.985 5.365 4.175 5.555 ;
        RECT 2.545 5.785 2.735 5.975 ;
        RECT 4.465 5.785 4.655 5.975 ;
  END
END mishift_isolo_1
END LIBRARY

