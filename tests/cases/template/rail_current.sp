rail current of a row packed with inv_4, from one inv_4 stage at tt

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../cells/inv/sky130_bl_sc_t16__inv_4.spice
.temp 25

.param supply = 1.8
.param clock = 1e9

* SUPPLIES
* The stage under test has a supply of its own, so its current is read alone.
Vvss vss 0 0
Vvdd vdd 0 {supply}
Vstage vdd_stage 0 {supply}

* STIMULUS
* The input toggles once in every clock cycle, an activity of 0.5.
Vin in 0 pulse(0 {supply} 0.2n 50p 50p {1/clock - 50p} {2/clock})
Xdriver in a vdd vss sky130_bl_sc_t16__inv_4

* STAGE AND FANOUT OF FOUR
Xstage a y vdd_stage vss sky130_bl_sc_t16__inv_4
Xload1 y z1 vdd vss sky130_bl_sc_t16__inv_4
Xload2 y z2 vdd vss sky130_bl_sc_t16__inv_4
Xload3 y z3 vdd vss sky130_bl_sc_t16__inv_4
Xload4 y z4 vdd vss sky130_bl_sc_t16__inv_4

.tran 1p 6n

.control
run

* MEASURES
* Two whole input periods after the first. Each result is checked, because
* ngspice carries on when a measure finds nothing, and a miss ends with exit 1.
let charge = 1
let delay_fall = -1
let delay_rise = -1
meas tran charge integ i(vstage) from=2n to=6n
meas tran delay_fall trig v(a) val=0.9 rise=2 targ v(y) val=0.9 fall=2
meas tran delay_rise trig v(a) val=0.9 fall=2 targ v(y) val=0.9 rise=2
if charge >= 0
  echo "error: no supply charge measured"
  quit 1
end
if delay_fall <= 0
  echo "error: no falling output edge"
  quit 1
end
if delay_rise <= 0
  echo "error: no rising output edge"
  quit 1
end

* ROW AND RAIL
* Met1 limits are the technology LEF's (LAYER met1 of sky130_fd_sc_hd.tlef in
* the sky130hd platform): DCCURRENTDENSITY AVERAGE 2.8 mA/um, RPERSQ 0.125.
let vdd_volts = 1.8
let cell_width = 2.30
let rail_width = 1.10
let feed_length = 13.6
let rows_per_rail = 2
let met1_limit = 2.8e-3
let met1_sheet = 0.125

let fall_ps = delay_fall * 1e12
let rise_ps = delay_rise * 1e12
let energy_fj = -charge * vdd_volts / 2 * 1e15
let cell_ua = -charge / 4e-9 * 1e6
let row_ua_per_um = cell_ua / cell_width
let rail_ma = rows_per_rail * row_ua_per_um * feed_length * 1e-3
let limit_ma = met1_limit * rail_width * 1e3
let margin = limit_ma / rail_ma
let drop_mv = met1_sheet / rail_width * rows_per_rail * row_ua_per_um * 1e-6 * feed_length * feed_length / 2 * 1e3

echo "fall_ps = $&fall_ps"
echo "rise_ps = $&rise_ps"
echo "energy_fj = $&energy_fj"
echo "cell_ua = $&cell_ua"
echo "row_ua_per_um = $&row_ua_per_um"
echo "rail_ma = $&rail_ma"
echo "limit_ma = $&limit_ma"
echo "margin = $&margin"
echo "drop_mv = $&drop_mv"
quit 0
.endc

.end
