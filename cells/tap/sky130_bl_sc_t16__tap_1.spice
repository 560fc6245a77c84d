* sky130_bl_sc_t16__tap_1, substrate and n-well tap

.subckt sky130_bl_sc_t16__tap_1 VDD VSS
.ends
