* stand-in for the extracted inv_2, sized by the paper's method in um
.subckt sky130_bl_sc_t16__inv_2 A Y VDD VSS
X0a Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0 as=0 pd=0 ps=0
X0b Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0 as=0 pd=0 ps=0
X1a Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0 as=0 pd=0 ps=0
X1b Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0 as=0 pd=0 ps=0
.ends
