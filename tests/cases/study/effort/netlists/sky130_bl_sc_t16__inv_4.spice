* stand-in for the extracted inv_4, sized by the paper's method in um
.subckt sky130_bl_sc_t16__inv_4 A Y VDD VSS
X0 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=0 pd=0 ps=0
X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0 as=0 pd=0 ps=0
.ends
