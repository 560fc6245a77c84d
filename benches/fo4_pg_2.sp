* FO4 rise and fall delay of sky130_bl_sc_t16__pg_2 over its arcs

.param lo_a=0 hi_a=1 lo_b=0 hi_b=0
.csparam half={vdd/2}
.csparam rail={vdd}

VDD vdd 0 {vdd}
VA a_ideal 0 PULSE({vdd*lo_a} {vdd*hi_a} 0.2n 50p 50p 1n 2n)
VB b_ideal 0 PULSE({vdd*lo_b} {vdd*hi_b} 0.2n 50p 50p 1n 2n)

* inputs shaped by two stages of inv_4
XA1 a_ideal a_mid vdd 0 sky130_bl_sc_t16__inv_4
XA2 a_mid a vdd 0 sky130_bl_sc_t16__inv_4
XB1 b_ideal b_mid vdd 0 sky130_bl_sc_t16__inv_4
XB2 b_mid b vdd 0 sky130_bl_sc_t16__inv_4

XDUT a b gn pn h vdd 0 sky130_bl_sc_t16__pg_2

* Two inv_4 inputs stand for the four inv_2 of an x2 cell's FO4 (same gate
* area), and each drives two more inv_4 for its Miller charge.
XGNL1 gn gl1 vdd 0 sky130_bl_sc_t16__inv_4
XGNL2 gn gl2 vdd 0 sky130_bl_sc_t16__inv_4
XGNM1 gl1 gm1 vdd 0 sky130_bl_sc_t16__inv_4
XGNM2 gl1 gm2 vdd 0 sky130_bl_sc_t16__inv_4
XGNM3 gl2 gm3 vdd 0 sky130_bl_sc_t16__inv_4
XGNM4 gl2 gm4 vdd 0 sky130_bl_sc_t16__inv_4
XPNL1 pn pl1 vdd 0 sky130_bl_sc_t16__inv_4
XPNL2 pn pl2 vdd 0 sky130_bl_sc_t16__inv_4
XPNM1 pl1 pm1 vdd 0 sky130_bl_sc_t16__inv_4
XPNM2 pl1 pm2 vdd 0 sky130_bl_sc_t16__inv_4
XPNM3 pl2 pm3 vdd 0 sky130_bl_sc_t16__inv_4
XPNM4 pl2 pm4 vdd 0 sky130_bl_sc_t16__inv_4
XHL1 h hl1 vdd 0 sky130_bl_sc_t16__inv_4
XHL2 h hl2 vdd 0 sky130_bl_sc_t16__inv_4
XHM1 hl1 hm1 vdd 0 sky130_bl_sc_t16__inv_4
XHM2 hl1 hm2 vdd 0 sky130_bl_sc_t16__inv_4
XHM3 hl2 hm3 vdd 0 sky130_bl_sc_t16__inv_4
XHM4 hl2 hm4 vdd 0 sky130_bl_sc_t16__inv_4

.control
set num_threads=1

* ARCS: levels of A B, 2 for the input that toggles, then the output (0 for
* GN, 1 for PN, 2 for H), then 1 where the output follows the input and 0
* where it inverts
compose a_gn_b1 values 2 1 0 0
compose b_gn_a1 values 1 2 0 0
compose a_pn_b0 values 2 0 1 0
compose b_pn_a0 values 0 2 1 0
compose a_h_b0 values 2 0 2 1
compose a_h_b1 values 2 1 2 0
compose b_h_a0 values 0 2 2 1
compose b_h_a1 values 1 2 2 0

let skew_pct = 0
foreach arc a_gn_b1 b_gn_a1 a_pn_b0 b_pn_a0 a_h_b0 a_h_b1 b_h_a0 b_h_a1
  let state = $arc
  let index = 0
  foreach pin a b
    let level = state[index]
    let lo = level eq 1
    let hi = level ge 1
    alterparam lo_$pin = $&lo
    alterparam hi_$pin = $&hi
    let index = index + 1
  end
  reset
  tran 1p 2.2n

  let toggled = state eq 2
  let arc_in = v(a)*toggled[0] + v(b)*toggled[1]
  let arc_out = v(gn)*(state[2] eq 0) + v(pn)*(state[2] eq 1) + v(h)*(state[2] eq 2)
  * Where the output follows its input, the input is mirrored about half the
  * supply, so that each edge is timed from the input edge that makes it
  let follows = state[3]
  let arc_trig = arc_in + follows * (rail - 2 * arc_in)
  * ngspice leaves a failed measure unset and exits 0, so the zero set here
  * is caught below and the run ends with an error
  let fall = 0
  let rise = 0
  meas tran fall trig arc_trig val=$&half rise=1 targ arc_out val=$&half fall=1
  meas tran rise trig arc_trig val=$&half fall=1 targ arc_out val=$&half rise=1
  if (fall <= 0) | (rise <= 0)
    echo Error: arc $arc found no output crossing
    quit 1
  end

  let fall_ps = fall * 1e12
  let rise_ps = rise * 1e12
  echo -n $arc
  echo _fall_ps = $&fall_ps
  echo -n $arc
  echo _rise_ps = $&rise_ps

  let faster = rise
  if fall < rise
    let faster = fall
  end
  let arc_skew = 100 * abs(rise - fall) / faster
  if arc_skew > skew_pct
    let skew_pct = arc_skew
  end
end

echo skew_pct = $&skew_pct
.endc
.end
