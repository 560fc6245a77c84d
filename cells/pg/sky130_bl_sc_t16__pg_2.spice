* sky130_bl_sc_t16__pg_2, GN = !(A & B), PN = !(A | B), H = A ^ B = !(pn_h | (A & B)), where pn_h = !(A | B) is a node of its own

.subckt sky130_bl_sc_t16__pg_2 A B GN PN H VDD VSS
* H pull-down: the pn_h branch and four stacks, B next to H and A next to VSS
XHN H pn_h VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 m=2
XHA1 y1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XHB1 H B y1 VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XHA2 y2 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XHB2 H B y2 VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XHA3 y3 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XHB3 H B y3 VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XHA4 y4 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XHB4 H B y4 VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15

* H pull-up: A and B in parallel, in series with pn_h
XJA x A VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15 m=4
XJB x B VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15 m=4
XJN H pn_h x VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15 m=4

* GN pull-down: four stacks, B next to GN and A next to VSS
XGA1 z1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XGB1 GN B z1 VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XGA2 z2 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XGB2 GN B z2 VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XGA3 z3 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XGB3 GN B z3 VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XGA4 z4 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XGB4 GN B z4 VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15

* GN pull-up: A and B in parallel
XKA GN A VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 m=4
XKB GN B VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 m=4

* PN pull-down: A and B in parallel
XPA PN A VSS VSS sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 m=4
XPB PN B VSS VSS sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 m=4

* PN pull-up: four stacks, B next to PN and A next to VDD
XQA1 w1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XQB1 PN B w1 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XQA2 w2 A VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XQB2 PN B w2 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XQA3 w3 A VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XQB3 PN B w3 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XQA4 w4 A VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XQB4 PN B w4 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15

* pn_h pull-down: A and B in parallel
XRA pn_h A VSS VSS sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 m=4
XRB pn_h B VSS VSS sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 m=4

* pn_h pull-up: four stacks, B next to pn_h and A next to VDD
XSA1 v1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XSB1 pn_h B v1 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XSA2 v2 A VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XSB2 pn_h B v2 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XSA3 v3 A VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XSB3 pn_h B v3 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XSA4 v4 A VDD VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XSB4 pn_h B v4 VDD sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
.ends
