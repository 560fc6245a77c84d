* sky130_bl_sc_t16__gray_oai_2, G = !(GUN & (PUN | GLN))

.subckt sky130_bl_sc_t16__gray_oai_2 GUN PUN GLN G VDD VSS
* pull-down: PUN and GLN in parallel, in series with GUN
XNP x PUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 m=4
XNL x GLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 m=4
XNG G GUN x VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 m=4

* pull-up: the GUN branch and four stacks, GLN next to G and PUN next to VDD
XPG G GUN VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15 m=2
XPP1 y1 PUN VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XPL1 G GLN y1 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XPP2 y2 PUN VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XPL2 G GLN y2 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XPP3 y3 PUN VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XPL3 G GLN y3 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XPP4 y4 PUN VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XPL4 G GLN y4 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
.ends
