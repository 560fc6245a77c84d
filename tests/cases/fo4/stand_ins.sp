* Behavioural stand-ins for the cells of the FO4 benches

.subckt sky130_bl_sc_t16__inv_4 A Y VDD VSS
E1 n VSS VDD A 1
R1 n Y 1k
C1 Y VSS 5f
.ends

* D follows A late by up on a rising edge and by down on a falling one. Both
* copies are exact shifts through matched lines. The later copy of a rising
* edge is the smaller of the two (the earlier one of a falling edge) only while
* up and down differ by less than the input pulse.
.subckt edge_delay A D VDD VSS up=50p down=50p
E1 copy VSS A VSS 1
T1 copy VSS late_up VSS Z0=50 TD={up}
R1 late_up VSS 50
T2 copy VSS late_down VSS Z0=50 TD={down}
R2 late_down VSS 50
B2 D VSS V = ({up} >= {down}) ? min(v(late_up), v(late_down)) : max(v(late_up), v(late_down))
.ends

* The gates are linear in each input, so with the other inputs at a rail the
* output passes half the supply exactly when the delayed input does. An input
* that rises makes the output fall, so up is the fall delay of its arc. From
* gn_low_from (pn_low_from) on, the output is held low.
.subckt sky130_bl_sc_t16__gray_aoi_2 GU PU GL GN VDD VSS
XGU GU gu_late VDD VSS edge_delay up={gn_gu_fall} down={gn_gu_rise}
XPU PU pu_late VDD VSS edge_delay up={gn_pu_fall} down={gn_pu_rise}
XGL GL gl_late VDD VSS edge_delay up={gn_gl_fall} down={gn_gl_rise}
BGN GN VSS V = (time < {gn_low_from}) ? v(VDD, VSS) * (1 - v(gu_late)/v(VDD)) * (1 - v(pu_late)*v(gl_late)/v(VDD)^2) : 0
.ends

.subckt sky130_bl_sc_t16__black_aoi_2 GU PU GL PL GN PN VDD VSS
XGU GU gu_late VDD VSS edge_delay up={gn_gu_fall} down={gn_gu_rise}
XPU PU pu_late VDD VSS edge_delay up={gn_pu_fall} down={gn_pu_rise}
XGL GL gl_late VDD VSS edge_delay up={gn_gl_fall} down={gn_gl_rise}
BGN GN VSS V = (time < {gn_low_from}) ? v(VDD, VSS) * (1 - v(gu_late)/v(VDD)) * (1 - v(pu_late)*v(gl_late)/v(VDD)^2) : 0
XPNU PU pu_pn_late VDD VSS edge_delay up={pn_pu_fall} down={pn_pu_rise}
XPNL PL pl_pn_late VDD VSS edge_delay up={pn_pl_fall} down={pn_pl_rise}
BPN PN VSS V = (time < {pn_low_from}) ? v(VDD, VSS) * (1 - v(pu_pn_late)*v(pl_pn_late)/v(VDD)^2) : 0
.ends
