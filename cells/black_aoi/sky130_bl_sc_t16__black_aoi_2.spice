* sky130_bl_sc_t16__black_aoi_2, GN = !(GU | (PU & GL)), PN = !(PU & PL)

.subckt sky130_bl_sc_t16__black_aoi_2 GU PU GL PL GN PN VDD VSS
* GN pull-down: the GU branch and four stacks, GL next to GN and PU next to VSS
XNG GN GU VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2
XNP1 y1 PU VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL1 GN GL y1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNP2 y2 PU VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL2 GN GL y2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNP3 y3 PU VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL3 GN GL y3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNP4 y4 PU VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL4 GN GL y4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* GN pull-up: PU and GL in parallel, in series with GU
XPP x PU VDD VDD sky130_fd_pr__pfet_01v8 w=1.96 l=0.15 m=4
XPL x GL VDD VDD sky130_fd_pr__pfet_01v8 w=1.96 l=0.15 m=4
XPG GN GU x VDD sky130_fd_pr__pfet_01v8 w=1.96 l=0.15 m=4

* PN pull-down: four stacks, PL next to PN and PU next to VSS
XMU1 z1 PU VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XML1 PN PL z1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMU2 z2 PU VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XML2 PN PL z2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMU3 z3 PU VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XML3 PN PL z3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMU4 z4 PU VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XML4 PN PL z4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* PN pull-up: PU and PL in parallel
XQU PN PU VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 m=4
XQL PN PL VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 m=4
.ends
