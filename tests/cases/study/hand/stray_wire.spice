* Inverter netlist with a wire to a net outside the inverter
.subckt test_inv A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.2
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=2 l=0.2
Cw0 A floating 1e-16
.ends test_inv
