* FO4 skew of the black_aoi_2 schematic over NMOS and NAND PMOS finger width
* CORNER, SUPPLY and TEMP are replaced before the run, for example
* sed 's/CORNER/ss/; s/SUPPLY/1.6/; s/TEMP/100/' black_aoi_2_fo4_sweep.sp > run.sp
* ngspice -b run.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.param wn=0.84 wp=2.16 wp_nand=1.08 supply=SUPPLY
.param lo_gu=0 hi_gu=1 lo_pu=0 hi_pu=0 lo_gl=0 hi_gl=0 lo_pl=0 hi_pl=0
.temp TEMP
.csparam half={supply/2}

.subckt inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 m=4
.ends

.subckt black GU PU GL PL GN PN VDD VSS
XNG GN GU VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m=2
XNP GN PU y VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m=4
XNL y GL VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m=4
XPP x PU VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 m=4
XPL x GL VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 m=4
XPG GN GU x VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 m=4
XMU PN PU z VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m=4
XML z PL VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m=4
XQU PN PU VDD VDD sky130_fd_pr__pfet_01v8 w={wp_nand} l=0.15 m=4
XQL PN PL VDD VDD sky130_fd_pr__pfet_01v8 w={wp_nand} l=0.15 m=4
.ends

VDD vdd 0 {supply}
VGU gu_ideal 0 PULSE({supply*lo_gu} {supply*hi_gu} 0.2n 50p 50p 1n 2n)
VPU pu_ideal 0 PULSE({supply*lo_pu} {supply*hi_pu} 0.2n 50p 50p 1n 2n)
VGL gl_ideal 0 PULSE({supply*lo_gl} {supply*hi_gl} 0.2n 50p 50p 1n 2n)
VPL pl_ideal 0 PULSE({supply*lo_pl} {supply*hi_pl} 0.2n 50p 50p 1n 2n)
XGU1 gu_ideal gu_mid vdd 0 inv
XGU2 gu_mid gu vdd 0 inv
XPU1 pu_ideal pu_mid vdd 0 inv
XPU2 pu_mid pu vdd 0 inv
XGL1 gl_ideal gl_mid vdd 0 inv
XGL2 gl_mid gl vdd 0 inv
XPL1 pl_ideal pl_mid vdd 0 inv
XPL2 pl_mid pl vdd 0 inv
XD gu pu gl pl gn pn vdd 0 black
XGNL1 gn gl1 vdd 0 inv
XGNL2 gn gl2 vdd 0 inv
XGNM1 gl1 gm1 vdd 0 inv
XGNM2 gl1 gm2 vdd 0 inv
XGNM3 gl2 gm3 vdd 0 inv
XGNM4 gl2 gm4 vdd 0 inv
XPNL1 pn pl1 vdd 0 inv
XPNL2 pn pl2 vdd 0 inv
XPNM1 pl1 pm1 vdd 0 inv
XPNM2 pl1 pm2 vdd 0 inv
XPNM3 pl2 pm3 vdd 0 inv
XPNM4 pl2 pm4 vdd 0 inv

.control
set num_threads=1

* levels of GU PU GL PL, 2 for the input that toggles, then the output
* (0 for GN, 1 for PN); inputs that cannot reach the output are low
compose gu_gn_pu0_gl0 values 2 0 0 0 0
compose gu_gn_pu0_gl1 values 2 0 1 0 0
compose gu_gn_pu1_gl0 values 2 1 0 0 0
compose pu_gn_gu0_gl1 values 0 2 1 0 0
compose gl_gn_gu0_pu1 values 0 1 2 0 0
compose pu_pn_pl1 values 0 2 0 1 1
compose pl_pn_pu1 values 0 1 0 2 1

* kept in the const plot, so they outlive each tran
let state = 0
let worst_skew = 0
let worst_rise = 0
let worst_fall = 0
let pn_skew = 0
let pn_rise = 0
let pn_fall = 0

foreach width 0.64 0.70 0.76 0.84
  alterparam wn=$width
  foreach nand 0.9 1.0 1.1 1.2 1.3
    alterparam wp_nand=$nand
    let worst_skew = 0
    let pn_skew = 0
    foreach arc gu_gn_pu0_gl0 gu_gn_pu0_gl1 gu_gn_pu1_gl0 pu_gn_gu0_gl1 gl_gn_gu0_pu1 pu_pn_pl1 pl_pn_pu1
      let state = $arc
      let index = 0
      foreach pin gu pu gl pl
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
      let arc_in = v(gu)*toggled[0] + v(pu)*toggled[1] + v(gl)*toggled[2] + v(pl)*toggled[3]
      let arc_out = v(gn)*(state[4] eq 0) + v(pn)*(state[4] eq 1)
      let fall = 0
      let rise = 0
      meas tran fall trig arc_in val=$&half rise=1 targ arc_out val=$&half fall=1
      meas tran rise trig arc_in val=$&half fall=1 targ arc_out val=$&half rise=1
      if (fall <= 0) | (rise <= 0)
        echo Error: wn=$width wp_nand=$nand arc $arc found no output crossing
        quit 1
      end

      let rise_ps = rise * 1e12
      let fall_ps = fall * 1e12
      let faster = rise
      if fall < rise
        let faster = fall
      end
      let arc_skew = 100 * abs(rise - fall) / faster
      echo wn=$width wp_nand=$nand arc=$arc rise_ps=$&rise_ps fall_ps=$&fall_ps skew_pct=$&arc_skew
      if arc_skew > worst_skew
        let worst_skew = arc_skew
        let worst_rise = rise_ps
        let worst_fall = fall_ps
        set worst_arc = $arc
      end
      if (state[4] eq 1) & (arc_skew > pn_skew)
        let pn_skew = arc_skew
        let pn_rise = rise_ps
        let pn_fall = fall_ps
        set pn_arc = $arc
      end
    end
    echo wn=$width wp_nand=$nand worst=$worst_arc rise_ps=$&worst_rise fall_ps=$&worst_fall skew_pct=$&worst_skew
    echo wn=$width wp_nand=$nand worst_pn=$pn_arc rise_ps=$&pn_rise fall_ps=$&pn_fall skew_pct=$&pn_skew
  end
end
.endc
.end
