* FO4 rise and fall delay of sky130_bl_sc_t16__buf_8

.csparam half={vdd/2}

VDD vdd 0 {vdd}
VIN in 0 PULSE(0 {vdd} 0.2n 50p 50p 1n 2n)

* input shaped by two stages of inv_2, the drive of the buffer's first stage
X0 in a vdd 0 sky130_bl_sc_t16__inv_2
X1 a b vdd 0 sky130_bl_sc_t16__inv_2

XDUT b y vdd 0 sky130_bl_sc_t16__buf_8

* four x8 loads, each two inv_4 in parallel and loaded in turn by two more
XL1A y l1 vdd 0 sky130_bl_sc_t16__inv_4
XL1B y l1 vdd 0 sky130_bl_sc_t16__inv_4
XL2A y l2 vdd 0 sky130_bl_sc_t16__inv_4
XL2B y l2 vdd 0 sky130_bl_sc_t16__inv_4
XL3A y l3 vdd 0 sky130_bl_sc_t16__inv_4
XL3B y l3 vdd 0 sky130_bl_sc_t16__inv_4
XL4A y l4 vdd 0 sky130_bl_sc_t16__inv_4
XL4B y l4 vdd 0 sky130_bl_sc_t16__inv_4
XM1A l1 m1 vdd 0 sky130_bl_sc_t16__inv_4
XM1B l1 m1 vdd 0 sky130_bl_sc_t16__inv_4
XM2A l2 m2 vdd 0 sky130_bl_sc_t16__inv_4
XM2B l2 m2 vdd 0 sky130_bl_sc_t16__inv_4
XM3A l3 m3 vdd 0 sky130_bl_sc_t16__inv_4
XM3B l3 m3 vdd 0 sky130_bl_sc_t16__inv_4
XM4A l4 m4 vdd 0 sky130_bl_sc_t16__inv_4
XM4B l4 m4 vdd 0 sky130_bl_sc_t16__inv_4

.control
set num_threads=1
tran 1p 2.2n

* ngspice leaves a failed measure unset and exits 0, so the zero set here
* is caught below and the run ends with an error
let fall = 0
let rise = 0
meas tran fall trig v(b) val=$&half fall=1 targ v(y) val=$&half fall=1
meas tran rise trig v(b) val=$&half rise=1 targ v(y) val=$&half rise=1
if (fall <= 0) | (rise <= 0)
  echo Error: buf_8 found no output crossing
  quit 1
end

let fall_ps = fall * 1e12
let rise_ps = rise * 1e12
let faster = rise
if fall < rise
  let faster = fall
end
let skew_pct = 100 * abs(rise - fall) / faster
echo fall_ps = $&fall_ps
echo rise_ps = $&rise_ps
echo skew_pct = $&skew_pct
.endc
.end
