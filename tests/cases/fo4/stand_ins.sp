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

* The OAI gates are linear in each input in the same way, and every arc
* inverts, so up is again the fall delay of its arc. From g_low_from
* (p_low_from) on, the output is held low.
.subckt sky130_bl_sc_t16__gray_oai_2 GUN PUN GLN G VDD VSS
XGUN GUN gun_late VDD VSS edge_delay up={g_gun_fall} down={g_gun_rise}
XPUN PUN pun_late VDD VSS edge_delay up={g_pun_fall} down={g_pun_rise}
XGLN GLN gln_late VDD VSS edge_delay up={g_gln_fall} down={g_gln_rise}
BG G VSS V = (time < {g_low_from}) ? v(VDD, VSS) * (1 - v(gun_late)/v(VDD) * (1 - (1 - v(pun_late)/v(VDD)) * (1 - v(gln_late)/v(VDD)))) : 0
.ends

.subckt sky130_bl_sc_t16__black_oai_2 GUN PUN GLN PLN G P VDD VSS
XGUN GUN gun_late VDD VSS edge_delay up={g_gun_fall} down={g_gun_rise}
XPUN PUN pun_late VDD VSS edge_delay up={g_pun_fall} down={g_pun_rise}
XGLN GLN gln_late VDD VSS edge_delay up={g_gln_fall} down={g_gln_rise}
BG G VSS V = (time < {g_low_from}) ? v(VDD, VSS) * (1 - v(gun_late)/v(VDD) * (1 - (1 - v(pun_late)/v(VDD)) * (1 - v(gln_late)/v(VDD)))) : 0
XPPUN PUN pun_p_late VDD VSS edge_delay up={p_pun_fall} down={p_pun_rise}
XPPLN PLN pln_p_late VDD VSS edge_delay up={p_pln_fall} down={p_pln_rise}
BP P VSS V = (time < {p_low_from}) ? v(VDD, VSS) * (1 - v(pun_p_late)/v(VDD)) * (1 - v(pln_p_late)/v(VDD)) : 0
.ends

* The master follows D while CLK is below a fifth of the supply and the
* slave follows the output while CLK is above four fifths. In between, the
* output blends the two linearly in CLK, so a new level passes half the
* supply exactly when CLK does and edge_delay shifts it by the clock-to-Q
* delay. From q_low_from (q_high_from) on, Q is held low (high).
.subckt sky130_bl_sc_t16__dff_tspc_2 D CLK Q VDD VSS
BPHASE phase VSS V = v(CLK, VSS) / v(VDD, VSS)
BMASTER VSS master I = (v(phase) < 0.2) ? (v(D, VSS) - v(master, VSS)) / 1k : 0
CMASTER master VSS 1f
RMASTER master VSS 1e12
BSLAVE VSS slave I = (v(phase) > 0.8) ? (v(blend, VSS) - v(slave, VSS)) / 1k : 0
CSLAVE slave VSS 1f
RSLAVE slave VSS 1e12
BBLEND blend VSS V = min(1, max(0, 2*v(phase) - 0.5)) * v(master, VSS) + (1 - min(1, max(0, 2*v(phase) - 0.5))) * v(slave, VSS)
XQ blend q_late VDD VSS edge_delay up={q_clk_rise} down={q_clk_fall}
BQ Q VSS V = (time >= {q_high_from}) ? v(VDD, VSS) : (time >= {q_low_from}) ? 0 : v(q_late)
.ends

* An inverter passes half the supply exactly when its delayed input does, so
* up is its fall delay and down its rise delay. A buffer follows its delayed
* input, so up is its rise delay. From CELL_low_from on, the output is held
* low.
.subckt sky130_bl_sc_t16__inv_1 A Y VDD VSS
XA A a_late VDD VSS edge_delay up={inv_1_fall} down={inv_1_rise}
BY Y VSS V = (time < {inv_1_low_from}) ? v(VDD, VSS) - v(a_late) : 0
.ends

.subckt sky130_bl_sc_t16__inv_2 A Y VDD VSS
XA A a_late VDD VSS edge_delay up={inv_2_fall} down={inv_2_rise}
BY Y VSS V = (time < {inv_2_low_from}) ? v(VDD, VSS) - v(a_late) : 0
.ends

.subckt sky130_bl_sc_t16__buf_4 A X VDD VSS
XA A a_late VDD VSS edge_delay up={buf_4_rise} down={buf_4_fall}
BX X VSS V = (time < {buf_4_low_from}) ? v(a_late) : 0
.ends

.subckt sky130_bl_sc_t16__buf_8 A X VDD VSS
XA A a_late VDD VSS edge_delay up={buf_8_rise} down={buf_8_fall}
BX X VSS V = (time < {buf_8_low_from}) ? v(a_late) : 0
.ends
