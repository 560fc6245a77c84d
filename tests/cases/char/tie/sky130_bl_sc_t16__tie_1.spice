* sky130_bl_sc_t16__tie_1 with a resistor across the rails, which stands in
* for the well leakage that the level-1 stand-in models do not have

.subckt sky130_bl_sc_t16__tie_1 HI LO VDD VSS
XN LO HI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP HI LO VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15
RWELL VDD VSS 1e9
.ends
