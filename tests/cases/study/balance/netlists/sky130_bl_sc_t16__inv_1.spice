* Stand-in inv_1 with a 62 ps rise and a 60 ps fall, no models needed
.subckt sky130_bl_sc_t16__inv_1 A Y VDD VSS
E1 copy VSS A VSS 1
T1 copy VSS late_fall VSS Z0=50 TD=60p
R1 late_fall VSS 50
T2 copy VSS late_rise VSS Z0=50 TD=62p
R2 late_rise VSS 50
* the input's earlier copy leads a rising edge and its later one a falling edge
BY Y VSS V = v(VDD, VSS) - max(v(late_fall), v(late_rise))
.ends
