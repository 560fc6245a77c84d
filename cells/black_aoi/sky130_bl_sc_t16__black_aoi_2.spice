* sky130_bl_sc_t16__black_aoi_2, GN = !(GU | (PU & GL)), PN = !(PU & PL)

.subckt sky130_bl_sc_t16__black_aoi_2 GU PU GL PL GN PN VDD VSS
* GN pull-down: the GU branch and four PU-GL stacks
XNG GN GU VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2
XNP1 GN PU y1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL1 y1 GL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNP2 GN PU y2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL2 y2 GL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNP3 GN PU y3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL3 y3 GL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNP4 GN PU y4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL4 y4 GL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* GN pull-up: PU and GL in parallel, in series with GU
XPP x PU VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15 m=4
XPL x GL VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15 m=4
XPG GN GU x VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15 m=4

* PN pull-down: four PU-PL stacks
XMU1 PN PU z1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XML1 z1 PL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMU2 PN PU z2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XML2 z2 PL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMU3 PN PU z3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XML3 z3 PL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMU4 PN PU z4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XML4 z4 PL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* PN pull-up: PU and PL in parallel
XQU PN PU VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 m=4
XQL PN PL VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 m=4
.ends
