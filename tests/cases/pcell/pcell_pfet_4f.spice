* pcell_pfet_4f, pfet_01v8 W = 2.2 um, L = 0.15 um, four fingers, n-well tap as B

.subckt pcell_pfet_4f D G S B
XP D G S B sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 m=4
.ends
