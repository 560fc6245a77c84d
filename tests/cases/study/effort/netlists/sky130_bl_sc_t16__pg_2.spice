* stand-in for the extracted pg_2, sized by the paper's method in um
.subckt sky130_bl_sc_t16__pg_2 A B GN PN H VDD VSS
X0 GN A y VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0 as=0 pd=0 ps=0
X1 y B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0 as=0 pd=0 ps=0
X2 GN A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0 as=0 pd=0 ps=0
X3 GN B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0 as=0 pd=0 ps=0
X4 PN A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0 as=0 pd=0 ps=0
X5 PN B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0 as=0 pd=0 ps=0
X6 PN A w VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=0 pd=0 ps=0
X7 w B VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=0 pd=0 ps=0
X8 H PN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0 as=0 pd=0 ps=0
X9 H A z VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0 as=0 pd=0 ps=0
X10 z B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0 as=0 pd=0 ps=0
X11 x A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=0 pd=0 ps=0
X12 x B VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=0 pd=0 ps=0
X13 H PN x VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=0 pd=0 ps=0
.ends
