* stand-in for the extracted black_aoi_2, sized by the paper's method in um
.subckt sky130_bl_sc_t16__black_aoi_2 GU PU GL PL GN PN VDD VSS
X0 GN GU VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0 as=0 pd=0 ps=0
X1 GN PU y VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0 as=0 pd=0 ps=0
X2 y GL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0 as=0 pd=0 ps=0
X3 x PU VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=0 pd=0 ps=0
X4 x GL VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=0 pd=0 ps=0
X5 GN GU x VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=0 pd=0 ps=0
X6 PN PU z VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0 as=0 pd=0 ps=0
X7 z PL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0 as=0 pd=0 ps=0
X8 PN PU VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0 as=0 pd=0 ps=0
X9 PN PL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0 as=0 pd=0 ps=0
.ends
