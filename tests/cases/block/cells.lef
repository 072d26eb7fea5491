VERSION 5.7 ;
SITE case_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 7.560 ;
END case_site
MACRO case_tap_1
  CLASS CORE ;
  SIZE 0.960 BY 7.560 ;
  SITE case_site ;
END case_tap_1
MACRO case_fill_1
  CLASS CORE ;
  SIZE 0.480 BY 7.560 ;
  SITE case_site ;
END case_fill_1
MACRO case_inv_1
  CLASS CORE ;
  SIZE 1.920 BY 7.560 ;
  SITE case_site ;
END case_inv_1
END LIBRARY
