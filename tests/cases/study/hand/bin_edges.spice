* Inverter netlist on bin edges: nfet L at the long bin's lmin, pfet W at wmin
.subckt test_inv A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=1
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.2
.ends test_inv
