* sky130_bl_sc_t16__dff_tspc_2, Q = D on the rising edge of CLK

.subckt sky130_bl_sc_t16__dff_tspc_2 D CLK Q VDD VSS
* first stage: X = !D while CLK is low
XP1 a D VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XP2 X CLK a VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XN3 X D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* second stage: Y precharged while CLK is low, Y = !X once CLK is high
XP4 Y CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XN5 Y X b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN6 b CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* third stage: QN = !Y while CLK is high
XP7 QN Y VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XN8 QN CLK c VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN9 c Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* keepers, each on only in the phase where its node floats low
* X low while CLK is high and Y is high, through its own clocked foot
XK1 X Y k VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK2 k CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
* Y low while CLK is high and QN is high, through N6
XK3 Y QN b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6
* QN low while Y is high and Q is high, through N9
XK4 QN Q c VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6

* static output driver
XP10 Q QN VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 m=2
XN11 Q QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2
.ends
