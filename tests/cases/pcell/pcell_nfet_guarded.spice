* pcell_nfet_guarded, nfet_01v8 W = 0.84 um, L = 0.15 um, two fingers, ptap guard ring as B

.subckt pcell_nfet_guarded D G S B
XN D G S B sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2
.ends
