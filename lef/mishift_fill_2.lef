VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO mishift_fill_2
  CLASS CORE ;
  FOREIGN mishift_fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 7.560 ;
  SYMMETRY X Y ;
  SITE mishift_site ;
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 0.960 7.780 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.950 0.960 2.250 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
  END VSS
END mishift_fill_2
END LIBRARY

