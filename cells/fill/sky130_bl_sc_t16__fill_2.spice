* sky130_bl_sc_t16__fill_2, filler of 2 sites

.subckt sky130_bl_sc_t16__fill_2 VDD VSS
.ends
