* sky130_bl_sc_t16__fill_4, filler of 4 sites

.subckt sky130_bl_sc_t16__fill_4 VDD VSS
.ends
