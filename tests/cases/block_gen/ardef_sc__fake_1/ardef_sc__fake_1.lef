VERSION 5.7 ;
MACRO ardef_sc__fake_1
  CLASS CORE ;
  SIZE 7.360 BY 5.440 ;
  SITE ardef_sc_dbl ;
END ardef_sc__fake_1
END LIBRARY
