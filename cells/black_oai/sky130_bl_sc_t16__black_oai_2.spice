* sky130_bl_sc_t16__black_oai_2, G = !(GUN & (PUN | GLN)), P = !(PUN | PLN)

.subckt sky130_bl_sc_t16__black_oai_2 GUN PUN GLN PLN G P VDD VSS
* G pull-down: PUN and GLN in parallel, in series with GUN
XNP x PUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 m=4
XNL x GLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 m=4
XNG G GUN x VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 m=4

* G pull-up: the GUN branch and four stacks, GLN next to G and PUN next to VDD
XPG G GUN VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15 m=2
XPP1 y1 PUN VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XPL1 G GLN y1 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XPP2 y2 PUN VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XPL2 G GLN y2 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XPP3 y3 PUN VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XPL3 G GLN y3 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XPP4 y4 PUN VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XPL4 G GLN y4 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15

* P pull-down: PUN and PLN in parallel
XMU P PUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 m=4
XML P PLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 m=4

* P pull-up: four stacks, PLN next to P and PUN next to VDD
XQU1 z1 PUN VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XQL1 P PLN z1 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XQU2 z2 PUN VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XQL2 P PLN z2 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XQU3 z3 PUN VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XQL3 P PLN z3 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XQU4 z4 PUN VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XQL4 P PLN z4 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
.ends
