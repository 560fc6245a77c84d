* FO4 rise and fall delay of sky130_bl_sc_t16__black_aoi_2 over its arcs

.param lo_gu=0 hi_gu=1 lo_pu=0 hi_pu=0 lo_gl=0 hi_gl=0 lo_pl=0 hi_pl=0
.csparam half={vdd/2}

VDD vdd 0 {vdd}
VGU gu_ideal 0 PULSE({vdd*lo_gu} {vdd*hi_gu} 0.2n 50p 50p 1n 2n)
VPU pu_ideal 0 PULSE({vdd*lo_pu} {vdd*hi_pu} 0.2n 50p 50p 1n 2n)
VGL gl_ideal 0 PULSE({vdd*lo_gl} {vdd*hi_gl} 0.2n 50p 50p 1n 2n)
VPL pl_ideal 0 PULSE({vdd*lo_pl} {vdd*hi_pl} 0.2n 50p 50p 1n 2n)

* inputs shaped by two stages of inv_4
XGU1 gu_ideal gu_mid vdd 0 sky130_bl_sc_t16__inv_4
XGU2 gu_mid gu vdd 0 sky130_bl_sc_t16__inv_4
XPU1 pu_ideal pu_mid vdd 0 sky130_bl_sc_t16__inv_4
XPU2 pu_mid pu vdd 0 sky130_bl_sc_t16__inv_4
XGL1 gl_ideal gl_mid vdd 0 sky130_bl_sc_t16__inv_4
XGL2 gl_mid gl vdd 0 sky130_bl_sc_t16__inv_4
XPL1 pl_ideal pl_mid vdd 0 sky130_bl_sc_t16__inv_4
XPL2 pl_mid pl vdd 0 sky130_bl_sc_t16__inv_4

XDUT gu pu gl pl gn pn vdd 0 sky130_bl_sc_t16__black_aoi_2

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

.control
set num_threads=1

* ARCS: levels of GU PU GL PL, 2 for the input that toggles, then the
* output (0 for GN, 1 for PN). Inputs that cannot reach the output are low.
compose gu_gn_pu0_gl0 values 2 0 0 0 0
compose gu_gn_pu0_gl1 values 2 0 1 0 0
compose gu_gn_pu1_gl0 values 2 1 0 0 0
compose pu_gn_gu0_gl1 values 0 2 1 0 0
compose gl_gn_gu0_pu1 values 0 1 2 0 0
compose pu_pn_pl1 values 0 2 0 1 1
compose pl_pn_pu1 values 0 1 0 2 1

let skew_pct = 0
foreach arc gu_gn_pu0_gl0 gu_gn_pu0_gl1 gu_gn_pu1_gl0 pu_gn_gu0_gl1 gl_gn_gu0_pu1 pu_pn_pl1 pl_pn_pu1
  let state = $arc
  let index = 0
  foreach pin gu pu gl pl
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
  let arc_in = v(gu)*toggled[0] + v(pu)*toggled[1] + v(gl)*toggled[2] + v(pl)*toggled[3]
  let arc_out = v(gn)*(state[4] eq 0) + v(pn)*(state[4] eq 1)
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
