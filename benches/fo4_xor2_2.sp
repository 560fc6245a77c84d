* FO4 rise and fall delay of sky130_bl_sc_t16__xor2_2 over its arcs

.param lo_h=0 hi_h=1 lo_c=0 hi_c=0
.csparam half={vdd/2}
.csparam rail={vdd}

VDD vdd 0 {vdd}
VH h_ideal 0 PULSE({vdd*lo_h} {vdd*hi_h} 0.2n 50p 50p 1n 2n)
VC c_ideal 0 PULSE({vdd*lo_c} {vdd*hi_c} 0.2n 50p 50p 1n 2n)

* inputs shaped by two stages of inv_4
XH1 h_ideal h_mid vdd 0 sky130_bl_sc_t16__inv_4
XH2 h_mid h vdd 0 sky130_bl_sc_t16__inv_4
XC1 c_ideal c_mid vdd 0 sky130_bl_sc_t16__inv_4
XC2 c_mid c vdd 0 sky130_bl_sc_t16__inv_4

XDUT h c s vdd 0 sky130_bl_sc_t16__xor2_2

* Two inv_4 inputs stand for the four inv_2 of an x2 cell's FO4 (same gate
* area), and each drives two more inv_4 for its Miller charge.
XL1 s l1 vdd 0 sky130_bl_sc_t16__inv_4
XL2 s l2 vdd 0 sky130_bl_sc_t16__inv_4
XM1 l1 m1 vdd 0 sky130_bl_sc_t16__inv_4
XM2 l1 m2 vdd 0 sky130_bl_sc_t16__inv_4
XM3 l2 m3 vdd 0 sky130_bl_sc_t16__inv_4
XM4 l2 m4 vdd 0 sky130_bl_sc_t16__inv_4

.control
set num_threads=1

* ARCS: levels of H C, 2 for the input that toggles, then 1 where S follows
* the input and 0 where it inverts
compose h_s_c0 values 2 0 1
compose h_s_c1 values 2 1 0
compose c_s_h0 values 0 2 1
compose c_s_h1 values 1 2 0

let skew_pct = 0
foreach arc h_s_c0 h_s_c1 c_s_h0 c_s_h1
  let state = $arc
  let index = 0
  foreach pin h c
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
  let arc_in = v(h)*toggled[0] + v(c)*toggled[1]
  * Where S follows its input, the input is mirrored about half the supply,
  * so that each edge is timed from the input edge that makes it
  let follows = state[2]
  let arc_trig = arc_in + follows * (rail - 2 * arc_in)
  * ngspice leaves a failed measure unset and exits 0, so the zero set here
  * is caught below and the run ends with an error
  let fall = 0
  let rise = 0
  meas tran fall trig arc_trig val=$&half rise=1 targ v(s) val=$&half fall=1
  meas tran rise trig arc_trig val=$&half fall=1 targ v(s) val=$&half rise=1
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
