VERSION 5.7 ;
MACRO mishift_els_1
  CLASS CORE ;
  SIZE 25.500 BY 7.560 ;
END mishift_els_1
END LIBRARY
