* FO4 rise and fall delay of sky130_bl_sc_t16__black_oai_2 over its arcs

.param lo_gun=0 hi_gun=1 lo_pun=0 hi_pun=0 lo_gln=0 hi_gln=0 lo_pln=0 hi_pln=0
.csparam half={vdd/2}

VDD vdd 0 {vdd}
VGUN gun_ideal 0 PULSE({vdd*lo_gun} {vdd*hi_gun} 0.2n 50p 50p 1n 2n)
VPUN pun_ideal 0 PULSE({vdd*lo_pun} {vdd*hi_pun} 0.2n 50p 50p 1n 2n)
VGLN gln_ideal 0 PULSE({vdd*lo_gln} {vdd*hi_gln} 0.2n 50p 50p 1n 2n)
VPLN pln_ideal 0 PULSE({vdd*lo_pln} {vdd*hi_pln} 0.2n 50p 50p 1n 2n)

* inputs shaped by two stages of inv_4
XGUN1 gun_ideal gun_mid vdd 0 sky130_bl_sc_t16__inv_4
XGUN2 gun_mid gun vdd 0 sky130_bl_sc_t16__inv_4
XPUN1 pun_ideal pun_mid vdd 0 sky130_bl_sc_t16__inv_4
XPUN2 pun_mid pun vdd 0 sky130_bl_sc_t16__inv_4
XGLN1 gln_ideal gln_mid vdd 0 sky130_bl_sc_t16__inv_4
XGLN2 gln_mid gln vdd 0 sky130_bl_sc_t16__inv_4
XPLN1 pln_ideal pln_mid vdd 0 sky130_bl_sc_t16__inv_4
XPLN2 pln_mid pln vdd 0 sky130_bl_sc_t16__inv_4

XDUT gun pun gln pln g p vdd 0 sky130_bl_sc_t16__black_oai_2

* Two inv_4 inputs stand for the four inv_2 of an x2 cell's FO4 (same gate
* area), and each drives two more inv_4 for its Miller charge.
XGL1 g gl1 vdd 0 sky130_bl_sc_t16__inv_4
XGL2 g gl2 vdd 0 sky130_bl_sc_t16__inv_4
XGM1 gl1 gm1 vdd 0 sky130_bl_sc_t16__inv_4
XGM2 gl1 gm2 vdd 0 sky130_bl_sc_t16__inv_4
XGM3 gl2 gm3 vdd 0 sky130_bl_sc_t16__inv_4
XGM4 gl2 gm4 vdd 0 sky130_bl_sc_t16__inv_4
XPL1 p pl1 vdd 0 sky130_bl_sc_t16__inv_4
XPL2 p pl2 vdd 0 sky130_bl_sc_t16__inv_4
XPM1 pl1 pm1 vdd 0 sky130_bl_sc_t16__inv_4
XPM2 pl1 pm2 vdd 0 sky130_bl_sc_t16__inv_4
XPM3 pl2 pm3 vdd 0 sky130_bl_sc_t16__inv_4
XPM4 pl2 pm4 vdd 0 sky130_bl_sc_t16__inv_4

.control
set num_threads=1

* ARCS: levels of GUN PUN GLN PLN, 2 for the input that toggles, then the
* output (0 for G, 1 for P). Inputs that cannot reach the output are low,
* so G stays high through the P arcs. Every arc inverts.
compose gun_g_pun1_gln1 values 2 1 1 0 0
compose gun_g_pun1_gln0 values 2 1 0 0 0
compose gun_g_pun0_gln1 values 2 0 1 0 0
compose pun_g_gun1_gln0 values 1 2 0 0 0
compose gln_g_gun1_pun0 values 1 0 2 0 0
compose pun_p_pln0 values 0 2 0 0 1
compose pln_p_pun0 values 0 0 0 2 1

let skew_pct = 0
foreach arc gun_g_pun1_gln1 gun_g_pun1_gln0 gun_g_pun0_gln1 pun_g_gun1_gln0 gln_g_gun1_pun0 pun_p_pln0 pln_p_pun0
  let state = $arc
  let index = 0
  foreach pin gun pun gln pln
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
  let arc_in = v(gun)*toggled[0] + v(pun)*toggled[1] + v(gln)*toggled[2] + v(pln)*toggled[3]
  let arc_out = v(g)*(state[4] eq 0) + v(p)*(state[4] eq 1)
  * ngspice leaves a failed measure unset and exits 0, so the zero set here
  * is caught below and the run ends with an error
  let fall = 0
  let rise = 0
  meas tran fall trig arc_in val=$&half rise=1 targ arc_out val=$&half fall=1
  meas tran rise trig arc_in val=$&half fall=1 targ arc_out val=$&half rise=1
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
