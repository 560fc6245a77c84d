* sky130_bl_sc_t16__inv_1, Y = !A

.subckt sky130_bl_sc_t16__inv_1 A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 m=1
.ends
