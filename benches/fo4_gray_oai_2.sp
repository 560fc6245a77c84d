* FO4 rise and fall delay of sky130_bl_sc_t16__gray_oai_2 over its arcs

.param lo_gun=0 hi_gun=1 lo_pun=0 hi_pun=0 lo_gln=0 hi_gln=0
.csparam half={vdd/2}

VDD vdd 0 {vdd}
VGUN gun_ideal 0 PULSE({vdd*lo_gun} {vdd*hi_gun} 0.2n 50p 50p 1n 2n)
VPUN pun_ideal 0 PULSE({vdd*lo_pun} {vdd*hi_pun} 0.2n 50p 50p 1n 2n)
VGLN gln_ideal 0 PULSE({vdd*lo_gln} {vdd*hi_gln} 0.2n 50p 50p 1n 2n)

* inputs shaped by two stages of inv_4
XGUN1 gun_ideal gun_mid vdd 0 sky130_bl_sc_t16__inv_4
XGUN2 gun_mid gun vdd 0 sky130_bl_sc_t16__inv_4
XPUN1 pun_ideal pun_mid vdd 0 sky130_bl_sc_t16__inv_4
XPUN2 pun_mid pun vdd 0 sky130_bl_sc_t16__inv_4
XGLN1 gln_ideal gln_mid vdd 0 sky130_bl_sc_t16__inv_4
XGLN2 gln_mid gln vdd 0 sky130_bl_sc_t16__inv_4

XDUT gun pun gln g vdd 0 sky130_bl_sc_t16__gray_oai_2

* Two inv_4 inputs stand for the four inv_2 of an x2 cell's FO4 (same gate
* area), and each drives two more inv_4 for its Miller charge.
XL1 g l1 vdd 0 sky130_bl_sc_t16__inv_4
XL2 g l2 vdd 0 sky130_bl_sc_t16__inv_4
XM1 l1 m1 vdd 0 sky130_bl_sc_t16__inv_4
XM2 l1 m2 vdd 0 sky130_bl_sc_t16__inv_4
XM3 l2 m3 vdd 0 sky130_bl_sc_t16__inv_4
XM4 l2 m4 vdd 0 sky130_bl_sc_t16__inv_4

.control
set num_threads=1

* ARCS: levels of GUN PUN GLN, 2 for the input that toggles. Every arc
* inverts, so a rising input gives the falling output.
compose gun_g_pun1_gln1 values 2 1 1
compose gun_g_pun1_gln0 values 2 1 0
compose gun_g_pun0_gln1 values 2 0 1
compose pun_g_gun1_gln0 values 1 2 0
compose gln_g_gun1_pun0 values 1 0 2

let skew_pct = 0
foreach arc gun_g_pun1_gln1 gun_g_pun1_gln0 gun_g_pun0_gln1 pun_g_gun1_gln0 gln_g_gun1_pun0
  let state = $arc
  let index = 0
  foreach pin gun pun gln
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
  let arc_in = v(gun)*toggled[0] + v(pun)*toggled[1] + v(gln)*toggled[2]
  * ngspice leaves a failed measure unset and exits 0, so the zero set here
  * is caught below and the run ends with an error
  let fall = 0
  let rise = 0
  meas tran fall trig arc_in val=$&half rise=1 targ v(g) val=$&half fall=1
  meas tran rise trig arc_in val=$&half fall=1 targ v(g) val=$&half rise=1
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
