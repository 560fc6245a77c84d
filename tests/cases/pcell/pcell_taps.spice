* pcell_taps, ptap and ntap rows tying the bodies of an inverter pair

.subckt pcell_taps A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
