# LOGICAL-EFFORT SWEEP

source [file join $::root study sweep.tcl]

namespace eval sweeptest {
    variable cases [file join $::root tests cases study sweep]
    variable inv sky130_bl_sc_t16__inv_1
    variable gray sky130_bl_sc_t16__gray_aoi_2
    variable black sky130_bl_sc_t16__black_aoi_2
    variable models {{.lib "/kit/sky130.lib.spice" tt}}
    variable runs 0
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sweep_test_[pid]]
}

proc sweeptest::text {name} {
    variable cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc sweeptest::folder {} {
    variable runs
    variable scratch
    set folder [file join $scratch run_[incr runs]]
    file mkdir $folder
    return $folder
}

# Runs BODY in the caller with fanouts 1 to 3 and the 0.1 ns ramp of the
# recorded runs, and puts the sweep's own settings back
proc sweeptest::three {body} {
    set saved [list $sweep::fanouts $sweep::transition]
    set sweep::fanouts {1 2 3}
    set sweep::transition 0.1
    try {
        uplevel 1 $body
    } finally {
        lassign $saved sweep::fanouts sweep::transition
    }
}

proc sweeptest::deck {name args} {
    variable models
    set text [sweep::deck $name tt [corners::lookup tt] /cells/$name.spice $models [cells::lookup $name] {*}$args]
    return [lmap line [split $text \n] {string trim $line}]
}

# Result of the recorded inv_1 output at fanouts 1 to 3, after MAP
proc sweeptest::recorded {{map {}}} {
    variable inv
    set text [string map $map [sweeptest::text inv_1_three.out]]
    sweeptest::three {
        set result [sweep::result $inv tt [corners::lookup tt] [cells::lookup $inv] [sweep::parse $text] copies]
    }
    return $result
}

# Netlist of COUNT stand-in devices with the ports of NAME
proc sweeptest::netlist {count {name sky130_bl_sc_t16__inv_1}} {
    set path [file join [sweeptest::folder] $name.spice]
    set channel [open $path w]
    puts $channel ".subckt $name [dict get [cells::lookup $name] ports]"
    for {set k 0} {$k < $count} {incr k} {
        puts $channel "X$k n$k n$k VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15"
    }
    puts $channel ".ends"
    close $channel
    return $path
}

proc sweeptest::command {args} {
    if {[catch {exec tclsh [file join $::root study sweep.tcl] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "sweep.tcl did not run: $output"
        }
        error "exit [lindex $code 2]: $output"
    }
    return $output
}

# DECKS

passes "sweep deck of inv_1 wires eight copies" {
    set lines [sweeptest::deck $sweeptest::inv]
    expect_equal "title" [lindex $lines 0] \
        "* sky130_bl_sc_t16__inv_1 at tt, logical-effort sweep written by study/sweep.tcl"
    expect_equal "DUT" [lsearch -all -inline $lines XDUT*] {{XDUT a y vdd 0 sky130_bl_sc_t16__inv_1}}
    expect_equal "copies" [llength [lsearch -all $lines XLOAD*]] 8
    expect_equal "copy 3" [lsearch -inline $lines XLOAD3*] "XLOAD3 l3_a l3_y vdd 0 sky130_bl_sc_t16__inv_1"
    foreach switch {"rout_3_a_y l3_a y 1e+12" "rside_3_a l3_a a 1e+12" "rrest_3_a l3_a 0 1"} {
        expect_equal "switch" [lsearch -exact -inline $lines $switch] $switch
    }
    expect_equal "ramp" [lsearch -all -inline $lines {alter @va\[pulse\]*}] \
        [list {alter @va[pulse] = [ 1.8 0 2e-11 $&slew $&slew 1 2 ]} {alter @va[pulse] = [ 0 1.8 2e-11 $&slew $&slew 1 2 ]}]
}

passes "sweep deck of inv_1 switches one more copy in before each run" {
    set lines [sweeptest::deck $sweeptest::inv]
    set runs [lsearch -all $lines {tran *}]
    expect_equal "runs" [llength $runs] 16
    foreach run $runs count {1 2 3 4 5 6 7 8 1 2 3 4 5 6 7 8} {
        expect_equal "switches before run $count" [lrange $lines $run-2 $run-1] \
            [list "alter rrest_${count}_a = 1e+12" "alter rout_${count}_a_y = 1"]
    }
    # every edge starts with all copies out
    expect_equal "copy 8 out" [llength [lsearch -all -exact $lines "alter rrest_8_a = 1"]] 2
    expect_equal "copy 8 off the output" [llength [lsearch -all -exact $lines "alter rout_8_a_y = 1e+12"]] 2
    expect_equal "first run" [lindex $lines [lindex $runs 0]-3] {alter @va[pulse] = [ 1.8 0 2e-11 $&slew $&slew 1 2 ]}
}

passes "sweep deck of inv_1 sets each measure before it runs" {
    set lines [sweeptest::deck $sweeptest::inv]
    set run [lindex [lsearch -all $lines {tran *}] 0]
    expect_equal "measures" [lrange $lines $run+1 $run+8] [list \
        "let tin = 0" "let tout = 0" "let vend = 0" \
        "meas tran tin when v(a)=0.9 fall=1" \
        "meas tran tout when v(y)=0.9 rise=1" \
        "meas tran vend find v(y) at=\$&tend" \
        "echo SWEEP delay 1 rise 1 \$&tin \$&tout \$&vend" \
        "destroy all"]
    set run [lindex [lsearch -all $lines {tran *}] 8]
    expect_equal "falling output starts at the supply" [lindex $lines $run+3] "let vend = 1.8"
}

passes "sweep deck of gray_aoi_2 holds the three GU states" {
    set lines [sweeptest::deck $sweeptest::gray]
    set arcs [lsearch -all -inline $lines {\* ARC * GU *}]
    expect_equal "GU arcs" $arcs [list \
        {* ARC 1, GU fall to GN rise, PU=0 GL=0} {* ARC 1, GU rise to GN fall, PU=0 GL=0} \
        {* ARC 2, GU fall to GN rise, PU=0 GL=1} {* ARC 2, GU rise to GN fall, PU=0 GL=1} \
        {* ARC 3, GU fall to GN rise, PU=1 GL=0} {* ARC 3, GU rise to GN fall, PU=1 GL=0}]
    set start [lsearch -exact $lines {* ARC 2, GU fall to GN rise, PU=0 GL=1}]
    expect_equal "side levels" [lrange $lines $start+1 $start+2] \
        {{alter @vpu[pulse] = [ 0 0 0 1 1 1 4 ]} {alter @vgl[pulse] = [ 1.8 1.8 0 1 1 1 4 ]}}
    set block [lrange $lines $start [lsearch -start $start $lines {tran *}]]
    foreach line {
        "alter rside_5_pu = 1" "alter rside_5_gl = 1" "alter rside_5_gu = 1e+12" "alter rrest_5_gu = 1"
        "alter rrest_5_pu = 1e+12" "alter rout_5_pu_gn = 1e+12" "alter rout_5_gu_gn = 1e+12"
        {alter @vgu[pulse] = [ 1.8 0 2e-11 $&slew $&slew 1 2 ]}
    } {
        expect_equal "line" [lsearch -exact -inline $block $line] $line
    }
    expect_equal "copy 5 of gray_aoi_2" [lsearch -inline $lines XLOAD5*] \
        "XLOAD5 l5_gu l5_pu l5_gl l5_gn vdd 0 sky130_bl_sc_t16__gray_aoi_2"
    expect_equal "copies" [llength [lsearch -all $lines XLOAD*]] 8
    expect_equal "runs" [llength [lsearch -all $lines {tran *}]] 80
}

passes "sweep deck of black_aoi_2 has a switch to each output" {
    set lines [sweeptest::deck sky130_bl_sc_t16__black_aoi_2]
    foreach name {rout_2_pu_gn rout_2_pu_pn rside_2_pu rrest_2_pu} {
        expect_equal "$name" [llength [lsearch -all $lines "$name *"]] 1
    }
    set start [lsearch -exact $lines {* ARC 6, PU fall to PN rise, PL=1 GU=0 GL=0}]
    expect_equal "PN arc" [expr {$start > 0}] 1
    set run [lsearch -start $start $lines {tran *}]
    expect_equal "PN run" [lrange $lines $run-2 $run-1] {{alter rrest_1_pu = 1e+12} {alter rout_1_pu_pn = 1}}
}

# An XOR input is timed from the rising input where the output follows it and
# from the falling one where it inverts, state by state
passes "sweep deck of xor2_2 times each state from its own input edge" {
    set lines [sweeptest::deck sky130_bl_sc_t16__xor2_2]
    expect_equal "arcs" [lsearch -all -inline $lines {\* ARC *}] [list \
        {* ARC 1, H rise to S rise, C=0} {* ARC 1, H fall to S fall, C=0} \
        {* ARC 2, H fall to S rise, C=1} {* ARC 2, H rise to S fall, C=1} \
        {* ARC 3, C rise to S rise, H=0} {* ARC 3, C fall to S fall, H=0} \
        {* ARC 4, C fall to S rise, H=1} {* ARC 4, C rise to S fall, H=1}]
    set start [lsearch -exact $lines {* ARC 1, H rise to S rise, C=0}]
    set run [lsearch -start $start $lines {tran *}]
    expect_equal "measures" [lrange $lines $run+4 $run+5] \
        {{meas tran tin when v(h)=0.9 rise=1} {meas tran tout when v(s)=0.9 rise=1}}
    set start [lsearch -exact $lines {* ARC 2, H fall to S rise, C=1}]
    set run [lsearch -start $start $lines {tran *}]
    expect_equal "measures" [lrange $lines $run+4 $run+5] \
        {{meas tran tin when v(h)=0.9 fall=1} {meas tran tout when v(s)=0.9 rise=1}}
    expect_equal "runs" [llength [lsearch -all $lines {tran *}]] 64
}

passes "sweep deck of pg_2 has a switch to each of its three outputs" {
    set lines [sweeptest::deck sky130_bl_sc_t16__pg_2]
    foreach name {rout_4_a_gn rout_4_a_pn rout_4_a_h rside_4_a rrest_4_a} {
        expect_equal "$name" [llength [lsearch -all $lines "$name *"]] 1
    }
    set start [lsearch -exact $lines {* ARC 5, A rise to H rise, B=0}]
    expect_equal "H arc" [expr {$start > 0}] 1
    set run [lsearch -start $start $lines {tran *}]
    expect_equal "H run" [lrange $lines $run-2 $run-1] {{alter rrest_1_a = 1e+12} {alter rout_1_a_h = 1}}
    expect_equal "runs" [llength [lsearch -all $lines {tran *}]] 128
}

# pg_2's eight copies load far more than load_bound, so its stop time is set
# from its own bound and its largest step from load_bound as for every cell
passes "sweep deck of pg_2 widens its window alone" {
    foreach {name expected} [list sky130_bl_sc_t16__pg_2 {
        {let load = 4e-13} {let tstop = 2e-11 + slew + 3e-10 + 12.5e3 * load} {let tend = tstop - 1e-13}
        {let load = 1e-13} {let tmax = 5e-13 + 40 * load + slew / 1000}
    } sky130_bl_sc_t16__xor2_2 {
        {let load = 1e-13} {let tstop = 2e-11 + slew + 3e-10 + 12.5e3 * load}
        {let tmax = 5e-13 + 40 * load + slew / 1000} {let tend = tstop - 1e-13}
    }] {
        set lines [sweeptest::deck $name]
        set start [lsearch -exact $lines {let slew = 1e-11}]
        expect_equal "window of $name" [lrange $lines $start+1 $start+[llength $expected]] [list {*}$expected]
    }
}

refuses "sweep deck with a fanout skipped" {the fanouts '1 2 4' do not count up from 1, one copy at a time} {
    set saved $sweep::fanouts
    set sweep::fanouts {1 2 4}
    try {
        sweeptest::deck $sweeptest::inv
    } finally {
        set sweep::fanouts $saved
    }
}

# DECK SIZE

passes "sweep deck of 9 copies of 33 devices" {
    expect_equal "devices" [sweep::deck_devices [sweeptest::netlist 33] $sweeptest::inv \
        [cells::lookup $sweeptest::inv]] {copies 297}
}

passes "sweep deck of 34 devices takes the mirrored load" {
    expect_equal "devices" [sweep::deck_devices [sweeptest::netlist 34] $sweeptest::inv \
        [cells::lookup $sweeptest::inv]] {mirrored 68}
}

refuses "sweep deck of 9 copies of 34 devices" {the deck would hold 306 devices (9 copies of 34), more than the 300*} {
    sweep::deck_devices [sweeptest::netlist 34] $sweeptest::inv [cells::lookup $sweeptest::inv] copies
}

passes "sweep deck of 4 copies of 75 devices" {
    sweeptest::three {
        set load [sweep::deck_devices [sweeptest::netlist 75] $sweeptest::inv [cells::lookup $sweeptest::inv]]
    }
    expect_equal "devices" $load {copies 300}
}

refuses "sweep deck of 4 copies of 76 devices" {the deck would hold 304 devices (4 copies of 76)*} {
    sweeptest::three {
        sweep::deck_devices [sweeptest::netlist 76] $sweeptest::inv [cells::lookup $sweeptest::inv] copies
    }
}

passes "sweep deck of 76 devices at three fanouts takes the mirrored load" {
    sweeptest::three {
        set load [sweep::deck_devices [sweeptest::netlist 76] $sweeptest::inv [cells::lookup $sweeptest::inv]]
    }
    expect_equal "devices" $load {mirrored 152}
}

passes "sweep mirrored deck of 2 copies of 150 devices" {
    expect_equal "devices" [sweep::deck_devices [sweeptest::netlist 150] $sweeptest::inv \
        [cells::lookup $sweeptest::inv]] {mirrored 300}
}

refuses "sweep mirrored deck of 2 copies of 151 devices" {the deck would hold 302 devices (2 copies of 151) with a mirrored load, more than the 300*} {
    sweep::deck_devices [sweeptest::netlist 151] $sweeptest::inv [cells::lookup $sweeptest::inv]
}

passes "sweep deck of black_aoi_2 at 38 devices holds 2 copies" {
    expect_equal "devices" [sweep::deck_devices [sweeptest::netlist 38 $sweeptest::black] $sweeptest::black \
        [cells::lookup $sweeptest::black]] {mirrored 76}
}

passes "sweep deck of gray_aoi_2 at 22 devices keeps 9 copies" {
    expect_equal "devices" [sweep::deck_devices [sweeptest::netlist 22 $sweeptest::gray] $sweeptest::gray \
        [cells::lookup $sweeptest::gray]] {copies 198}
}

passes "sweep mirrored load forced on a cell that fits" {
    expect_equal "devices" [sweep::deck_devices [sweeptest::netlist 8] $sweeptest::inv \
        [cells::lookup $sweeptest::inv] mirrored] {mirrored 16}
}

refuses "sweep deck size with an unknown load" {unknown load 'copy', expected one of: copies, mirrored} {
    sweep::deck_devices [sweeptest::netlist 8] $sweeptest::inv [cells::lookup $sweeptest::inv] copy
}

# MIRRORED LOAD

passes "sweep copies deck of inv_1 unchanged by the mirrored load" {
    sweeptest::three {
        set deck [sweep::deck $sweeptest::inv tt [corners::lookup tt] /cells/$sweeptest::inv.spice \
            $sweeptest::models [cells::lookup $sweeptest::inv]]
    }
    expect_equal "deck" $deck [sweeptest::text inv_1_three_copies.sp]
}

passes "sweep copies deck of gray_aoi_2 holds no mirror" {
    set lines [sweeptest::deck $sweeptest::gray]
    expect_equal "same deck when asked for copies" [sweeptest::deck $sweeptest::gray copies] $lines
    expect_equal "mirror lines" [lsearch -all -inline -regexp $lines {vsense|fmirror|sense_}] {}
}

passes "sweep mirrored deck of black_aoi_2 holds one copy and its mirrors" {
    set lines [sweeptest::deck $sweeptest::black mirrored]
    expect_equal "title" [lindex $lines 0] \
        "* sky130_bl_sc_t16__black_aoi_2 at tt, logical-effort sweep with a mirrored load written by study/sweep.tcl"
    expect_equal "copies" [lsearch -all -inline $lines XLOAD*] \
        {{XLOAD1 l1_gu l1_pu l1_gl l1_pl l1_gn l1_pn vdd 0 sky130_bl_sc_t16__black_aoi_2}}
    foreach pin {gu pu gl pl} {
        foreach output {gn pn} {
            foreach line [list \
                    "rout_1_${pin}_$output l1_$pin sense_${pin}_$output 1e+12" \
                    "vsense_${pin}_$output $output sense_${pin}_$output 0" \
                    "fmirror_${pin}_$output $output 0 vsense_${pin}_$output 0"] {
                expect_equal "line" [lsearch -all -inline -exact $lines $line] [list $line]
            }
        }
        expect_equal "side switch of $pin" [lsearch -all -inline $lines "rside_1_$pin *"] [list "rside_1_$pin l1_$pin $pin 1e+12"]
    }
    expect_equal "second copy" [lsearch -all -inline -regexp $lines {_2_}] {}
}

passes "sweep mirrored deck of black_aoi_2 raises the gain before each run" {
    set lines [sweeptest::deck $sweeptest::black mirrored]
    set arcs [plan::arcs [cells::lookup $sweeptest::black]]
    set runs [lsearch -all $lines {tran *}]
    expect_equal "runs" [llength $runs] [expr {[llength $arcs] * 2 * 8}]
    set index 0
    foreach arc $arcs {
        set pin [string tolower [dict get $arc input]]
        set output [string tolower [dict get $arc output]]
        foreach edge {rise fall} {
            foreach fanout {1 2 3 4 5 6 7 8} {
                set run [lindex $runs $index]
                incr index
                expect_equal "line before run $index" [lindex $lines $run-1] \
                    "alter fmirror_${pin}_$output gain = [expr {$fanout - 1}]"
                set switches [lsearch -all -inline -regexp [lrange $lines [lindex $runs $index-2]+1 $run] {^alter r}]
                if {$fanout == 1} {
                    set expected [list "alter rrest_1_$pin = 1e+12" "alter rout_1_${pin}_$output = 1"]
                    expect_equal "copy in before run $index" [lrange $switches end-1 end] $expected
                } else {
                    expect_equal "switches before run $index" $switches {}
                }
            }
        }
    }
}

passes "sweep mirrored deck of black_aoi_2 turns every mirror off at each edge" {
    set lines [sweeptest::deck $sweeptest::black mirrored]
    set starts [lsearch -all $lines {\* ARC *}]
    foreach start $starts {
        set block [lrange $lines $start [lsearch -start $start $lines {alter @v*\[pulse\] = * $&slew *}]]
        foreach pin {gu pu gl pl} {
            foreach output {gn pn} {
                expect_equal "mirror $pin $output off" \
                    [llength [lsearch -all -exact $block "alter fmirror_${pin}_$output gain = 0"]] 1
            }
        }
    }
    expect_equal "gain 7" [llength [lsearch -all -regexp $lines {^alter fmirror_\S+ gain = 7$}]] [llength $starts]
}

refuses "sweep deck with an unknown load" {unknown load 'mirror', expected one of: copies, mirrored} {
    sweeptest::deck $sweeptest::inv mirror
}

refuses "sweep result with an unknown load" {unknown load '', expected one of: copies, mirrored} {
    sweeptest::three {
        sweep::result $sweeptest::inv tt [corners::lookup tt] [cells::lookup $sweeptest::inv] \
            [sweep::parse [sweeptest::text inv_1_three.out]] {}
    }
}

# COMPARISON OF THE LOADS

# A result of two arcs at fanouts 1 to 3 with the given delays
proc sweeptest::pair {rise fall} {
    set arcs [list \
        [dict create input A output Y edge rise state {} delays_ps $rise] \
        [dict create input A output Y edge fall state {} delays_ps $fall]]
    return [dict create cell $sweeptest::inv corner tt fanouts {1 2 3} arcs $arcs]
}

passes "sweep difference picks the worst in the last arc" {
    set difference [sweep::difference [sweeptest::pair {40 50 60} {40 50 60}] [sweeptest::pair {40.1 50 60} {40 50 60.3}]]
    expect_near "ps" [dict get $difference worst_ps] 0.3 1e-9
    expect_equal "at ps" [dict get $difference at_ps] {A Y fall {} 3}
    expect_near "percent" [dict get $difference worst_pct] 0.5 1e-9
    expect_equal "at percent" [dict get $difference at_pct] {A Y fall {} 3}
}

passes "sweep difference picks the worst in the first arc" {
    set difference [sweep::difference [sweeptest::pair {40 50 60} {40 50 60}] [sweeptest::pair {40 50 60.3} {40.1 50 60}]]
    expect_near "ps" [dict get $difference worst_ps] 0.3 1e-9
    expect_equal "at ps" [dict get $difference at_ps] {A Y rise {} 3}
}

passes "sweep difference takes percent and ps at their own points" {
    set difference [sweep::difference [sweeptest::pair {10 50 60} {40 50 60}] [sweeptest::pair {10.2 50 60} {40 50 59.7}]]
    expect_near "ps" [dict get $difference worst_ps] 0.3 1e-9
    expect_equal "at ps" [dict get $difference at_ps] {A Y fall {} 3}
    expect_near "percent" [dict get $difference worst_pct] 2.0 1e-9
    expect_equal "at percent" [dict get $difference at_pct] {A Y rise {} 1}
}

passes "sweep difference of equal results" {
    set difference [sweep::difference [sweeptest::pair {40 50 60} {40 50 60}] [sweeptest::pair {40 50 60} {40 50 60}]]
    expect_equal "ps" [dict get $difference worst_ps] 0.0
}

refuses "sweep difference with a delay missing" {arc 'A Y rise {}' has 3 and 2 delays for 3 fanouts} {
    sweep::difference [sweeptest::pair {40 50 60} {40 50 60}] [sweeptest::pair {40 50} {40 50 60}]
}

refuses "sweep difference with a garbled delay" {arc 'A Y fall {}' at fanout 2: 'fifty' is not a delay} {
    sweep::difference [sweeptest::pair {40 50 60} {40 50 60}] [sweeptest::pair {40 50 60} {40 fifty 60}]
}

refuses "sweep difference with an arc missing" {the results hold 2 and 1 arcs} {
    set short [sweeptest::pair {40 50 60} {40 50 60}]
    dict set short arcs [lrange [dict get $short arcs] 0 0]
    sweep::difference [sweeptest::pair {40 50 60} {40 50 60}] $short
}

refuses "sweep difference of arcs in another order" {the results differ in arc edge: 'rise' and 'fall'} {
    set swapped [sweeptest::pair {40 50 60} {40 50 60}]
    dict set swapped arcs [lreverse [dict get $swapped arcs]]
    sweep::difference [sweeptest::pair {40 50 60} {40 50 60}] $swapped
}

refuses "sweep difference of other fanouts" {the results differ in fanouts: '1 2 3' and '1 2 4'} {
    set other [sweeptest::pair {40 50 60} {40 50 60}]
    dict set other fanouts {1 2 4}
    sweep::difference [sweeptest::pair {40 50 60} {40 50 60}] $other
}

# CELLS REFUSED

refuses "sweep refuses a flip-flop" {sky130_bl_sc_t16__dff_tspc_2 is a flip-flop, and the sweep takes combinational cells only} {
    sweep::sweep sky130_bl_sc_t16__dff_tspc_2 tt [sweeptest::folder]
}

refuses "sweep refuses a tie cell" {sky130_bl_sc_t16__tie_1 has no inputs to sweep} {
    sweep::sweep sky130_bl_sc_t16__tie_1 tt [sweeptest::folder]
}

refuses "sweep refuses a missing netlist" {*sky130_bl_sc_t16__inv_1.spice is missing*} {
    sweep::sweep $sweeptest::inv tt [sweeptest::folder] [list netlists $sweeptest::cases]
}

refuses "sweep refuses an unknown corner" {unknown corner 'nokit'*} {
    sweep::sweep $sweeptest::inv nokit [sweeptest::folder]
}

refuses "sweep command with a flip-flop" {exit 1: sweep: sky130_bl_sc_t16__dff_tspc_2 at tt: *is a flip-flop*} {
    sweeptest::command sky130_bl_sc_t16__dff_tspc_2 tt [sweeptest::folder]
}

refuses "sweep command with two arguments" {exit 2: usage:*} {
    sweeptest::command $sweeptest::inv tt
}

refuses "sweep compare command without its folder" {exit 2: usage:*} {
    sweeptest::command compare $sweeptest::inv tt
}

# RECORDED OUTPUT

passes "sweep recorded inv_1 output" {
    set result [sweeptest::recorded]
    expect_equal "keys" [dict keys $result] {cell corner vdd temp transition_ns fanouts load arcs}
    expect_equal "fanouts" [dict get $result fanouts] {1 2 3}
    expect_equal "load" [dict get $result load] copies
    expect_equal "transition" [dict get $result transition_ns] 0.1
    lassign [dict get $result arcs] rise fall
    expect_equal "rise keys" [dict keys $rise] \
        {input output edge state delays_ps slope_ps intercept_ps worst_residual_ps}
    expect_equal "rise arc" [lrange $rise 0 7] {input A output Y edge rise state {}}
    expect_equal "rise delays" [dict get $rise delays_ps] {42.472 53.576 63.958}
    expect_near "rise slope" [dict get $rise slope_ps] 10.743 1e-9
    expect_near "rise intercept" [dict get $rise intercept_ps] 31.849 1e-9
    expect_near "rise residual" [dict get $rise worst_residual_ps] 0.24067 1e-9
    expect_equal "fall delays" [dict get $fall delays_ps] {40.238 50.567 59.644}
    expect_near "fall slope" [dict get $fall slope_ps] 9.703 1e-9
    expect_near "fall intercept" [dict get $fall intercept_ps] 30.744 1e-9
    expect_near "fall residual" [dict get $fall worst_residual_ps] 0.41733 1e-9
}

passes "sweep result text reads back" {
    set result [sweeptest::recorded]
    set text [sweep::text $result]
    expect_equal "first line" [lindex [split $text \n] 0] "# Written by study/sweep.tcl for sky130_bl_sc_t16__inv_1 at tt"
    set path [file join [sweeptest::folder] result.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set loaded [results::load $path]
    expect_equal "keys read back" [dict keys $loaded] [dict keys $result]
    foreach key {cell corner vdd temp transition_ns fanouts load} {
        expect_equal "$key read back" [dict get $loaded $key] [dict get $result $key]
    }
    foreach arc [dict get $loaded arcs] expected [dict get $result arcs] {
        expect_equal "arc read back" [dict get $arc] $expected
    }
}

refuses "sweep garbled ngspice line" {unparsed ngspice line 'SWEEP delay 1 rise 2 7.00000E-11 1.23576E-10': 6 fields expected} {
    sweeptest::recorded {"1.23576E-10 1.79999E+00" "1.23576E-10"}
}

refuses "sweep ngspice line of another kind" {unparsed ngspice line 'SWEEP slope 1 rise 2 *'} {
    sweeptest::recorded {"SWEEP delay 1 rise 2" "SWEEP slope 1 rise 2"}
}

refuses "sweep missing ngspice line" {ngspice printed no delay for A to Y rise at fanout 2} {
    sweeptest::recorded {"SWEEP delay 1 rise 2 7.00000E-11 1.23576E-10 1.79999E+00\n" ""}
}

refuses "sweep output without its last record" {ngspice output ends before its last record} {
    sweeptest::recorded {"SWEEP done" ""}
}

refuses "sweep empty ngspice output" {ngspice output ends before its last record} {
    sweep::parse ""
}

refuses "sweep record after the last" {ngspice printed after its last record: 'SWEEP delay 1 fall 4 *'} {
    sweep::parse "SWEEP done\nSWEEP delay 1 fall 4 7e-11 1.3e-10 0\n"
}

refuses "sweep delay printed twice" {ngspice printed delay 1 fall 3 twice} {
    sweeptest::recorded {"SWEEP done" "SWEEP delay 1 fall 3 7.00000E-11 1.29644E-10 1.20000E-05\nSWEEP done"}
}

refuses "sweep measure printed as nan" {*'nan' is not a number} {
    sweeptest::recorded {"1.20567E-10" "nan"}
}

refuses "sweep delay not asked for" {ngspice printed delay 1 fall 4, which was not asked for} {
    sweeptest::recorded {"SWEEP done" "SWEEP delay 1 fall 4 7.00000E-11 1.39644E-10 1.20000E-05\nSWEEP done"}
}

refuses "sweep crossing left at 0 by its measure" {A to Y fall at fanout 2: a crossing was not found} {
    sweeptest::recorded {"1.20567E-10" "0"}
}

passes "sweep output settled just inside 2%" {
    sweeptest::recorded {"1.23576E-10 1.79999E+00" "1.23576E-10 1.7641" "1.20567E-10 1.20000E-05" "1.20567E-10 0.0359"}
}

refuses "sweep rising output just outside 2%" {A to Y rise at fanout 2: the output is at 1.7639 V at the window's end, not settled at 1.8 V} {
    sweeptest::recorded {"1.23576E-10 1.79999E+00" "1.23576E-10 1.7639"}
}

refuses "sweep falling output just outside 2%" {A to Y fall at fanout 2: the output is at 0.0361 V at the window's end, not settled at 0.0 V} {
    sweeptest::recorded {"1.20567E-10 1.20000E-05" "1.20567E-10 0.0361"}
}

refuses "sweep input crossing off its ramp" {A to Y rise at fanout 1: the input crossed half the supply at 7.11e-11 s*} {
    sweeptest::recorded {"rise 1 7.00000E-11" "rise 1 7.11e-11"}
}

refuses "sweep output crossing before its input moved" {A to Y fall at fanout 3: the output crossed half the supply at 1.9e-11 s*} {
    sweeptest::recorded {"1.29644E-10" "1.9e-11"}
}

# 40.238, 50.567 and 59.644 with 55 ps at fanout 2 miss the line by 3.2 ps
refuses "sweep fit past its limit" {A to Y fall: fit: the line misses the point (2, 55)*more than 5% (delays 40.238 55 59.644 ps)} {
    sweeptest::recorded {"1.20567E-10" "1.25e-10"}
}

# NGSPICE RUN

# Stand-in models are enough here, because the two loads must agree for any
# model. The full comparison on gray_aoi_2 with the kit's models is in
# study/sweep.tcl.
passes "sweep mirrored load of inv_1 agrees with real copies at three fanouts" {
    sweeptest::three {
        set folder [sweeptest::folder]
        set difference [sweep::compare $sweeptest::inv tt $folder [list \
            netlists [file join $::root cells inv] \
            models [list ".include \"[file join $::root tests cases char stand_in_models.sp]\""]]]
    }
    foreach load {copies mirrored} {
        set result [results::load [file join $folder $load $sweeptest::inv.tcl]]
        expect_equal "load of the $load run" [dict get $result load] $load
    }
    if {!([dict get $difference worst_pct] < 1.0)} {
        error "the loads differ by [dict get $difference worst_pct]% at [dict get $difference at_pct]"
    }
}

passes "sweep inv_1 on stand-in models at three fanouts" {
    sweeptest::three {
        lassign [sweep::sweep $sweeptest::inv tt [sweeptest::folder] [list \
            netlists [file join $::root cells inv] \
            models [list ".include \"[file join $::root tests cases char stand_in_models.sp]\""]]] path load devices
    }
    expect_equal "devices" $devices 8
    expect_equal "load" $load copies
    set channel [open $path]
    set first [gets $channel]
    close $channel
    expect_equal "first line" $first "# Written by study/sweep.tcl for sky130_bl_sc_t16__inv_1 at tt"
    set result [results::load $path]
    expect_equal "arcs" [lmap arc [dict get $result arcs] {dict get $arc edge}] {rise fall}
    foreach arc [dict get $result arcs] {
        lassign [dict get $arc delays_ps] one two three
        if {!(0 < $one && $one < $two && $two < $three)} {
            error "[dict get $arc edge] delays do not grow with the fanout: [dict get $arc delays_ps]"
        }
    }
    if {[file exists $path.part]} {
        error "$path.part was left behind"
    }
}

passes "sweep xor2_2 on stand-in models at three fanouts" {
    sweeptest::three {
        lassign [sweep::sweep sky130_bl_sc_t16__xor2_2 tt [sweeptest::folder] [list \
            netlists [file join $::root cells xor2] \
            models [list ".include \"[file join $::root tests cases char stand_in_models.sp]\""]]] path load devices
    }
    expect_equal "load" $load copies
    set result [results::load $path]
    expect_equal "arcs" [lmap arc [dict get $result arcs] {list [dict get $arc input] [dict get $arc state] [dict get $arc edge]}] \
        {{H {C 0} rise} {H {C 0} fall} {H {C 1} rise} {H {C 1} fall} {C {H 0} rise} {C {H 0} fall} {C {H 1} rise} {C {H 1} fall}}
    foreach arc [dict get $result arcs] {
        lassign [dict get $arc delays_ps] one two three
        if {!(0 < $one && $one < $two && $two < $three)} {
            error "[dict get $arc input] [dict get $arc state] [dict get $arc edge] delays do not grow with the fanout: [dict get $arc delays_ps]"
        }
    }
}

file delete -force $sweeptest::scratch
