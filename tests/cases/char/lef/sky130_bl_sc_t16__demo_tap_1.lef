VERSION 5.7 ;
MACRO sky130_bl_sc_t16__demo_tap_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 5.440 ;
  SITE unit_t16 ;
END sky130_bl_sc_t16__demo_tap_1
END LIBRARY
