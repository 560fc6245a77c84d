* Minimum clock pulse widths of the extracted dff_tspc_2 against its Liberty values
* char/pulse_check.tcl replaces MODELS, PROCESS, NETLIST, TEMP, SUPPLY, HIGH and
* LOW (the Liberty minimum pulse widths in ns) before the run.
*
* Each case starts from the plain operating point, with no forced node. The
* first clock cycle (rise at 20 ps, 1 ns high) stores the old level. For a
* high pulse D moves 0.5 ns into the following 1 ns low phase and the pulse
* rises at 2.04 ns. For a low pulse D moves 0.5 ns into the high phase, the
* low pulse starts with its fall at 1.03 ns, and the rising edge that ends it
* captures. Clock and data edges take 10 ps and Q carries 50 fF.
*
* Each case runs with a 1 ns pulse for the reference CLK to Q, then at 0.9
* and 1.1 times the Liberty value, and prints Q's last crossing of half the
* supply after the capturing edge (-1 where Q ends short of it) and Q at the
* end. The run ends 4 ns after the capturing edge and 0.5 ps more, because a
* stop at exactly 6.045 ns aborted the 1 ns high pulse with a time step of
* 2.5e-24 s.

.lib "MODELS" PROCESS
.include "NETLIST"
.temp TEMP
.option method=gear

VDD vdd 0 SUPPLY
VD d 0 PWL(0 0 1 0)
VCLK clk 0 PWL(0 0 1 0)
XDUT d clk q vdd 0 sky130_bl_sc_t16__dff_tspc_2
CQ q 0 50f
.save v(q) v(clk) v(d)

.control
set num_threads=1
let rail = SUPPLY
let half = rail / 2

* HIGH PULSE
foreach stored 0 1
  let old = rail * $stored
  let new = rail - old
  foreach scale 0 0.9 1.1
    let width = HIGH * 1e-9 * $scale
    if $scale eq 0
      let width = 1n
    end
    let fall = 2.04n + width
    let fall_end = fall + 10p
    alter @vd[pwl] = [ 0 $&old 1.54n $&old 1.55n $&new 1 $&new ]
    alter @vclk[pwl] = [ 0 0 20p 0 30p $&rail 1.03n $&rail 1.04n 0 2.04n 0 2.05n $&rail $&fall $&rail $&fall_end 0 1 0 ]
    let clock_mid = 2.045n
    let tstop = clock_mid + 4.0005n
    let tlast = tstop - 0.1p
    tran 2p $&tstop 0 2p
    meas tran qend find v(q) at=$&tlast
    let delay = -1
    if $stored eq 0
      if qend gt half
        meas tran tq when v(q)=$&half rise=last
        let delay = tq - clock_mid
      end
    else
      if qend lt half
        meas tran tq when v(q)=$&half fall=last
        let delay = tq - clock_mid
      end
    end
    let width_ns = width * 1e9
    let delay_ns = delay * 1e9
    if delay lt 0
      let delay_ns = -1
    end
    echo MPW high $stored $scale $&width_ns $&delay_ns $&qend
    destroy all
  end
end

* LOW PULSE
foreach stored 0 1
  let old = rail * $stored
  let new = rail - old
  foreach scale 0 0.9 1.1
    let width = LOW * 1e-9 * $scale
    if $scale eq 0
      let width = 1n
    end
    let rise = 1.03n + width
    let rise_end = rise + 10p
    alter @vd[pwl] = [ 0 $&old 0.53n $&old 0.54n $&new 1 $&new ]
    alter @vclk[pwl] = [ 0 0 20p 0 30p $&rail 1.03n $&rail 1.04n 0 $&rise 0 $&rise_end $&rail 1 $&rail ]
    let clock_mid = rise + 5p
    let tstop = clock_mid + 4.0005n
    let tlast = tstop - 0.1p
    tran 2p $&tstop 0 2p
    meas tran qend find v(q) at=$&tlast
    let delay = -1
    if $stored eq 0
      if qend gt half
        meas tran tq when v(q)=$&half rise=last
        let delay = tq - clock_mid
      end
    else
      if qend lt half
        meas tran tq when v(q)=$&half fall=last
        let delay = tq - clock_mid
      end
    end
    let width_ns = width * 1e9
    let delay_ns = delay * 1e9
    if delay lt 0
      let delay_ns = -1
    end
    echo MPW low $stored $scale $&width_ns $&delay_ns $&qend
    destroy all
  end
end
echo MPW done
.endc
.end
