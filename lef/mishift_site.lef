VERSION 5.7 ;
SITE mishift_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 7.560 ;
END mishift_site

END LIBRARY
