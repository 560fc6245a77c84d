* stand-in for the extracted inv_1, sized by the paper's method in um
.subckt sky130_bl_sc_t16__inv_1 A Y VDD VSS
X0 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0 as=0 pd=0 ps=0
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0 as=0 pd=0 ps=0
C0 A VSS 3e-16
C1 Y VSS 1.5e-16
C2 A Y 1.5e-16
.ends
