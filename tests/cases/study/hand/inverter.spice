* Small inverter for the hand calculation tests, its pfet drawn source to Y
.subckt test_inv A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.2
X1 VDD A Y VDD sky130_fd_pr__pfet_01v8 ad=0.8 pd=4 as=1 ps=5 w=2 l=0.2
Cw0 A VSS 1e-16
Cw1 A Y 5e-17
Cw2 Y VDD 3e-16
Cw3 VDD VSS 1e-15
.ends test_inv
