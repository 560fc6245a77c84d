* Droop of a stored 1 on a dynamic node through an off nfet
* CORNER, SUPPLY and TEMP are replaced before the run, for example
* sed 's/CORNER/ff/; s/SUPPLY/1.95/; s/TEMP/100/' retention_leak.sp > run.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.param supply=SUPPLY
.temp TEMP

VDD vdd 0 {supply}

* node: gate of a unit inverter, discharged by an off nfet
XLEAK node 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN out node 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP out node vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15

.ic v(node)={supply}
.tran 1n 20u
.meas tran v200n find v(node) at=200n
.meas tran v1u find v(node) at=1u
.meas tran v20u find v(node) at=20u
.end
