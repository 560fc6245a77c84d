* FO4 rise and fall delay of sky130_bl_sc_t16__inv_4

VDD vdd 0 {vdd}
VIN in 0 PULSE(0 {vdd} 0.2n 50p 50p 1n 2n)

* input shaped by two stages of the same cell
X0 in a vdd 0 sky130_bl_sc_t16__inv_4
X1 a b vdd 0 sky130_bl_sc_t16__inv_4

XDUT b y vdd 0 sky130_bl_sc_t16__inv_4

* four loads, each loaded in turn for its Miller charge
XL1 y l1 vdd 0 sky130_bl_sc_t16__inv_4
XL2 y l2 vdd 0 sky130_bl_sc_t16__inv_4
XL3 y l3 vdd 0 sky130_bl_sc_t16__inv_4
XL4 y l4 vdd 0 sky130_bl_sc_t16__inv_4
XM1 l1 m1 vdd 0 sky130_bl_sc_t16__inv_4
XM2 l2 m2 vdd 0 sky130_bl_sc_t16__inv_4
XM3 l3 m3 vdd 0 sky130_bl_sc_t16__inv_4
XM4 l4 m4 vdd 0 sky130_bl_sc_t16__inv_4

.tran 1p 2.2n
.meas tran fall trig v(b) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran rise trig v(b) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
.meas tran fall_ps param='fall * 1e12'
.meas tran rise_ps param='rise * 1e12'
.meas tran skew_pct param='100 * abs(rise - fall) / min(rise, fall)'
.end
