* sky130_bl_sc_t16__xnor2_2, S = !(H ^ C) = !(n & (H | C)) with n = !(H & C)

.subckt sky130_bl_sc_t16__xnor2_2 H C S VDD VSS
* S pull-down: H and C in parallel, in series with n
XSH x H VSS VSS sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 m=4
XSC x C VSS VSS sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 m=4
XSN S n x VSS sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 m=4

* S pull-up: the n branch and four stacks, C next to S and H next to VDD
XTN S n VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15 m=2
XTH1 y1 H VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XTC1 S C y1 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XTH2 y2 H VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XTC2 S C y2 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XTH3 y3 H VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XTC3 S C y3 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XTH4 y4 H VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XTC4 S C y4 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15

* n pull-down: two stacks, C next to n and H next to VSS
XMH1 z1 H VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMC1 n C z1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMH2 z2 H VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMC2 n C z2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* n pull-up: H and C in parallel
XQH n H VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 m=2
XQC n C VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 m=2
.ends
