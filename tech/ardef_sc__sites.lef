# ARDEF site definitions (written directly, not generated). Double-height site for 5.44 um cells:
# VGND rails at y=0 and y=5.44, VPWR at y=2.72. Placed with
# initialize_floorplan -site unithd -additional_sites ardef_sc_dbl
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ardef_sc_dbl
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 5.44 ;
END ardef_sc_dbl

END LIBRARY
