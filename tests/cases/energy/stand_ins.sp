* Behavioural stand-ins for the cells of the energy bench

.subckt sky130_bl_sc_t16__inv_4 A Y VDD VSS
E1 n VSS VDD A 1
R1 n Y 1k
C1 Y VSS 5f
.ends

* Q is q_gain times D plus q_offset times the supply, with no clock. The
* flop's supply feeds a leak through rleak, a charge of cclk times the
* supply on each rising clock edge and cq times the supply on each rising
* edge of Q. Over a 2 ns period the energy per cycle is then
* vdd^2 (2n / rleak + cclk) with D steady, and cq vdd^2 / 2 more when D
* moves every cycle.
.subckt sky130_bl_sc_t16__dff_tspc_2 D CLK Q VDD VSS
BQ Q VSS V = {q_gain} * v(D, VSS) + {q_offset} * v(VDD, VSS)
RLEAK VDD VSS {rleak}
BCLK VDD VSS I = {cclk} * max(0, ddt(v(CLK, VSS)))
BQE VDD VSS I = {cq} * max(0, ddt(v(Q, VSS)))
.ends
