* pcell_via_met1_met2, met1 to met2 stack between a force nfet and a sense nfet

.subckt pcell_via_met1_met2 F S EN GND
XF F EN GND GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XS F EN S GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
