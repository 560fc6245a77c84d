* stand-in for the extracted inv_2, sized by the paper's method in um
.subckt sky130_bl_sc_t16__inv_2 A Y VDD VSS
X0 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
.ends
