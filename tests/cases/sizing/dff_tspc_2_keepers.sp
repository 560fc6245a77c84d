* Keeper write margins and evaluation droop of the dff_tspc_2 schematic
* CORNER, SUPPLY, TEMP and ROOT (the project's root) are replaced before the
* run, for example
* sed 's/CORNER/ff/; s/SUPPLY/1.95/; s/TEMP/-40/; s|ROOT|'$PWD'|' tests/cases/sizing/dff_tspc_2_keepers.sp > run.sp
* ngspice -b run.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include ROOT/cells/dff_tspc/sky130_bl_sc_t16__dff_tspc_2.spice
.param supply=SUPPLY ramp=1.2n period=10n
.temp TEMP

VDD vdd 0 {supply}
VON on 0 {supply}
VOFF off 0 0

* DC FIGHTS
* Each writer and each keeper alone, every gate of its path fully on and its
* node held at half the supply. In the cell the two are never on together
* outside a clock or data edge, so this ratio bounds the fight from below.
VXW xw 0 {supply/2}
XP1 xa off vdd vdd sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
XP2 xw off xa vdd sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
VXK xk 0 {supply/2}
XK1 xk on xf 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK2 xf on 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.0

VYW yw 0 {supply/2}
XP4 yw off vdd vdd sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
VYK yk 0 {supply/2}
XK3 yk on yf 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.6
XN6 yf on 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

VQW qw 0 {supply/2}
XP7 qw off vdd vdd sky130_fd_pr__pfet_01v8 w=2.16 l=0.15
VQK qk 0 {supply/2}
XK4 qk on qf 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.6
XN9 qf on 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* CAPTURES AT THE SLOWEST SLEW
* D = 0 1 0 0 1 1 0 at the rising edges 0 to 6, clock and data ramps of
* 1.2 ns, the slowest transition of the Liberty grid, loaded by two inv_4.
VCLK clk 0 PULSE(0 {supply} {period/2} {ramp} {ramp} {period/2 - ramp} {period})
VD d 0 PWL(0 0 11.5n 0 {11.5n+ramp} {supply} 21.5n {supply} {21.5n+ramp} 0
+ 41.5n 0 {41.5n+ramp} {supply} 61.5n {supply} {61.5n+ramp} 0)
XDUT d clk q vdd 0 sky130_bl_sc_t16__dff_tspc_2
XL1 q l1 vdd 0 sky130_bl_sc_t16__inv_4
XL2 q l2 vdd 0 sky130_bl_sc_t16__inv_4

.subckt sky130_bl_sc_t16__inv_4 A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 m=4
.ends

.control
set num_threads=1
op
let margin_x = -i(VXW) / i(VXK)
let margin_y = -i(VYW) / i(VYK)
let margin_qn = -i(VQW) / i(VQK)
echo margin_x = $&margin_x
echo margin_y = $&margin_y
echo margin_qn = $&margin_qn

tran 5p 72n
let rail = v(vdd)[0]

* X must stay high while Y evaluates after an edge that captures 0 (edges
* 0, 2, 3 and 6), against K1
let x_least = rail
foreach edge 0 2 3 6
  let from = $edge * 10n + 5n
  let to = from + 3n
  meas tran low min v(xdut.x) from=$&from to=$&to
  if low < x_least
    let x_least = low
  end
end
let x_share = x_least / rail
echo x_least_share = $&x_share

* Y must stay high while QN falls after an edge that captures 1 over a
* stored 0 (edges 1 and 4), against K3
let y_least = rail
foreach edge 1 4
  let from = $edge * 10n + 5n
  let to = from + 3n
  meas tran low min v(xdut.y) from=$&from to=$&to
  if low < y_least
    let y_least = low
  end
end
let y_share = y_least / rail
echo y_least_share = $&y_share

* Q after each edge, against the level captured, in share of the supply
let q_worst = 0
foreach edge 0 1 2 3 4 5 6
  let at = $edge * 10n + 5n + 4n
  meas tran level find v(q) at=$&at
  let error = level / rail
  if ($edge = 1) | ($edge = 4) | ($edge = 5)
    let error = 1 - error
  end
  if error > q_worst
    let q_worst = error
  end
end
echo q_worst_error_share = $&q_worst
.endc
.end
