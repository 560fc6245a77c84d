* sky130_bl_sc_t16__inv_1 at tt, logical-effort sweep written by study/sweep.tcl
.lib "/kit/sky130.lib.spice" tt
.include "/cells/sky130_bl_sc_t16__inv_1.spice"
.temp 25
.option method=gear

VDD vdd 0 1.80
va a 0 PULSE(0 0 0 1n 1n 1 2)
XDUT a y vdd 0 sky130_bl_sc_t16__inv_1

XLOAD1 l1_a l1_y vdd 0 sky130_bl_sc_t16__inv_1
rout_1_a_y l1_a y 1e+12
rside_1_a l1_a a 1e+12
rrest_1_a l1_a 0 1

XLOAD2 l2_a l2_y vdd 0 sky130_bl_sc_t16__inv_1
rout_2_a_y l2_a y 1e+12
rside_2_a l2_a a 1e+12
rrest_2_a l2_a 0 1

XLOAD3 l3_a l3_y vdd 0 sky130_bl_sc_t16__inv_1
rout_3_a_y l3_a y 1e+12
rside_3_a l3_a a 1e+12
rrest_3_a l3_a 0 1

.save v(a) v(y)

.control
set num_threads=1
let slew = 1e-10
let load = 1e-13
let tstop = 2e-11 + slew + 3e-10 + 12.5e3 * load
let tmax = 5e-13 + 40 * load + slew / 1000
let tend = tstop - 1e-13

* ARC 1, A fall to Y rise
alter rout_1_a_y = 1e+12
alter rside_1_a = 1e+12
alter rrest_1_a = 1
alter rout_2_a_y = 1e+12
alter rside_2_a = 1e+12
alter rrest_2_a = 1
alter rout_3_a_y = 1e+12
alter rside_3_a = 1e+12
alter rrest_3_a = 1
alter @va[pulse] = [ 1.8 0 2e-11 $&slew $&slew 1 2 ]
alter rrest_1_a = 1e+12
alter rout_1_a_y = 1
tran $&tmax $&tstop 0 $&tmax
let tin = 0
let tout = 0
let vend = 0
meas tran tin when v(a)=0.9 fall=1
meas tran tout when v(y)=0.9 rise=1
meas tran vend find v(y) at=$&tend
echo SWEEP delay 1 rise 1 $&tin $&tout $&vend
destroy all
alter rrest_2_a = 1e+12
alter rout_2_a_y = 1
tran $&tmax $&tstop 0 $&tmax
let tin = 0
let tout = 0
let vend = 0
meas tran tin when v(a)=0.9 fall=1
meas tran tout when v(y)=0.9 rise=1
meas tran vend find v(y) at=$&tend
echo SWEEP delay 1 rise 2 $&tin $&tout $&vend
destroy all
alter rrest_3_a = 1e+12
alter rout_3_a_y = 1
tran $&tmax $&tstop 0 $&tmax
let tin = 0
let tout = 0
let vend = 0
meas tran tin when v(a)=0.9 fall=1
meas tran tout when v(y)=0.9 rise=1
meas tran vend find v(y) at=$&tend
echo SWEEP delay 1 rise 3 $&tin $&tout $&vend
destroy all

* ARC 1, A rise to Y fall
alter rout_1_a_y = 1e+12
alter rside_1_a = 1e+12
alter rrest_1_a = 1
alter rout_2_a_y = 1e+12
alter rside_2_a = 1e+12
alter rrest_2_a = 1
alter rout_3_a_y = 1e+12
alter rside_3_a = 1e+12
alter rrest_3_a = 1
alter @va[pulse] = [ 0 1.8 2e-11 $&slew $&slew 1 2 ]
alter rrest_1_a = 1e+12
alter rout_1_a_y = 1
tran $&tmax $&tstop 0 $&tmax
let tin = 0
let tout = 0
let vend = 1.8
meas tran tin when v(a)=0.9 rise=1
meas tran tout when v(y)=0.9 fall=1
meas tran vend find v(y) at=$&tend
echo SWEEP delay 1 fall 1 $&tin $&tout $&vend
destroy all
alter rrest_2_a = 1e+12
alter rout_2_a_y = 1
tran $&tmax $&tstop 0 $&tmax
let tin = 0
let tout = 0
let vend = 1.8
meas tran tin when v(a)=0.9 rise=1
meas tran tout when v(y)=0.9 fall=1
meas tran vend find v(y) at=$&tend
echo SWEEP delay 1 fall 2 $&tin $&tout $&vend
destroy all
alter rrest_3_a = 1e+12
alter rout_3_a_y = 1
tran $&tmax $&tstop 0 $&tmax
let tin = 0
let tout = 0
let vend = 1.8
meas tran tin when v(a)=0.9 rise=1
meas tran tout when v(y)=0.9 fall=1
meas tran vend find v(y) at=$&tend
echo SWEEP delay 1 fall 3 $&tin $&tout $&vend
destroy all

echo SWEEP done
.endc
.end
