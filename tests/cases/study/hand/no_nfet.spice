* Inverter netlist with its nfet missing
.subckt test_inv A Y VDD VSS
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=2 l=0.2
Cw0 A VSS 1e-16
.ends test_inv
