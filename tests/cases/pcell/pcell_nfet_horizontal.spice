* pcell_nfet_horizontal, nfet_01v8 W = 0.42 um, L = 1.0 um at the source in series with L = 0.15 um at the drain, ptap as B

.subckt pcell_nfet_horizontal D G1 G2 S B
XN1 mid G1 S B sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XN2 D G2 mid B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
