* Stand-ins for the energy bench with no flop, which ngspice must refuse

.subckt sky130_bl_sc_t16__inv_4 A Y VDD VSS
E1 n VSS VDD A 1
R1 n Y 1k
C1 Y VSS 5f
.ends
