* Behavioural stand-ins for pg_2 and the sum cells, read after stand_ins.sp

* Each output is linear in every input while the other inputs sit at a rail,
* so it passes half the supply exactly when its delayed input does. An XOR
* input is delayed once for each level of the other input, and the copy of
* that level's arc is picked by the other input itself. In an arc where the
* output follows its input, up is the arc's rise delay, and where it inverts,
* up is its fall delay. From CELL_low_from on, the output is held low.
.subckt sky130_bl_sc_t16__xor2_2 H C S VDD VSS
XH0 H h0 VDD VSS edge_delay up={xor2_h_c0_rise} down={xor2_h_c0_fall}
XH1 H h1 VDD VSS edge_delay up={xor2_h_c1_fall} down={xor2_h_c1_rise}
XC0 C c0 VDD VSS edge_delay up={xor2_c_h0_rise} down={xor2_c_h0_fall}
XC1 C c1 VDD VSS edge_delay up={xor2_c_h1_fall} down={xor2_c_h1_rise}
BCS cs VSS V = (1 - v(H, VSS)/v(VDD, VSS)) * v(c0) + v(H, VSS)/v(VDD, VSS) * v(c1)
BS S VSS V = (time < {xor2_low_from}) ? (1 - v(cs)/v(VDD, VSS)) * v(h0) + v(cs)/v(VDD, VSS) * (v(VDD, VSS) - v(h1)) : 0
.ends

.subckt sky130_bl_sc_t16__xnor2_2 H C S VDD VSS
XH0 H h0 VDD VSS edge_delay up={xnor2_h_c0_fall} down={xnor2_h_c0_rise}
XH1 H h1 VDD VSS edge_delay up={xnor2_h_c1_rise} down={xnor2_h_c1_fall}
XC0 C c0 VDD VSS edge_delay up={xnor2_c_h0_fall} down={xnor2_c_h0_rise}
XC1 C c1 VDD VSS edge_delay up={xnor2_c_h1_rise} down={xnor2_c_h1_fall}
BCS cs VSS V = (1 - v(H, VSS)/v(VDD, VSS)) * v(c0) + v(H, VSS)/v(VDD, VSS) * v(c1)
BS S VSS V = (time < {xnor2_low_from}) ? v(VDD, VSS) - ((1 - v(cs)/v(VDD, VSS)) * v(h0) + v(cs)/v(VDD, VSS) * (v(VDD, VSS) - v(h1))) : 0
.ends

.subckt sky130_bl_sc_t16__pg_2 A B GN PN H VDD VSS
XAGN A a_gn VDD VSS edge_delay up={pg_a_gn_b1_fall} down={pg_a_gn_b1_rise}
XBGN B b_gn VDD VSS edge_delay up={pg_b_gn_a1_fall} down={pg_b_gn_a1_rise}
BGN GN VSS V = (time < {pg_gn_low_from}) ? v(VDD, VSS) - v(a_gn) * v(b_gn) / v(VDD, VSS) : 0
XAPN A a_pn VDD VSS edge_delay up={pg_a_pn_b0_fall} down={pg_a_pn_b0_rise}
XBPN B b_pn VDD VSS edge_delay up={pg_b_pn_a0_fall} down={pg_b_pn_a0_rise}
BPN PN VSS V = (time < {pg_pn_low_from}) ? (v(VDD, VSS) - v(a_pn)) * (v(VDD, VSS) - v(b_pn)) / v(VDD, VSS) : 0
XA0 A a0 VDD VSS edge_delay up={pg_a_h_b0_rise} down={pg_a_h_b0_fall}
XA1 A a1 VDD VSS edge_delay up={pg_a_h_b1_fall} down={pg_a_h_b1_rise}
XB0 B b0 VDD VSS edge_delay up={pg_b_h_a0_rise} down={pg_b_h_a0_fall}
XB1 B b1 VDD VSS edge_delay up={pg_b_h_a1_fall} down={pg_b_h_a1_rise}
BBS bs VSS V = (1 - v(A, VSS)/v(VDD, VSS)) * v(b0) + v(A, VSS)/v(VDD, VSS) * v(b1)
BH H VSS V = (time < {pg_h_low_from}) ? (1 - v(bs)/v(VDD, VSS)) * v(a0) + v(bs)/v(VDD, VSS) * (v(VDD, VSS) - v(a1)) : 0
.ends
