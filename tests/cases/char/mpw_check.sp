* Minimum clock pulse width of the extracted dff_tspc_2, against its Liberty values
* CORNER, SUPPLY, TEMP, HIGH and LOW (the Liberty minimum pulse widths in ns)
* are replaced before the run, for example
* sed 's/CORNER/tt/; s/SUPPLY/1.8/; s/TEMP/25/; s/HIGH/0.07974/; s/LOW/0.03979/' tests/cases/char/mpw_check.sp > run.sp
* and run from the project's root with ngspice -b run.sp, with a .spiceinit that sets
* ngbehavior=hsa and num_threads=1.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include build/extracted/sky130_bl_sc_t16__dff_tspc_2.spice
.temp TEMP
.param supply=SUPPLY
.csparam rail={supply}

VDD vdd 0 {supply}
CQ q 0 20f
XDUT d clk q vdd 0 sky130_bl_sc_t16__dff_tspc_2
VD d 0 PWL(0 0 1n 0 1.025n {supply})
VCLK clk 0 PWL(0 0 1 0)

* HIGH: a first edge at 0.3 ns stores 0, D rises at 1 ns, and one high
* pulse at 2 ns of the given width (at 50%) must capture the 1.
* LOW: the first edge stores 0 and the clock stays high while D rises, then
* one low pulse at 2 ns of the given width must let the next edge capture
* the 1. Edges take 25 ps.
.control
set num_threads=1
let edge = 25p

foreach scale 0.5 0.6 0.75 1.25
  let width = HIGH * 1e-9 * $scale
  let down = 2n + width
  let down_end = down + edge
  alter @vclk[pwl] = [ 0 0 0.3n 0 0.325n $&rail 0.9n $&rail 0.925n 0 2n 0 2.025n $&rail $&down $&rail $&down_end 0 ]
  tran 5p 8n
  meas tran qend find v(q) at=7.9n
  let width_ps = width * 1e12
  echo phase=high scale=$scale width_ps=$&width_ps q_end=$&qend
  destroy all
end

foreach scale 0.5 0.6 0.75 1.25
  let width = LOW * 1e-9 * $scale
  let up = 2n + width
  let up_end = up + edge
  alter @vclk[pwl] = [ 0 0 0.3n 0 0.325n $&rail 2n $&rail 2.025n 0 $&up 0 $&up_end $&rail ]
  tran 5p 8n
  meas tran qend find v(q) at=7.9n
  let width_ps = width * 1e12
  echo phase=low scale=$scale width_ps=$&width_ps q_end=$&qend
  destroy all
end
.endc
.end
