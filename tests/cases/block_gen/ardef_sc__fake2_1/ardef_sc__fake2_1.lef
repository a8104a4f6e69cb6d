VERSION 5.7 ;
MACRO ardef_sc__fake2_1
  CLASS CORE ;
  SIZE 12.880 BY 5.440 ;
  SITE ardef_sc_dbl ;
END ardef_sc__fake2_1
END LIBRARY
