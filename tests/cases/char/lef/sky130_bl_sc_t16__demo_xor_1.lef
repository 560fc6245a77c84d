VERSION 5.7 ;
MACRO sky130_bl_sc_t16__demo_xor_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 5.440 ;
  SITE unit_t16 ;
END sky130_bl_sc_t16__demo_xor_1
END LIBRARY
