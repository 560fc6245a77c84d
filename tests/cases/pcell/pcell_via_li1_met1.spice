* pcell_via_li1_met1, li1 to met1 stack between a force nfet and a sense nfet

.subckt pcell_via_li1_met1 F S EN GND
XF F EN GND GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XS F EN S GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
