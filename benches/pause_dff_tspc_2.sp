* Clock-pause retention of sky130_bl_sc_t16__dff_tspc_2

.param level=1 stop_high=1
.csparam half={vdd/2}

VDD vdd 0 {vdd}
* CLK toggles every ns and its last edge, at 5 ns, leaves it high
* (stop_high=1) or low (stop_high=0), after two rising edges that store the
* level. D then moves to the other level, the worse one for retention,
* because with the clock high it leaves only an off clocked device between
* the floating X or Y and the opposite rail.
VD d_ideal 0 PWL(0 {vdd*level} 5.5n {vdd*level} 5.55n {vdd*(1-level)})
VCLK clk_ideal 0 PWL(0 {vdd*(1-stop_high)} 1n {vdd*(1-stop_high)} 1.05n {vdd*stop_high}
+ 2n {vdd*stop_high} 2.05n {vdd*(1-stop_high)} 3n {vdd*(1-stop_high)} 3.05n {vdd*stop_high}
+ 4n {vdd*stop_high} 4.05n {vdd*(1-stop_high)} 5n {vdd*(1-stop_high)} 5.05n {vdd*stop_high})

* inputs shaped by two stages of inv_4
XCLK1 clk_ideal clk_mid vdd 0 sky130_bl_sc_t16__inv_4
XCLK2 clk_mid clk vdd 0 sky130_bl_sc_t16__inv_4
XD1 d_ideal d_mid vdd 0 sky130_bl_sc_t16__inv_4
XD2 d_mid d vdd 0 sky130_bl_sc_t16__inv_4

XDUT d clk q vdd 0 sky130_bl_sc_t16__dff_tspc_2

* FO4 load as in fo4_dff_tspc_2
XL1 q l1 vdd 0 sky130_bl_sc_t16__inv_4
XL2 q l2 vdd 0 sky130_bl_sc_t16__inv_4
XM1 l1 m1 vdd 0 sky130_bl_sc_t16__inv_4
XM2 l1 m2 vdd 0 sky130_bl_sc_t16__inv_4
XM3 l2 m3 vdd 0 sky130_bl_sc_t16__inv_4
XM4 l2 m4 vdd 0 sky130_bl_sc_t16__inv_4

.control
set num_threads=1

* CASES: stored level, then 1 for the clock stopped high or 0 for low
compose hold0_clk_high values 0 1
compose hold1_clk_high values 1 1
compose hold0_clk_low values 0 0
compose hold1_clk_low values 1 0

* The pause is searched for from the last clock edge over this window.
* A case whose Q never crosses prints the window as NAME_window_ns, which
* is a lower bound of its pause, and pause_ns takes that bound.
let window = 2u
let pause_ns = window * 1e9

foreach case hold0_clk_high hold1_clk_high hold0_clk_low hold1_clk_low
  let state = $case
  let stored = state[0]
  let stop_high = state[1]
  alterparam level = $&stored
  alterparam stop_high = $&stop_high
  reset
  tran 1n 2.01u

  * CLOCK STOP
  let stop = 0
  meas tran stop when v(clk)=$&half cross=last
  let rail = 2 * half
  let held = -1
  if stop > 0
    meas tran held find v(q) at=$&stop
  end
  if (stop < 4n) | (stop > 6n) | (abs(held - stored * rail) > 0.1 * rail)
    echo Error: case $case does not hold Q at its level at the clock stop
    quit 1
  end

  * FLIP
  * Q's margin toward the stored side, lifted out of the search outside
  * the window. A negative least margin means Q crossed, and only then is
  * the crossing measured, so no measure can fail on a case that holds.
  let margin = (v(q) - half) * (2 * stored - 1)
  let margin = margin + rail * ((time lt stop) + (time gt stop + window))
  let least = vecmin(margin)
  if least < 0
    let flip = 0
    meas tran flip when v(q)=$&half cross=1 td=$&stop
    let pause = flip - stop
    if (flip <= 0) | (pause <= 0) | (pause > window)
      echo Error: case $case measured no crossing where Q crossed
      quit 1
    end
    let case_ns = pause * 1e9
    echo -n $case
    echo _pause_ns = $&case_ns
  else
    let case_ns = window * 1e9
    echo -n $case
    echo _window_ns = $&case_ns
  end
  if case_ns < pause_ns
    let pause_ns = case_ns
  end
end

echo pause_ns = $&pause_ns
.endc
.end
