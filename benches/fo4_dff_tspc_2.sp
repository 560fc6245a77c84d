* FO4 clock-to-output delay of sky130_bl_sc_t16__dff_tspc_2

.csparam half={vdd/2}

VDD vdd 0 {vdd}
* CLK rises at 1, 3 and 5 ns. D moves 0.5 ns after each rising edge, so the
* three edges store 0, 1 and 0, with D settled at least 1 ns before each.
VCLK clk_ideal 0 PULSE(0 {vdd} 1n 50p 50p 1n 2n)
VD d_ideal 0 PULSE(0 {vdd} 1.5n 50p 50p 2n 4n)

* inputs shaped by two stages of inv_4
XCLK1 clk_ideal clk_mid vdd 0 sky130_bl_sc_t16__inv_4
XCLK2 clk_mid clk vdd 0 sky130_bl_sc_t16__inv_4
XD1 d_ideal d_mid vdd 0 sky130_bl_sc_t16__inv_4
XD2 d_mid d vdd 0 sky130_bl_sc_t16__inv_4

XDUT d clk q vdd 0 sky130_bl_sc_t16__dff_tspc_2

* Two inv_4 inputs stand for the four inv_2 of an x2 cell's FO4 (same gate
* area), and each drives two more inv_4 for its Miller charge.
XL1 q l1 vdd 0 sky130_bl_sc_t16__inv_4
XL2 q l2 vdd 0 sky130_bl_sc_t16__inv_4
XM1 l1 m1 vdd 0 sky130_bl_sc_t16__inv_4
XM2 l1 m2 vdd 0 sky130_bl_sc_t16__inv_4
XM3 l2 m3 vdd 0 sky130_bl_sc_t16__inv_4
XM4 l2 m4 vdd 0 sky130_bl_sc_t16__inv_4

.control
set num_threads=1
tran 1p 6n

* CLOCK EDGES
* The power-up state of Q is unknown, so each output edge is searched from
* its own clock edge on, and must come before the next one.
let clk_second = 0
let clk_third = 0
meas tran clk_second when v(clk)=$&half rise=2
meas tran clk_third when v(clk)=$&half rise=3
if (clk_second <= 0) | (clk_third <= clk_second)
  echo Error: CLK does not rise three times
  quit 1
end

* OUTPUT EDGES
* ngspice leaves a failed measure unset and exits 0, so the zero set here
* is caught below and the run ends with an error
let q_up = 0
let q_down = 0
meas tran q_up when v(q)=$&half rise=1 td=$&clk_second
meas tran q_down when v(q)=$&half fall=1 td=$&clk_third
if (q_up <= clk_second) | (q_up >= clk_third) | (q_down <= clk_third)
  echo Error: Q found no crossing after its clock edge
  quit 1
end

let rise = q_up - clk_second
let fall = q_down - clk_third
let clk_q_rise_ps = rise * 1e12
let clk_q_fall_ps = fall * 1e12
let faster = rise
if fall < rise
  let faster = fall
end
let skew_pct = 100 * abs(rise - fall) / faster

echo clk_q_rise_ps = $&clk_q_rise_ps
echo clk_q_fall_ps = $&clk_q_fall_ps
echo skew_pct = $&skew_pct
.endc
.end
