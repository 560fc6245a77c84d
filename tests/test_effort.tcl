# LOGICAL EFFORT REPORT

source [file join $::root study effort.tcl]

namespace eval efforttest {
    variable cases [file join $::root tests cases study effort]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] effort_test_[pid]]
    variable folders 0
}

# Copy of the stand-in sweep in a fresh folder
proc efforttest::copy {} {
    variable cases
    variable scratch
    variable folders
    set folder [file join $scratch [incr folders]]
    file mkdir $folder
    foreach path [glob -directory $cases *.tcl] {
        file copy $path $folder
    }
    return $folder
}

# Stand-in sweep with the earlier drawing's files laid over it
proc efforttest::earlier {} {
    variable cases
    set folder [copy]
    foreach path [glob -directory [file join $cases before] *] {
        file copy -force $path $folder
    }
    return $folder
}

proc efforttest::read_lines {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc efforttest::edit {folder name from to} {
    edit_file [file join $folder $name.tcl] $from $to
    return $folder
}

proc efforttest::edit_file {path from to} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "[file tail $path] holds no '$from'"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

proc efforttest::drop {folder name part} {
    set path [file join $folder $name.tcl]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set kept [lmap line $lines {expr {[string first $part $line] >= 0 ? [continue] : $line}}]
    if {[llength $kept] != [llength $lines] - 1} {
        error "$name.tcl holds no single line with '$part'"
    }
    set channel [open $path w]
    puts -nonewline $channel [join $kept \n]
    close $channel
    return $folder
}

# stand_in.lib with the cells of stand_in_pg.lib added inside its library
# group, written once into the scratch folder
proc efforttest::lib {} {
    variable cases
    variable scratch
    set path [file join $scratch stand_in.lib]
    if {![file exists $path]} {
        file mkdir $scratch
        set texts {}
        foreach name {stand_in.lib stand_in_pg.lib} {
            set channel [open [file join $cases $name]]
            lappend texts [read $channel]
            close $channel
        }
        lassign $texts library added
        set end [string last "\}" $library]
        set channel [open $path w]
        puts -nonewline $channel [string range $library 0 $end-1]$added[string range $library $end end]
        close $channel
    }
    return $path
}

proc efforttest::options {} {
    variable cases
    return [dict create netlists [file join $cases netlists] lib [efforttest::lib] \
        hand {rows {{tau_ps 10.5 10.0 0.952 pass} {p_inv 1.0 1.2 1.2 pass}} least 0.67 most 1.5 p_without_channel 0.52}]
}

proc efforttest::netlists {} {
    variable cases
    variable scratch
    variable folders
    set folder [file join $scratch [incr folders]]
    file mkdir $folder
    foreach path [glob -directory [file join $cases netlists] *.spice] {
        file copy $path $folder
    }
    return $folder
}

proc efforttest::result {name} {
    variable cases
    return [effort::read_result [file join $cases $name.tcl] $name]
}

proc efforttest::arc {slope intercept edge} {
    return [dict create input A output Y edge $edge state {} delays_ps {1 2} \
        slope_ps $slope intercept_ps $intercept worst_residual_ps 0]
}

proc efforttest::inverter {rise fall} {
    return [dict create arcs [list [arc $rise 14.0 rise] [arc $fall 10.0 fall]]]
}

proc efforttest::row {side delay} {
    return [dict create cell gray_aoi_2 input GU output GN side $side delay $delay]
}

proc efforttest::slowest_sides {rows} {
    set sides {}
    foreach row [effort::mark_slowest $rows] {
        if {[dict get $row slowest]} {
            lappend sides [dict get $row side]
        }
    }
    return $sides
}

# PAPER METHOD

passes "effort inverter is g 1 and p 1" {
    set values [effort::paper_circuit inverter]
    expect_near "g of A" [dict get $values g A] 1.0
    expect_near "p" [dict get $values p] 1.0
}

passes "effort NAND2 is g 4/3 and p 2" {
    set values [effort::paper_circuit NAND2]
    expect_near "g of PU" [dict get $values g PU] [expr {4 / 3.0}]
    expect_near "g of PL" [dict get $values g PL] [expr {4 / 3.0}]
    expect_near "p" [dict get $values p] 2.0
}

passes "effort NOR2 is g 5/3 and p 2" {
    set values [effort::paper_circuit NOR2]
    expect_near "g of PUN" [dict get $values g PUN] [expr {5 / 3.0}]
    expect_near "g of PLN" [dict get $values g PLN] [expr {5 / 3.0}]
    expect_near "p" [dict get $values p] 2.0
}

# GU: NMOS 1 alone, PMOS 2 x 2 in series with the PU-GL pair
# PU, GL: NMOS 2 x 1 in series, PMOS 2 x 2
# output: NMOS GU 1 + PU 2, PMOS GU 4 alone, 7 in all
passes "effort AOI21 matches the hand-worked widths" {
    set derived [effort::derive AOI21]
    expect_equal "GU widths" [dict get $derived pins GU] {nmos 1 pmos 4}
    expect_equal "PU widths" [dict get $derived pins PU] {nmos 2 pmos 4}
    expect_equal "GL widths" [dict get $derived pins GL] {nmos 2 pmos 4}
    expect_equal "output diffusion" [dict get $derived diffusion] {nmos 3 pmos 4}
    set values [effort::paper_circuit AOI21]
    expect_near "g of GU" [dict get $values g GU] [expr {5 / 3.0}]
    expect_near "g of PU" [dict get $values g PU] 2.0
    expect_near "g of GL" [dict get $values g GL] 2.0
    expect_near "p" [dict get $values p] [expr {7 / 3.0}]
}

# GUN: NMOS 2 x 1 in series with the PUN-GLN pair, PMOS 2 alone
# PUN, GLN: NMOS 2, PMOS 2 x 2 in series
# output: NMOS GUN 2 alone, PMOS GUN 2 + PUN 4, 8 in all
passes "effort OAI21 matches the hand-worked widths" {
    set derived [effort::derive OAI21]
    expect_equal "GUN widths" [dict get $derived pins GUN] {nmos 2 pmos 2}
    expect_equal "PUN widths" [dict get $derived pins PUN] {nmos 2 pmos 4}
    expect_equal "GLN widths" [dict get $derived pins GLN] {nmos 2 pmos 4}
    expect_equal "output diffusion" [dict get $derived diffusion] {nmos 2 pmos 6}
    set values [effort::paper_circuit OAI21]
    expect_near "g of GUN" [dict get $values g GUN] [expr {4 / 3.0}]
    expect_near "g of PUN" [dict get $values g PUN] 2.0
    expect_near "g of GLN" [dict get $values g GLN] 2.0
    expect_near "p" [dict get $values p] [expr {8 / 3.0}]
}

passes "effort black cell PU counts both gates" {
    set black [effort::paper_cell black_aoi_2]
    expect_near "g of PU" [dict get $black g PU] [expr {2 + 4 / 3.0}]
    expect_near "g of PL" [dict get $black g PL] [expr {4 / 3.0}]
    expect_near "p of GN" [dict get $black p GN] [expr {7 / 3.0}]
    expect_near "p of PN" [dict get $black p PN] 2.0
    set black [effort::paper_cell black_oai_2]
    expect_near "g of PUN" [dict get $black g PUN] [expr {2 + 5 / 3.0}]
}

passes "effort stack puts the narrow branch at the output in either order" {
    foreach network {{series GU {parallel PU GL}} {series {parallel PU GL} GU}} {
        expect_near "output width of $network" [dict get [effort::size $network 2] output] 4
    }
}

passes "effort three-stack takes three times the width" {
    set sized [effort::size {series A B C} 1]
    expect_equal "devices" [dict get $sized devices] {A 3 B 3 C 3}
}

refuses "effort network with one branch refused" "*fewer than two branches*" {
    effort::check_network {series A}
}

refuses "effort garbled network refused" "*neither a pin nor*" {
    effort::check_network {parallel A {B C}}
}

refuses "effort buffer has no paper value" "*no single-stage paper value*" {
    effort::paper_cell buf_4
}

passes "effort pg_2 inputs count all three gates" {
    set values [effort::paper_cell pg_2]
    expect_near "g of A" [dict get $values g A] 5.0
    expect_near "g of B" [dict get $values g B] 5.0
    expect_near "p of GN" [dict get $values p GN] 2.0
    expect_near "p of PN" [dict get $values p PN] 2.0
    expect_equal "gate pins" [lsort [dict keys [dict get $values g]]] {A B}
}

passes "effort single-stage outputs" {
    foreach {name output expected} {
        inv_1 Y 1 gray_aoi_2 GN 1 black_oai_2 P 1 pg_2 GN 1 pg_2 PN 1
        pg_2 H 0 xor2_2 S 0 xnor2_2 S 0 buf_4 X 0
    } {
        expect_equal "$name $output" [effort::single_stage $name $output] $expected
    }
}

passes "effort XOR arcs have no single-stage paper value" {
    expect_equal "H of pg_2" [effort::paper_text pg_2 A H] {{one and two stages} {one and two stages}}
    expect_equal "S of xor2_2" [effort::paper_text xor2_2 C S] {{one and two stages} {one and two stages}}
    expect_equal "S of xnor2_2" [effort::paper_text xnor2_2 H S] {{one and two stages} {one and two stages}}
    expect_equal "GN of pg_2" [effort::paper_text pg_2 B GN] {5 2}
    expect_equal "buf_4" [effort::paper_text buf_4 A X] {{two stages} {two stages}}
}

refuses "effort sum cell has no paper value" "*xor2_2 has no single-stage paper value*" {
    effort::paper_cell xor2_2
}

# TAU AND FITTED VALUES

passes "effort tau and p_inv from the stand-in inv_1" {
    set unit [effort::unit [efforttest::result inv_1]]
    expect_near "tau" [dict get $unit tau] 10.0
    expect_near "p_inv" [dict get $unit p_inv] 1.2
}

passes "effort tau is the mean with rise slower or faster" {
    expect_near "tau, rise slower" [dict get [effort::unit [efforttest::inverter 12.0 8.0]] tau] 10.0
    expect_near "tau, fall slower" [dict get [effort::unit [efforttest::inverter 8.0 12.0]] tau] 10.0
}

passes "effort tau just above zero is taken" {
    expect_near "tau" [dict get [effort::unit [efforttest::inverter 0.001 0.001]] tau] 0.001 1e-12
}

refuses "effort tau of zero refused" "*tau of 0.0 ps from inv_1 is not positive*" {
    effort::unit [efforttest::inverter 0.0 0.0]
}

refuses "effort inverter without a fall arc refused" "*inv_1 has 0 fall arcs*" {
    effort::unit [dict create arcs [list [efforttest::arc 10.0 12.0 rise]]]
}

passes "effort g and p of a stand-in arc" {
    set arc [lindex [dict get [efforttest::result gray_aoi_2] arcs] 0]
    set values [effort::arc_values $arc 10.0]
    expect_near "g" [dict get $values g] 2.0
    expect_near "p" [dict get $values p] 1.4
}

passes "effort edge means of a stand-in row" {
    set rows [effort::rows gray_aoi_2 [efforttest::result gray_aoi_2] 10.0]
    set row [lindex $rows 0]
    expect_equal "side" [dict get $row side] {PU 0 GL 0}
    expect_near "g" [dict get $row g] 2.125
    expect_near "p" [dict get $row p] 1.6
    expect_near "delay at 4" [dict get $row delay] 100.9
}

passes "effort slowest state picked in either order" {
    expect_equal "later slower" [efforttest::slowest_sides [list \
        [efforttest::row {PU 0} 50.0] [efforttest::row {PU 1} 60.0]]] {{PU 1}}
    expect_equal "earlier slower" [efforttest::slowest_sides [list \
        [efforttest::row {PU 1} 60.0] [efforttest::row {PU 0} 50.0]]] {{PU 1}}
}

passes "effort slowest state of the stand-in gray cell" {
    set rows [effort::rows gray_aoi_2 [efforttest::result gray_aoi_2] 10.0]
    set slowest [lmap row $rows {
        if {![dict get $row slowest]} continue
        list [dict get $row input] [dict get $row side]
    }]
    expect_equal "slowest" $slowest {{GU {PU 0 GL 0}} {PU {GU 0 GL 1}} {GL {GU 0 PU 1}}}
}

# XOR INPUTS

# Each row pairs its own state's rise and fall, so the H row with C at 0 has
# the g and p of the (H, C=0) fits alone
passes "effort XOR rows pair rise and fall within each state" {
    set results [effort::load [efforttest::copy]]
    set rows [effort::pick [dict get [effort::fitted $results] rows] cell xor2_2]
    expect_equal "rows" [lmap row $rows {list [dict get $row input] [dict get $row side]}] \
        {{H {C 0}} {H {C 1}} {C {H 0}} {C {H 1}}}
    foreach row $rows {input side} {H {C 0} H {C 1} C {H 0} C {H 1}} \
        g_rise {2.5 3.0 2.75 1.75} g_fall {2.0 2.25 2.5 1.5} p_rise {3.0 3.6 3.4 2.2} p_fall {2.6 2.8 3.0 1.8} {
        set what "$input with $side"
        expect_near "g rise, $what" [dict get $row g_rise] $g_rise
        expect_near "g fall, $what" [dict get $row g_fall] $g_fall
        expect_near "p rise, $what" [dict get $row p_rise] $p_rise
        expect_near "p fall, $what" [dict get $row p_fall] $p_fall
        expect_near "g, $what" [dict get $row g] [expr {($g_rise + $g_fall) / 2}]
    }
}

# C=1 is slower for H, the second state listed, and H=0 for C, the first
passes "effort slowest XOR state in either order" {
    set results [effort::load [efforttest::copy]]
    set rows [effort::pick [dict get [effort::fitted $results] rows] cell xor2_2]
    expect_equal "slowest" [lmap row $rows {dict get $row slowest}] {0 1 1 0}
}

passes "effort XOR outputs are not compared with the paper" {
    set results [effort::load [efforttest::copy]]
    set options [efforttest::options]
    set layout [effort::layout [dict get $options netlists] [dict get $options lib]]
    set rows [effort::compared [effort::fitted $results] $layout]
    expect_equal "pg_2 arcs" [lmap row [effort::pick $rows cell pg_2] {dict get $row output}] {GN GN PN PN}
    expect_equal "sum cells" [concat [effort::pick $rows cell xor2_2] [effort::pick $rows cell xnor2_2]] {}
    set row [lindex [effort::pick $rows cell pg_2 input A output GN] 0]
    expect_near "paper g of A" [dict get $row paper_g] 5.0
}

passes "effort document lists the XOR states and leaves them out of the earlier sweep" {
    set folder [efforttest::copy]
    set out [file join $folder logical_effort.md]
    effort::write $folder $out "a test run" [dict merge [efforttest::options] [list before [efforttest::earlier]]]
    set lines [efforttest::read_lines $out]
    expect_equal "xor2_2 row" [lsearch -inline $lines "| xor2_2 | H to S | C=1 |*"] \
        "| xor2_2 | H to S | C=1 | yes | 2.62 | 3.20 | one and two stages | one and two stages |"
    expect_equal "pg_2 row" [lsearch -inline $lines "| pg_2 | A to GN | B=1 | yes |*"] \
        "| pg_2 | A to GN | B=1 | yes | 2.25 | 2.00 | 5 | 2 |"
    expect_equal "pairing" [llength [lsearch -all $lines "An input of an XOR *paired within each side state*"]] 1
    expect_equal "newer cells" [lsearch -inline $lines "pg_2, xor2_2 and xnor2_2 *"] \
        "pg_2, xor2_2 and xnor2_2 were not drawn at that commit, so they have no rows here."
    set start [lsearch -exact $lines "## p before and after the stack reorder"]
    expect_equal "earlier rows of the newer cells" [lsearch -all -inline [lrange $lines $start end] "| pg_2 |*"] {}
}

refuses "effort sum cell sweep without a state refused" "*has no C to S fall arc in side state 'H 1'" {
    set folder [efforttest::drop [efforttest::copy] xor2_2 "input C output S edge fall state {H 1}"]
    effort::load $folder
}

refuses "effort sum cell sweep of another cell refused" "*xnor2_2.tcl is for 'sky130_bl_sc_t16__xor2_2', expected*" {
    set folder [efforttest::copy]
    efforttest::edit $folder xnor2_2 "cell sky130_bl_sc_t16__xnor2_2" "cell sky130_bl_sc_t16__xor2_2"
    effort::load $folder
}

# READING THE SWEEP

passes "effort stand-in sweep loads" {
    set results [effort::load [efforttest::copy]]
    expect_equal "cells" [dict keys $results] $effort::cells
}

refuses "effort missing inv_1 refused" "no sweep result for inv_1 in *" {
    set folder [efforttest::copy]
    file delete [file join $folder inv_1.tcl]
    effort::load $folder
}

refuses "effort missing cell refused" "no sweep result for black_oai_2 in *" {
    set folder [efforttest::copy]
    file delete [file join $folder black_oai_2.tcl]
    effort::load $folder
}

refuses "effort garbled file refused" "*gray_oai_2.tcl does not hold a Tcl dict" {
    effort::load [efforttest::edit [efforttest::copy] gray_oai_2 "corner tt" "corner \{tt"]
}

refuses "effort file without comment line refused" "*does not start with a comment line" {
    effort::load [efforttest::edit [efforttest::copy] inv_2 "# Stand-in" "Stand-in"]
}

refuses "effort arc without a slope refused" "*inv_4.tcl arc 2 has no 'slope_ps'" {
    effort::load [efforttest::edit [efforttest::copy] inv_4 "slope_ps 25.0" "slope 25.0"]
}

refuses "effort non-numeric delay refused" "*'5l.60' is not a number" {
    effort::load [efforttest::edit [efforttest::copy] inv_2 "39.60" "5l.60"]
}

refuses "effort infinite intercept refused" "*'Inf' is not a number" {
    effort::load [efforttest::edit [efforttest::copy] inv_2 "intercept_ps 22.0" "intercept_ps Inf"]
}

refuses "effort short delay list refused" "*7 delays for 8 fanouts" {
    effort::load [efforttest::edit [efforttest::copy] inv_2 "39.60 " ""]
}

refuses "effort zero slope refused" "*slope 0.0 ps is not positive" {
    effort::load [efforttest::edit [efforttest::copy] buf_4 "slope_ps 10.0" "slope_ps 0.0"]
}

passes "effort slope just above zero taken" {
    effort::load [efforttest::edit [efforttest::copy] buf_4 "slope_ps 10.0" "slope_ps 0.001"]
}

refuses "effort missing side state refused" "*has no GU to GN rise arc in side state 'PU 1 GL 0'" {
    effort::load [efforttest::drop [efforttest::copy] gray_aoi_2 "edge rise state {PU 1 GL 0}"]
}

refuses "effort repeated arc refused" "*GU to GN rise in side state 'PU 0 GL 0' appears twice" {
    effort::load [efforttest::edit [efforttest::copy] gray_aoi_2 "edge fall state {PU 0 GL 0}" "edge rise state {PU 0 GL 0}"]
}

refuses "effort state that does not switch the output refused" "*GU to GN in state 'PU 1 GL 1' does not switch*" {
    effort::load [efforttest::edit [efforttest::copy] gray_aoi_2 "state {PU 1 GL 0}" "state {PU 1 GL 1}"]
}

refuses "effort unknown edge refused" "*edge 'up' is neither rise nor fall" {
    effort::load [efforttest::edit [efforttest::copy] inv_1 "edge rise" "edge up"]
}

refuses "effort wrong cell name refused" "*is for 'sky130_bl_sc_t16__inv_4', expected*" {
    effort::load [efforttest::edit [efforttest::copy] inv_2 "cell sky130_bl_sc_t16__inv_2" "cell sky130_bl_sc_t16__inv_4"]
}

refuses "effort mixed corners refused" "buf_8 was swept with corner 'ss'*" {
    effort::load [efforttest::edit [efforttest::copy] buf_8 "corner tt" "corner ss"]
}

refuses "effort sweep without fanout 4 refused" "the sweep has no fanout of 4" {
    set folder [efforttest::copy]
    foreach path [glob -directory $folder *.tcl] {
        efforttest::edit $folder [file rootname [file tail $path]] "fanouts {1 2 3 4 5 6 7 8}" "fanouts {1 2 3 9 5 6 7 8}"
    }
    effort::load $folder
}

# DOCUMENT

passes "effort document from the stand-in sweep" {
    set folder [efforttest::copy]
    set out [file join $folder doc logical_effort.md]
    effort::write $folder $out "a test run" [efforttest::options]
    set channel [open $out]
    set lines [split [read $channel] \n]
    close $channel
    expect_equal "first line" [lindex $lines 0] "<!-- Written by study/effort.tcl from a test run -->"
    expect_equal "tau row" [lsearch -inline $lines "| tau |*"] "| tau | 10.00 ps | 1 |"
    expect_equal "AOI21 derivation row" [lsearch -inline $lines "| AOI21 | GU |*"] "| AOI21 | GU | 1 | 4 | 5 | 5/3 (1.67) |"
    expect_equal "buffer row" [lsearch -inline $lines "| buf_4 | A to X | - | yes |*"] \
        "| buf_4 | A to X | - | yes | 1.12 | 2.00 | two stages | two stages |"
}

refuses "effort document not written from a broken sweep" "no sweep result for inv_1 in *" {
    set folder [efforttest::copy]
    file delete [file join $folder inv_1.tcl]
    set out [file join $folder logical_effort.md]
    try {
        effort::write $folder $out "a test run" [efforttest::options]
    } finally {
        if {[file exists $out]} {
            error "$out was written"
        }
    }
}

passes "effort document shows the hand check" {
    set folder [efforttest::copy]
    set out [file join $folder logical_effort.md]
    effort::write $folder $out "a test run" [efforttest::options]
    set channel [open $out]
    set text [read $channel]
    close $channel
    if {[string first "| tau_ps | 10.50 | 10.00 | 0.95 | pass |" $text] < 0} {
        error "no tau_ps row in the hand check"
    }
}

refuses "effort hand row with a missing field refused" "*expected five fields" {
    effort::hand_section {rows {{tau_ps 10.5 10.0 pass}} least 0.67 most 1.5 p_without_channel 0.52}
}

refuses "effort hand row with a non-numeric value refused" "*gave 'n/a' in the row for p_inv" {
    effort::hand_section {rows {{tau_ps 10.5 10.0 0.95 pass} {p_inv n/a 1.2 1.2 pass}} least 0.67 most 1.5 p_without_channel 0.52}
}

refuses "effort empty hand check refused" "hand::compare gave no rows" {
    effort::hand_section {rows {} least 0.67 most 1.5 p_without_channel 0.52}
}

refuses "effort hand check without limits refused" "the hand check has no most" {
    effort::hand_section {rows {{tau_ps 10.5 10.0 0.95 pass}} least 0.67}
}

refuses "effort hand check without the channel-free p refused" "the hand check has no p_without_channel" {
    effort::hand_section {rows {{tau_ps 10.5 10.0 0.95 pass}} least 0.67 most 1.5}
}

# EARLIER SWEEP

passes "effort p before and after the stack reorder" {
    set folder [efforttest::copy]
    set out [file join $folder logical_effort.md]
    set earlier [efforttest::earlier]
    effort::write $folder $out "a test run" [dict merge [efforttest::options] [list before $earlier]]
    set lines [efforttest::read_lines $out]
    set start [lsearch -exact $lines "## p before and after the stack reorder"]
    if {$start < 0} {
        error "the note has no section on p before and after"
    }
    set lines [lrange $lines $start end]
    expect_equal "GU row, lower after" [lsearch -inline $lines "| gray_aoi_2 | GU to GN | PU=0 GL=0 |*"] \
        "| gray_aoi_2 | GU to GN | PU=0 GL=0 | yes | 2.00 | 1.60 | -0.40 |"
    expect_equal "GL row, higher after" [lsearch -inline $lines "| gray_aoi_2 | GL to GN |*"] \
        "| gray_aoi_2 | GL to GN | GU=0 PU=1 | yes | 1.40 | 1.80 | +0.40 |"
    expect_equal "unchanged row" [lsearch -inline $lines "| inv_1 | A to Y | - | yes | 1.20 |*"] \
        "| inv_1 | A to Y | - | yes | 1.20 | 1.20 | 0.00 |"
    set text [join $lines \n]
    foreach phrase [list "drawn at commit 0000000" "saved in $earlier" "not a rerun"] {
        if {[string first $phrase $text] < 0} {
            error "the section does not say '$phrase'"
        }
    }

    effort::write $folder $out "a test run" [efforttest::options]
    expect_equal "heading without an earlier sweep" \
        [lsearch -inline [efforttest::read_lines $out] "## p before*"] {}
}

passes "effort earlier p takes the earlier inv_1's tau" {
    set earlier [efforttest::earlier]
    efforttest::edit $earlier inv_1 "slope_ps 12.0" "slope_ps 22.0"
    efforttest::edit $earlier inv_1 "slope_ps 8.0" "slope_ps 18.0"
    set fitted [effort::fitted [effort::load [efforttest::copy]]]
    set lines [effort::before_section $fitted [effort::load_earlier $earlier]]
    expect_equal "inv_1 row" [lsearch -inline $lines "| inv_1 |*"] "| inv_1 | A to Y | - | yes | 0.60 | 1.20 | +0.60 |"
    if {[string first "(20.00 ps before and 10.00 ps after)" [join $lines]] < 0} {
        error "the section does not give both values of tau"
    }
}

refuses "effort missing earlier sweep refused" "the earlier sweep folder * does not exist" {
    set folder [efforttest::copy]
    effort::document [effort::load $folder] "a test run" \
        [dict merge [efforttest::options] [list before [file join $folder none]]]
}

refuses "effort garbled earlier result refused" "*gray_oai_2.tcl does not hold a Tcl dict" {
    effort::load_earlier [efforttest::edit [efforttest::earlier] gray_oai_2 "corner tt" "corner \{tt"]
}

refuses "effort earlier sweep without inv_1 refused" "no sweep result for inv_1 in *" {
    set earlier [efforttest::earlier]
    file delete [file join $earlier inv_1.tcl]
    effort::load_earlier $earlier
}

refuses "effort earlier sweep without a commit refused" "*README.md names no commit" {
    set earlier [efforttest::earlier]
    efforttest::edit_file [file join $earlier README.md] "commit 0000000" "an earlier commit"
    effort::load_earlier $earlier
}

refuses "effort earlier sweep at another corner refused" "the earlier sweep was run with corner 'ss', this one with 'tt'" {
    set earlier [efforttest::earlier]
    foreach path [glob -directory $earlier *.tcl] {
        efforttest::edit $earlier [file rootname [file tail $path]] "corner tt" "corner ss"
    }
    effort::check_conditions [effort::load [efforttest::copy]] [effort::load $earlier]
}

refuses "effort arc missing from the earlier sweep refused" "A to Y of inv_1 * is in the sweep but not in the earlier one" {
    set rows [dict get [effort::fitted [effort::load [efforttest::copy]]] rows]
    effort::p_changes [lrange $rows 1 end] $rows
}

refuses "effort arc missing from the later sweep refused" "A to Y of inv_1 * is in the earlier sweep but not in this one" {
    set rows [dict get [effort::fitted [effort::load [efforttest::copy]]] rows]
    effort::p_changes $rows [lrange $rows 1 end]
}

# EXTRACTED WIDTHS

passes "effort paper-sized stand-in netlists give the paper values" {
    set layout [effort::layout [file join $efforttest::cases netlists] [efforttest::lib]]
    dict for {key row} [dict get $layout inputs] {
        lassign $key name pin
        set paper [effort::paper_cell $name]
        expect_near "g of $name $pin" [dict get $row g] [dict get $paper g $pin]
        expect_near "Liberty g of $name $pin" [dict get $row liberty_g] [dict get $paper g $pin]
    }
    dict for {key row} [dict get $layout outputs] {
        lassign $key name pin
        expect_near "p of $name $pin" [dict get $row p] [dict get [effort::paper_cell $name] p $pin]
    }
    expect_near "PMOS over NMOS of inv_1" [dict get $layout unit_ratio] 2.0
}

passes "effort wiring in units of the inverter" {
    set layout [effort::layout [file join $efforttest::cases netlists] [efforttest::lib]]
    expect_near "wiring on GN" [dict get $layout outputs {gray_aoi_2 GN} wire] 0.9
    expect_near "wiring on GN in p" [dict get $layout outputs {gray_aoi_2 GN} wire_p] 0.15
    expect_near "wiring on A of inv_1" [dict get $layout inputs {inv_1 A} wire] 0.45
    expect_near "wiring on GU in g" [dict get $layout inputs {gray_aoi_2 GU} wire_g] 0.05
}

passes "effort stack depth from the circuit description" {
    expect_equal "PU fall of gray_aoi_2" [effort::stack gray_aoi_2 PU GN fall] 2
    expect_equal "GU fall of gray_aoi_2" [effort::stack gray_aoi_2 GU GN fall] 1
    expect_equal "GU rise of gray_aoi_2" [effort::stack gray_aoi_2 GU GN rise] 2
    expect_equal "GUN fall of gray_oai_2" [effort::stack gray_oai_2 GUN G fall] 2
    expect_equal "GUN rise of gray_oai_2" [effort::stack gray_oai_2 GUN G rise] 1
    expect_equal "PUN rise of black_oai_2 to P" [effort::stack black_oai_2 PUN P rise] 2
    expect_equal "A fall of pg_2 to GN" [effort::stack pg_2 A GN fall] 2
    expect_equal "A rise of pg_2 to GN" [effort::stack pg_2 A GN rise] 1
    expect_equal "B rise of pg_2 to PN" [effort::stack pg_2 B PN rise] 2
    expect_equal "B fall of pg_2 to PN" [effort::stack pg_2 B PN fall] 1
}

passes "effort least and greatest in either order" {
    foreach rows [list [list {k 1.0 n a} {k 2.0 n b}] [list {k 2.0 n b} {k 1.0 n a}]] {
        lassign [effort::extremes $rows k] least greatest
        expect_equal "least of $rows" [dict get [lindex $least 1] n] a
        expect_equal "greatest of $rows" [dict get [lindex $greatest 1] n] b
    }
    expect_equal "span of unequal values" [effort::span {{k 1.0} {k 2.0}} k] "1.00 to 2.00"
    expect_equal "span of equal values" [effort::span {{k 0.95} {k 0.95}} k] "0.95"
}

passes "effort edge resistance over the inverter's" {
    set results [effort::load [efforttest::copy]]
    set options [efforttest::options]
    set layout [effort::layout [dict get $options netlists] [dict get $options lib]]
    set rows [effort::compared [effort::fitted $results] $layout]
    set row [lindex [effort::pick $rows cell gray_aoi_2 input GU] 0]
    expect_equal "side" [dict get $row side] {PU 0 GL 0}
    expect_near "rise resistance" [dict get $row resistance_rise] 1.0
    expect_near "fall resistance" [dict get $row resistance_fall] 1.6875
    expect_near "paper g" [dict get $row paper_g] [expr {5 / 3.0}]
}

refuses "effort Liberty without a pin refused" "*no pin 'GLN'*" {
    set folder [efforttest::netlists]
    set lib [file join $folder other.lib]
    file copy [efforttest::lib] $lib
    efforttest::edit_file $lib "pin (GLN) { capacitance : 0.012; }" ""
    effort::layout $folder $lib
}

refuses "effort missing netlist refused" "*sky130_bl_sc_t16__gray_oai_2.spice is missing" {
    set folder [efforttest::netlists]
    file delete [file join $folder sky130_bl_sc_t16__gray_oai_2.spice]
    effort::layout $folder [efforttest::lib]
}

refuses "effort device without a width refused" "*the device x1a has no number for w in 'x1a *" {
    set folder [efforttest::netlists]
    efforttest::edit_file [file join $folder sky130_bl_sc_t16__inv_2.spice] "w=1 l" "l"
    effort::layout $folder [efforttest::lib]
}

refuses "effort unknown netlist line refused" "*unparsed line 'r0 gn x 5'" {
    set folder [efforttest::netlists]
    efforttest::edit_file [file join $folder sky130_bl_sc_t16__gray_aoi_2.spice] "C0 GN VSS 6e-16" "R0 GN x 5"
    effort::layout $folder [efforttest::lib]
}

refuses "effort Liberty without inv_1 refused" "*no cell 'sky130_bl_sc_t16__inv_1'*" {
    set folder [efforttest::netlists]
    set lib [file join $folder other.lib]
    file copy [efforttest::lib] $lib
    efforttest::edit_file $lib "__inv_1" "__inv_2"
    effort::layout $folder $lib
}

refuses "effort zero inverter capacitance refused" "*gives inv_1 A the capacitance '0.0'" {
    set folder [efforttest::netlists]
    set lib [file join $folder other.lib]
    file copy [efforttest::lib] $lib
    efforttest::edit_file $lib "0.003" "0.0"
    effort::layout $folder $lib
}

refuses "effort missing Liberty file refused" "0 Liberty files for tt in *" {
    effort::liberty [efforttest::netlists] tt
}

passes "effort revision names the commit" {
    if {![string match {[0-9a-f][0-9a-f][0-9a-f][0-9a-f]*} [study::revision $::root]]} {
        error "revision is '[study::revision $::root]'"
    }
}

refuses "effort revision outside a repository refused" "no git commit for *" {
    set folder [file join $efforttest::scratch bare]
    file mkdir $folder
    study::revision $folder
}

passes "effort revision leaves out changes under doc" {
    set folder [file join $efforttest::scratch repository]
    file mkdir [file join $folder doc]
    set git [list git -C $folder -c user.name=test -c user.email=test@localhost]
    exec {*}$git init -q
    foreach name {doc/note.md design.tcl} {
        set channel [open [file join $folder $name] w]
        puts $channel first
        close $channel
    }
    exec {*}$git add -A
    exec {*}$git commit -q -m first
    set channel [open [file join $folder doc note.md] a]
    puts $channel second
    close $channel
    expect_equal "doc changed" [string match "* with uncommitted changes" [study::revision $folder]] 0
    set channel [open [file join $folder design.tcl] a]
    puts $channel second
    close $channel
    expect_equal "design changed" [string match "* with uncommitted changes" [study::revision $folder]] 1
}

refuses "effort revision without git refused" "git is not on the PATH" {
    set saved $::env(PATH)
    set ::env(PATH) [file join $efforttest::scratch empty]
    try {
        study::revision $::root
    } finally {
        set ::env(PATH) $saved
    }
}

file delete -force $efforttest::scratch
