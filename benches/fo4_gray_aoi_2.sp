* FO4 rise and fall delay of sky130_bl_sc_t16__gray_aoi_2 over its arcs

.param lo_gu=0 hi_gu=1 lo_pu=0 hi_pu=0 lo_gl=0 hi_gl=0
.csparam half={vdd/2}

VDD vdd 0 {vdd}
VGU gu_ideal 0 PULSE({vdd*lo_gu} {vdd*hi_gu} 0.2n 50p 50p 1n 2n)
VPU pu_ideal 0 PULSE({vdd*lo_pu} {vdd*hi_pu} 0.2n 50p 50p 1n 2n)
VGL gl_ideal 0 PULSE({vdd*lo_gl} {vdd*hi_gl} 0.2n 50p 50p 1n 2n)

* inputs shaped by two stages of inv_4
XGU1 gu_ideal gu_mid vdd 0 sky130_bl_sc_t16__inv_4
XGU2 gu_mid gu vdd 0 sky130_bl_sc_t16__inv_4
XPU1 pu_ideal pu_mid vdd 0 sky130_bl_sc_t16__inv_4
XPU2 pu_mid pu vdd 0 sky130_bl_sc_t16__inv_4
XGL1 gl_ideal gl_mid vdd 0 sky130_bl_sc_t16__inv_4
XGL2 gl_mid gl vdd 0 sky130_bl_sc_t16__inv_4

XDUT gu pu gl gn vdd 0 sky130_bl_sc_t16__gray_aoi_2

* Two inv_4 inputs stand for the four inv_2 of an x2 cell's FO4 (same gate
* area), and each drives two more inv_4 for its Miller charge.
XL1 gn l1 vdd 0 sky130_bl_sc_t16__inv_4
XL2 gn l2 vdd 0 sky130_bl_sc_t16__inv_4
XM1 l1 m1 vdd 0 sky130_bl_sc_t16__inv_4
XM2 l1 m2 vdd 0 sky130_bl_sc_t16__inv_4
XM3 l2 m3 vdd 0 sky130_bl_sc_t16__inv_4
XM4 l2 m4 vdd 0 sky130_bl_sc_t16__inv_4

.control
set num_threads=1

* ARCS: levels of GU PU GL, 2 for the input that toggles
compose gu_gn_pu0_gl0 values 2 0 0
compose gu_gn_pu0_gl1 values 2 0 1
compose gu_gn_pu1_gl0 values 2 1 0
compose pu_gn_gu0_gl1 values 0 2 1
compose gl_gn_gu0_pu1 values 0 1 2

let skew_pct = 0
foreach arc gu_gn_pu0_gl0 gu_gn_pu0_gl1 gu_gn_pu1_gl0 pu_gn_gu0_gl1 gl_gn_gu0_pu1
  let state = $arc
  let index = 0
  foreach pin gu pu gl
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
  let arc_in = v(gu)*toggled[0] + v(pu)*toggled[1] + v(gl)*toggled[2]
  * ngspice leaves a failed measure unset and exits 0, so the zero set here
  * is caught below and the run ends with an error
  let fall = 0
  let rise = 0
  meas tran fall trig arc_in val=$&half rise=1 targ v(gn) val=$&half fall=1
  meas tran rise trig arc_in val=$&half fall=1 targ v(gn) val=$&half rise=1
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
