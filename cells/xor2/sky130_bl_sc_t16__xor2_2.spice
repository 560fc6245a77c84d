* sky130_bl_sc_t16__xor2_2, S = H ^ C = !(n | (H & C)) with n = !(H | C)

.subckt sky130_bl_sc_t16__xor2_2 H C S VDD VSS
* S pull-down: the n branch and four stacks, C next to S and H next to VSS
XSN S n VSS VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 m=4
XSH1 y1 H VSS VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.15
XSC1 S C y1 VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.15
XSH2 y2 H VSS VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.15
XSC2 S C y2 VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.15
XSH3 y3 H VSS VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.15
XSC3 S C y3 VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.15
XSH4 y4 H VSS VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.15
XSC4 S C y4 VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.15

* S pull-up: H and C in parallel, in series with n
XTH x H VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15 m=4
XTC x C VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15 m=4
XTN S n x VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15 m=4

* n pull-down: H and C in parallel
XMH n H VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 m=2
XMC n C VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 m=2

* n pull-up: two stacks, C next to n and H next to VDD
XQH1 w1 H VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XQC1 n C w1 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XQH2 w2 H VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XQC2 n C w2 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
.ends
