VERSION 5.7 ;

SITE sn13_dh
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 7.560 ;
END sn13_dh

END LIBRARY
