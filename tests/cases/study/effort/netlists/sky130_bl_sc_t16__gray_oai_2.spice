* stand-in for the extracted gray_oai_2, sized by the paper's method in um
.subckt sky130_bl_sc_t16__gray_oai_2 GUN PUN GLN G VDD VSS
X0 x PUN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0 as=0 pd=0 ps=0
X1 x GLN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0 as=0 pd=0 ps=0
X2 G GUN x VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0 as=0 pd=0 ps=0
X3 G GUN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0 as=0 pd=0 ps=0
X4 G PUN y VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=0 pd=0 ps=0
X5 y GLN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=0 pd=0 ps=0
.ends
