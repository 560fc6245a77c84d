* FO4 rise and fall of the inv_4 schematic over PMOS finger width
* CORNER, SUPPLY, HALF and TEMP are replaced before the run, for example
* sed 's/CORNER/ss/; s/SUPPLY/1.6/; s/HALF/0.8/g; s/TEMP/100/' inv_4_fo4_sweep.sp > run.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.param wp=2.2 wn=0.84 supply=SUPPLY
.temp TEMP

.subckt inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m=4
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 m=4
.ends

VDD vdd 0 {supply}
VIN in 0 PULSE(0 {supply} 0.1n 40p 40p 0.8n 2n)
X0 in a vdd 0 inv
X1 a b vdd 0 inv
XD b y vdd 0 inv
XL1 y l1 vdd 0 inv
XL2 y l2 vdd 0 inv
XL3 y l3 vdd 0 inv
XL4 y l4 vdd 0 inv
XM1 l1 m1 vdd 0 inv
XM2 l2 m2 vdd 0 inv
XM3 l3 m3 vdd 0 inv
XM4 l4 m4 vdd 0 inv

.control
set num_threads=1
foreach w 1.4 1.6 1.8 2.0 2.2 2.38
  alterparam wp=$w
  reset
  tran 1p 2n
  meas tran tf trig v(b) val=HALF rise=1 targ v(y) val=HALF fall=1
  meas tran tr trig v(b) val=HALF fall=1 targ v(y) val=HALF rise=1
  echo "wp=$w rise=$&tr fall=$&tf"
end
.endc
.end
