* sky130_bl_sc_t16__fill_1, filler of 1 site

.subckt sky130_bl_sc_t16__fill_1 VDD VSS
.ends
