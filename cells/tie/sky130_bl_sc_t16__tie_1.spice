* sky130_bl_sc_t16__tie_1, HI = 1, LO = 0

.subckt sky130_bl_sc_t16__tie_1 HI LO VDD VSS
XN LO HI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP HI LO VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15
.ends
