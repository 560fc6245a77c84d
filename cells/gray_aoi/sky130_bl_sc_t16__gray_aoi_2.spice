* sky130_bl_sc_t16__gray_aoi_2, GN = !(GU | (PU & GL))

.subckt sky130_bl_sc_t16__gray_aoi_2 GU PU GL GN VDD VSS
* pull-down: the GU branch and four stacks, GL next to GN and PU next to VSS
XNG GN GU VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2
XNP1 y1 PU VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL1 GN GL y1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNP2 y2 PU VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL2 GN GL y2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNP3 y3 PU VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL3 GN GL y3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNP4 y4 PU VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL4 GN GL y4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* pull-up: PU and GL in parallel, in series with GU
XPP x PU VDD VDD sky130_fd_pr__pfet_01v8 w=1.96 l=0.15 m=4
XPL x GL VDD VDD sky130_fd_pr__pfet_01v8 w=1.96 l=0.15 m=4
XPG GN GU x VDD sky130_fd_pr__pfet_01v8 w=1.96 l=0.15 m=4
.ends
