* sky130_bl_sc_t16__buf_4, X = A

.subckt sky130_bl_sc_t16__buf_4 A X VDD VSS
XN1 n A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
XP1 n A VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 m=1
XN2 X n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4
XP2 X n VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 m=4
.ends
