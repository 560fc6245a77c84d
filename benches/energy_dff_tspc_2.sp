* Energy per clock cycle of sky130_bl_sc_t16__dff_tspc_2

.param data=0 toggle=0
.csparam half={vdd/2}

* The flop has a supply of its own, so its charge is read apart from the
* drivers' and the load's
VDD vdd 0 {vdd}
VDUT vdut 0 {vdd}

* CLK rises every 2 ns from 1 ns on. D holds the level data, or with
* toggle=1 moves 0.5 ns after each rising edge, so Q moves on every edge.
VCLK clk_ideal 0 PULSE(0 {vdd} 1n 50p 50p 950p 2n)
VD d_ideal 0 PULSE({vdd*data} {vdd*(data + toggle*(1 - 2*data))} 1.5n 50p 50p 1.95n 4n)

* inputs shaped by two stages of inv_4
XCLK1 clk_ideal clk_mid vdd 0 sky130_bl_sc_t16__inv_4
XCLK2 clk_mid clk vdd 0 sky130_bl_sc_t16__inv_4
XD1 d_ideal d_mid vdd 0 sky130_bl_sc_t16__inv_4
XD2 d_mid d vdd 0 sky130_bl_sc_t16__inv_4

XDUT d clk q vdut 0 sky130_bl_sc_t16__dff_tspc_2

* FO4 load as in fo4_dff_tspc_2
XL1 q l1 vdd 0 sky130_bl_sc_t16__inv_4
XL2 q l2 vdd 0 sky130_bl_sc_t16__inv_4
XM1 l1 m1 vdd 0 sky130_bl_sc_t16__inv_4
XM2 l1 m2 vdd 0 sky130_bl_sc_t16__inv_4
XM3 l2 m3 vdd 0 sky130_bl_sc_t16__inv_4
XM4 l2 m4 vdd 0 sky130_bl_sc_t16__inv_4

.control
set num_threads=1

* CASES: level of D, then 1 where D moves every cycle
compose toggling values 0 1
compose steady0 values 0 0
compose steady1 values 1 0

* The first four cycles settle the power-up state, and the next eight whole
* periods are counted, from 9 ns, just ahead of a rising clock edge.
let period = 2n
let first = 9n
let last = first + 8 * period

foreach case toggling steady0 steady1
  let state = $case
  let level = state[0]
  let moves = state[1]
  alterparam data = $&level
  alterparam toggle = $&moves
  reset
  tran 1p 27n

  * Q AFTER THE LAST TWO COUNTED EDGES
  let rail = 2 * half
  let late = last - 0.2n
  let early = late - period
  meas tran q_late find v(q) at=$&late
  meas tran q_early find v(q) at=$&early
  if moves > 0
    if abs(q_late - q_early) < 0.8 * rail
      echo Error: case $case does not move Q on every edge
      quit 1
    end
  else
    if (abs(q_late - level * rail) > 0.1 * rail) | (abs(q_early - level * rail) > 0.1 * rail)
      echo Error: case $case does not hold Q at the level of D
      quit 1
    end
  end

  * ENERGY
  meas tran charge integ i(VDUT) from=$&first to=$&last
  let energy_fj = -1e15 * rail * charge / 8
  echo -n $case
  echo _fj = $&energy_fj
end
.endc
.end
