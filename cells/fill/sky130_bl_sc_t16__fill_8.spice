* sky130_bl_sc_t16__fill_8, filler of 8 sites

.subckt sky130_bl_sc_t16__fill_8 VDD VSS
.ends
