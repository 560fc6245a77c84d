* FO4 skew of the gray_aoi_2 schematic over NMOS finger width
* CORNER, SUPPLY and TEMP are replaced before the run, for example
* sed 's/CORNER/ss/; s/SUPPLY/1.6/; s/TEMP/100/' gray_aoi_2_fo4_sweep.sp > run.sp
* ngspice -b run.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.param wn=0.84 wp=2.16 supply=SUPPLY
.param lo_gu=0 hi_gu=1 lo_pu=0 hi_pu=0 lo_gl=0 hi_gl=0
.temp TEMP
.csparam half={supply/2}

.subckt inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 m=4
.ends

.subckt gray GU PU GL GN VDD VSS
XNG GN GU VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m=2
XNP GN PU y VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m=4
XNL y GL VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m=4
XPP x PU VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 m=4
XPL x GL VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 m=4
XPG GN GU x VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 m=4
.ends

VDD vdd 0 {supply}
VGU gu_ideal 0 PULSE({supply*lo_gu} {supply*hi_gu} 0.2n 50p 50p 1n 2n)
VPU pu_ideal 0 PULSE({supply*lo_pu} {supply*hi_pu} 0.2n 50p 50p 1n 2n)
VGL gl_ideal 0 PULSE({supply*lo_gl} {supply*hi_gl} 0.2n 50p 50p 1n 2n)
XGU1 gu_ideal gu_mid vdd 0 inv
XGU2 gu_mid gu vdd 0 inv
XPU1 pu_ideal pu_mid vdd 0 inv
XPU2 pu_mid pu vdd 0 inv
XGL1 gl_ideal gl_mid vdd 0 inv
XGL2 gl_mid gl vdd 0 inv
XD gu pu gl gn vdd 0 gray
XL1 gn l1 vdd 0 inv
XL2 gn l2 vdd 0 inv
XM1 l1 m1 vdd 0 inv
XM2 l1 m2 vdd 0 inv
XM3 l2 m3 vdd 0 inv
XM4 l2 m4 vdd 0 inv

.control
set num_threads=1

* levels of GU PU GL, 2 for the input that toggles
compose gu_gn_pu0_gl0 values 2 0 0
compose gu_gn_pu0_gl1 values 2 0 1
compose gu_gn_pu1_gl0 values 2 1 0
compose pu_gn_gu0_gl1 values 0 2 1
compose gl_gn_gu0_pu1 values 0 1 2

* kept in the const plot, so they outlive each tran
let state = 0
let worst_skew = 0
let worst_rise = 0
let worst_fall = 0

foreach width 0.64 0.70 0.76 0.84
  alterparam wn=$width
  let worst_skew = 0
  foreach arc gu_gn_pu0_gl0 gu_gn_pu0_gl1 gu_gn_pu1_gl0 pu_gn_gu0_gl1 gl_gn_gu0_pu1
    let state = $arc
    let index = 0
    foreach pin gu pu gl
      let level = state[index]
      let lo = level eq 1
      let hi = level ge 1
      alterparam lo_$pin = $&lo
      alterparam hi_$pin = $&hi
      let index = index + 1
    end
    reset
    tran 1p 2.2n

    let toggled = state eq 2
    let arc_in = v(gu)*toggled[0] + v(pu)*toggled[1] + v(gl)*toggled[2]
    let fall = 0
    let rise = 0
    meas tran fall trig arc_in val=$&half rise=1 targ v(gn) val=$&half fall=1
    meas tran rise trig arc_in val=$&half fall=1 targ v(gn) val=$&half rise=1
    if (fall <= 0) | (rise <= 0)
      echo Error: wn=$width arc $arc found no output crossing
      quit 1
    end

    let rise_ps = rise * 1e12
    let fall_ps = fall * 1e12
    let faster = rise
    if fall < rise
      let faster = fall
    end
    let arc_skew = 100 * abs(rise - fall) / faster
    echo wn=$width arc=$arc rise_ps=$&rise_ps fall_ps=$&fall_ps skew_pct=$&arc_skew
    if arc_skew > worst_skew
      let worst_skew = arc_skew
      let worst_rise = rise_ps
      let worst_fall = fall_ps
      set worst_arc = $arc
    end
  end
  echo wn=$width worst=$worst_arc rise_ps=$&worst_rise fall_ps=$&worst_fall skew_pct=$&worst_skew
end
.endc
.end
