MACRO sn_tspcdiv2_x1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE sn13_dh ;
END sn_tspcdiv2_x1
