VERSION 5.7 ;
MACRO mishift_els_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 25.440 BY 7.560 ;
  SITE mishift_site ;
END mishift_els_1
END LIBRARY
