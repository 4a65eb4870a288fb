VERSION 5.7 ;
SITE csl_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 5.040 ;
END csl_site
END LIBRARY
