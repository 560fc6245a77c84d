# FLIP-FLOP CLOCKED CHECK

source [file join $::root char flop_check.tcl]
source [file join $::root tests check_cases.tcl]

namespace eval floptest {
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] flop_check_test_[pid]]
    variable vdd 1.8
    # The flop and the header of the tt Liberty file of commit 42733a3
    variable liberty [file join $::root tests fixtures flop_check sky130_bl_sc_t16__tt_025C_1v80.lib]
    variable window 3.2E-10                 ;# s, printed by every constraint run
}

proc floptest::folder {} {
    variable scratch
    return [checkcase::folder $scratch]
}

# MADE-UP CELL

# Liberty figures of a made-up flop at the check's points, with constraint
# entries of both signs and some below 40 ps, where the 2 ps floor applies
proc floptest::figures {} {
    set figures {input_threshold 50.0 output_threshold 50.0 slew_lower_threshold 20.0
        slew_upper_threshold 80.0 derate 0.6}
    foreach slew $flop_check::clock_transitions {
        foreach load $flop_check::loads {
            foreach {table base per_slew per_load} {
                cell_rise 0.09 0.12 2.5
                rise_transition 0.06 0.02 6.0
                cell_fall 0.13 0.1 1.3
                fall_transition 0.029 0.008 2.6
            } {
                dict set figures $table $slew $load \
                    [format %.5f [expr {$base + $per_slew * $slew + $per_load * $load}]]
            }
        }
    }
    foreach cslew $flop_check::constraint_clocks {
        foreach dslew $flop_check::constraint_data {
            foreach {search base per_clock per_data} {
                setup_rise -0.01 -0.12 0.06
                setup_fall 0.05 0.15 0.14
                hold_rise 0.035 0.14 -0.03
                hold_fall -0.05 -0.15 -0.14
            } {
                dict set figures $search $cslew $dslew \
                    [format %.5f [expr {$base + $per_clock * $cslew + $per_data * $dslew}]]
            }
        }
    }
    return $figures
}

proc floptest::time {value} {
    return [format %.9E $value]
}

# ngspice's printout for a cell whose true delays, transitions and
# constraints are CELL, run by the deck written from the library's FIGURES.
# A constraint run captures where its offset is at least the true entry.
proc floptest::printout {figures {cell {}}} {
    variable vdd
    variable window
    if {$cell eq {}} {
        set cell $figures
    }
    set derate [dict get $cell derate]
    set lines {"Doing analysis at TEMP = 25.000000 and TNOM = 27.000000" "No. of Data Rows : 8123"}
    foreach direction {rise fall} {
        set rail [expr {$direction eq "rise" ? $vdd : 0.0}]
        foreach slew $flop_check::clock_transitions {
            foreach load $flop_check::loads {
                set tin [expr {3e-9 + $slew * 1e-9}]
                set tout [expr {$tin + [dict get $cell cell_$direction $slew $load] * 1e-9}]
                set half [expr {[dict get $cell ${direction}_transition $slew $load] * $derate * 1e-9 / 2}]
                if {$direction eq "rise"} {
                    set ends [list [expr {$tout - $half}] [expr {$tout + $half}]]
                } else {
                    set ends [list [expr {$tout + $half}] [expr {$tout - $half}]]
                }
                lappend lines "FLOP arc $direction $slew $load [join [lmap value [list $tin $tout {*}$ends] {time $value}]] $rail"
            }
        }
    }
    dict for {search entry} $flop_check::searches {
        set kind [lindex [split $search _] 0]
        set target [dict get $entry [expr {$kind eq "setup" ? "to" : "from"}]]
        foreach cslew $flop_check::constraint_clocks {
            foreach dslew $flop_check::constraint_data {
                set truth [dict get $cell $search $cslew $dslew]
                foreach run {far safe unsafe} offset [flop_check::offsets [dict get $figures $search $cslew $dslew]] {
                    set level [expr {$offset >= $truth - 1e-9 ? $target : 1 - $target}]
                    set rail [expr {$level * $vdd}]
                    lappend lines "FLOP con $search $cslew $dslew $run [format %.6g $offset] $window $rail $rail"
                }
            }
        }
    }
    lappend lines "FLOP done" "Note: Simulation executed from .control section"
    return [join $lines \n]
}

# Replaces one field of the record that starts with PREFIX
proc floptest::edit {text prefix field value} {
    set names [expr {[lindex $prefix 0] eq "arc" ? {tin tout tlower tupper qend} : {offset window qwindow qend}}]
    set position [expr {[llength $prefix] + 1 + [lsearch -exact $names $field]}]
    set found 0
    set lines [lmap line [split $text \n] {
        if {[string match "FLOP $prefix *" $line]} {
            incr found
            set words [regexp -all -inline {\S+} $line]
            lset words $position $value
            set line [join $words]
        }
        set line
    }]
    if {$found != 1} {
        error "floptest: $found records start with '$prefix'"
    }
    return [join $lines \n]
}

proc floptest::without {text prefix} {
    set lines [lsearch -all -inline -not [split $text \n] "FLOP $prefix *"]
    if {[llength $lines] != [llength [split $text \n]] - 1} {
        error "floptest: no single record starts with '$prefix'"
    }
    return [join $lines \n]
}

proc floptest::arcs {text {figures {}}} {
    variable vdd
    if {$figures eq {}} {
        set figures [floptest::figures]
    }
    return [flop_check::judge_arcs [flop_check::parse $text] $figures $vdd]
}

proc floptest::constraints {text {figures {}}} {
    variable vdd
    if {$figures eq {}} {
        set figures [floptest::figures]
    }
    return [flop_check::judge_constraints [flop_check::parse $text] $figures $vdd]
}

# The verdict line named WHAT, and the names of the others that miss
proc floptest::line {verdict what} {
    return [checkcase::line $verdict $what floptest]
}

proc floptest::misses {verdict {except {}}} {
    return [checkcase::misses $verdict $except]
}

# LIBERTY COPIES

# Copy of the tt library after SCRIPT edits its text in `text`
proc floptest::library {{script {}}} {
    variable liberty
    return [checkcase::library $liberty [folder] $script]
}

proc floptest::replace {text old new} {
    return [checkcase::replace $text $old $new floptest]
}

# Removes the group that holds the first line matching PATTERN, from its
# header line HEADER on
proc floptest::without_group {text pattern header} {
    set lines [split $text \n]
    set inner [lsearch -glob $lines $pattern]
    if {$inner < 0} {
        error "floptest: no line matches '$pattern'"
    }
    set first $inner
    while {$first >= 0 && ![string match $header [lindex $lines $first]]} {
        incr first -1
    }
    set depth 0
    for {set last $first} {$last < [llength $lines]} {incr last} {
        set line [lindex $lines $last]
        incr depth [expr {[regexp -all "\{" $line] - [regexp -all "\}" $line]}]
        if {$depth == 0} {
            break
        }
    }
    return [join [lreplace $lines $first $last] \n]
}

# OFFSETS

foreach {name value expected} {
    "positive entry on the grid" 0.1 {0.5 0.105 0.095}
    "negative entry on the grid" -0.1 {0.5 -0.095 -0.105}
    "40 ps entry" 0.04 {0.5 0.042 0.038}
    "positive entry off the grid" 0.05957 {0.5 0.0626 0.0565}
    "small positive entry" 0.02002 {0.5 0.0221 0.018}
    "negative entry off the grid" -0.05810 {0.5 -0.0551 -0.0611}
    "small negative entry" -0.00146 {0.5 0.0006 -0.0035}
    "entry of -73.73 ps" -0.07373 {0.5 -0.07 -0.0775}
} {
    passes "flop check offsets of the $name" [string map [list VALUE $value EXPECTED [list $expected]] {
        set offsets [flop_check::offsets VALUE]
        expect_equal "count" [llength $offsets] 3
        foreach offset $offsets wanted EXPECTED what {far safe unsafe} {
            expect_near "$what offset" $offset $wanted 1e-12
        }
    }]
}

# LIBERTY FIGURES

passes "flop check reads the library's figures" {
    set figures [flop_check::figures [floptest::library]]
    foreach {key expected} {
        input_threshold 50 output_threshold 50 slew_lower_threshold 20 slew_upper_threshold 80 derate 0.6
    } {
        expect_near $key [dict get $figures $key] $expected
    }
    foreach {table x y expected} {
        cell_rise 0.01 0.002 0.09115
        cell_fall 1.2 0.2 0.51346
        rise_transition 0.5 0.025 0.20610
        fall_transition 0.1 0.002 0.02948
        setup_rise 0.025 0.5 0.02002
        setup_fall 0.5 0.025 0.13281
        hold_rise 0.1 0.1 0.04590
        hold_fall 0.5 0.5 -0.19678
    } {
        expect_near "$table at $x and $y" [dict get $figures $table $x $y] $expected 1e-9
    }
    expect_equal "CLK to Q points" [llength [dict keys [dict get $figures cell_rise]]] 4
    expect_equal "constraint points" [llength [dict keys [dict get $figures hold_fall 0.1]]] 3
}

refuses "flop check library without the flop" {no cell 'sky130_bl_sc_t16__dff_tspc_2' in library *} {
    flop_check::figures [floptest::library {
        set text [floptest::replace $text sky130_bl_sc_t16__dff_tspc_2 sky130_bl_sc_t16__dff_tspc_9]
    }]
}

refuses "flop check library without the hold_rising group" {*sky130_bl_sc_t16__dff_tspc_2 pin D has 0 hold_rising timing groups on CLK, not 1} {
    flop_check::figures [floptest::library {
        set text [floptest::without_group $text "*timing_type : hold_rising;*" "*timing () \{*"]
    }]
}

refuses "flop check setup entry of 0.5 ns" {*setup_rising rise_constraint is 0.50000 ns at 0.025 and 0.5 ns, so its runs reach the check's far run at 0.5 ns} {
    flop_check::figures [floptest::library {
        set text [floptest::replace $text {"-0.01269, -0.00146, 0.02002"} {"-0.01269, -0.00146, 0.50000"}]
    }]
}

# The safe run of a 470 ps entry is at 493.5 ps, and that of a 480 ps entry
# at 504 ps, past the far run
passes "flop check setup entry whose safe run lies inside the far run" {
    set figures [flop_check::figures [floptest::library {
        set text [floptest::replace $text {"-0.01269, -0.00146, 0.02002"} {"-0.01269, -0.00146, 0.47000"}]
    }]]
    expect_near "entry" [dict get $figures setup_rise 0.025 0.5] 0.47 1e-9
}

refuses "flop check setup entry whose safe run lies past the far run" {*setup_rising rise_constraint*0.48000*} {
    flop_check::figures [floptest::library {
        set text [floptest::replace $text {"-0.01269, -0.00146, 0.02002"} {"-0.01269, -0.00146, 0.48000"}]
    }]
}

refuses "flop check hold entry of -0.5 ns" {*hold_rising fall_constraint is -0.50000 ns at 0.5 and 0.5 ns, so its runs reach the check's far run at 0.5 ns} {
    flop_check::figures [floptest::library {
        set text [floptest::replace $text {"-0.13330, -0.14795, -0.19678"} {"-0.13330, -0.14795, -0.50000"}]
    }]
}

foreach {name rise fall} {"falling threshold lower" 50.0 45.0 "rising threshold lower" 45.0 50.0} {
    refuses "flop check library with its $name" "*gives input_threshold_pct_rise $rise and input_threshold_pct_fall $fall, and the check takes one of each" [string map [list RISE $rise FALL $fall] {
        flop_check::figures [floptest::library {
            set text [floptest::replace $text "input_threshold_pct_rise : 50.0;" "input_threshold_pct_rise : RISE;"]
            set text [floptest::replace $text "input_threshold_pct_fall : 50.0;" "input_threshold_pct_fall : FALL;"]
        }]
    }]
}

refuses "flop check library without slew_derate_from_library" {library sky130_bl_sc_t16__tt_025C_1v80 has no slew_derate_from_library} {
    flop_check::figures [floptest::library {
        set text [floptest::replace $text "slew_derate_from_library : 0.6;" ""]
    }]
}

refuses "flop check library without the flop's cell_rise table" {*sky130_bl_sc_t16__dff_tspc_2 cell_rise: 0 tables, not 1} {
    flop_check::figures [floptest::library {
        set text [floptest::without_group $text "*0.09115, 0.10207, 0.12364*" "*cell_rise (*"]
    }]
}

# The check takes index_1 of a constraint table as the clock's transition,
# which the template's variable_1 states
refuses "flop check library whose constraint tables put D's transition first" {*constrained_pin_transition*} {
    flop_check::figures [floptest::library {
        set text [floptest::replace $text "variable_1 : related_pin_transition;\n        variable_2 : constrained_pin_transition;" \
            "variable_1 : constrained_pin_transition;\n        variable_2 : related_pin_transition;"]
    }]
}

# D WAVE

passes "flop check D wave of moves in order" {
    expect_equal "one move" [flop_check::data_wave 0 {{1e-9 1e-11 1.8}}] "0 0 1e-09 0 1.01e-09 1.8 1 1.8"
    expect_equal "two moves" [flop_check::data_wave 1.8 {{1e-9 1e-11 0} {2e-9 5e-10 1.8}}] \
        "0 1.8 1e-09 1.8 1.01e-09 0 2e-09 0 2.5e-09 1.8 1 1.8"
    expect_equal "a move just after the last" [flop_check::data_wave 0 {{1e-9 1e-9 1.8} {2.0001e-9 1e-11 0}}] \
        "0 0 1e-09 0 2e-09 1.8 2.0001e-09 1.8 2.0101e-09 0 1 0"
}

refuses "flop check D move starting before the last ends" {D moves at 1.4e-9 s, before its last move ends at 1.5*e-9 s} {
    flop_check::data_wave 0 {{1e-9 5e-10 1.8} {1.4e-9 1e-11 0}}
}

refuses "flop check D move starting as the last ends" {D moves at 2e-9 s, before its last move ends at 2e-9 s} {
    flop_check::data_wave 0 {{1e-9 1e-9 1.8} {2e-9 1e-11 0}}
}

# READING

passes "flop check reads a full printout" {
    set records [flop_check::parse [floptest::printout [floptest::figures]]]
    expect_equal "records" [dict size $records] [expr {2 * 4 * 3 + 4 * 3 * 3 * 3}]
    expect_equal "arcs" [llength [lsearch -all -index 0 [dict keys $records] arc]] 24
    expect_equal "fall record" [lindex [dict get $records {arc fall 0.1 0.2}] 4] 0.0
    expect_equal "unsafe record" [dict get $records {con setup_fall 0.5 0.025 unsafe}] {0.122 3.2E-10 1.8 1.8}
}

refuses "flop check printout without FLOP done" {ngspice output ends before its last record} {
    set text [floptest::printout [floptest::figures]]
    flop_check::parse [join [lsearch -all -inline -not [split $text \n] "FLOP done"] \n]
}

refuses "flop check printout with a record after FLOP done" {ngspice printed after its last record: 'FLOP arc rise 0.01 0.002 *'} {
    set lines [split [floptest::printout [floptest::figures]] \n]
    lappend lines [lsearch -inline $lines "FLOP arc rise 0.01 0.002 *"]
    flop_check::parse [join $lines \n]
}

foreach {name line} {
    "an arc record with a field missing" "FLOP arc rise 0.01 0.002 3.01E-09 3.1E-09 3.05E-09 3.15E-09"
    "a constraint record with a field too many" "FLOP con setup_rise 0.025 0.025 far 0.5 3.2E-10 1.8 1.8 1.8"
    "an arc of another direction" "FLOP arc up 0.01 0.002 3.01E-09 3.1E-09 3.05E-09 3.15E-09 1.8"
    "a record of another kind" "FLOP pulse high 0.1 0.2 1.8"
    "a constraint run of another name" "FLOP con setup_rise 0.025 0.025 near 0.5 3.2E-10 1.8 1.8"
    "an unknown search" "FLOP con setup_both 0.025 0.025 far 0.5 3.2E-10 1.8 1.8"
} {
    refuses "flop check printout with $name" "unparsed ngspice line '$line'" [list flop_check::parse "$line\nFLOP done"]
}

refuses "flop check printout with a measure that failed" {unparsed ngspice line 'FLOP arc rise 0.1 0.025 *': '$&tout' is not a number} {
    flop_check::parse [floptest::edit [floptest::printout [floptest::figures]] {arc rise 0.1 0.025} tout {$&tout}]
}

refuses "flop check printout with a slew that is no number" {unparsed ngspice line 'FLOP con hold_rise 0.1x 0.025 safe *': '0.1x' is not a number} {
    flop_check::parse "FLOP con hold_rise 0.1x 0.025 safe 0.0514 3.2E-10 0 0\nFLOP done"
}

refuses "flop check printout with a record twice" {ngspice printed arc fall 0.5 0.025 twice} {
    set lines [split [floptest::printout [floptest::figures]] \n]
    set index [lsearch $lines "FLOP arc fall 0.5 0.025 *"]
    flop_check::parse [join [linsert $lines $index [lindex $lines $index]] \n]
}

# CLK TO Q

passes "flop check CLK to Q holds for the library's own cell" {
    set verdict [floptest::arcs [floptest::printout [floptest::figures]]]
    expect_equal "lines" [llength $verdict] 48
    expect_equal "misses" [floptest::misses $verdict] {}
    lassign [floptest::line $verdict "cell_fall 1.2 ns 0.2 pF"] - expected value
    expect_near "Liberty" $expected 0.51
    expect_near "simulated" $value 0.51 1e-9
}

# Entries of the made-up cell: cell_rise 212.5 ps, cell_fall 510 ps and
# rise_transition 212 ps take 5%, fall_transition 34.28 ps takes 2 ps
foreach {table slew load delta held} {
    cell_rise 0.5 0.025 -0.0106 1
    cell_rise 0.5 0.025 -0.01065 0
    cell_rise 0.5 0.025 0.0106 1
    cell_rise 0.5 0.025 0.01065 0
    cell_fall 1.2 0.2 -0.0254 1
    cell_fall 1.2 0.2 -0.0256 0
    cell_fall 1.2 0.2 0.0254 1
    cell_fall 1.2 0.2 0.0256 0
    rise_transition 0.1 0.025 -0.0105 1
    rise_transition 0.1 0.025 -0.0107 0
    rise_transition 0.1 0.025 0.0105 1
    rise_transition 0.1 0.025 0.0107 0
    fall_transition 0.01 0.002 -0.00199 1
    fall_transition 0.01 0.002 -0.00201 0
    fall_transition 0.01 0.002 0.00199 1
    fall_transition 0.01 0.002 0.00201 0
} {
    set side [expr {$delta < 0 ? "faster" : "slower"}]
    set reach [expr {$held ? "just inside" : "just past"}]
    passes "flop check $table at $slew ns and $load pF $reach the tolerance, $side" [string map [list TABLE $table SLEW $slew LOAD $load DELTA $delta HELD $held] {
        set figures [floptest::figures]
        set cell $figures
        set expected [dict get $figures TABLE SLEW LOAD]
        dict set cell TABLE SLEW LOAD [expr {$expected + DELTA}]
        set verdict [floptest::arcs [floptest::printout $figures $cell] $figures]
        lassign [floptest::line $verdict "TABLE SLEW ns LOAD pF"] - - value held
        expect_near "simulated" $value [expr {$expected + DELTA}] 1e-8
        expect_equal "held" $held HELD
        expect_equal "other misses" [floptest::misses $verdict "TABLE SLEW ns LOAD pF"] {}
    }]
}

foreach {name prefix qend} {"rise ending 0.17 V from its rail" {arc rise 0.1 0.025} 1.63 "fall ending 0.17 V from its rail" {arc fall 0.5 0.2} 0.17} {
    passes "flop check CLK to Q $name" [string map [list PREFIX [list $prefix] QEND $qend] {
        set verdict [floptest::arcs [floptest::edit [floptest::printout [floptest::figures]] PREFIX qend QEND]]
        expect_equal "misses" [floptest::misses $verdict] {}
    }]
}

refuses "flop check CLK to Q rise ending 0.3 V from its rail" {CLK to Q rise at 0.1 ns and 0.025 pF: Q ends at 1.5 V, not at its new rail} {
    floptest::arcs [floptest::edit [floptest::printout [floptest::figures]] {arc rise 0.1 0.025} qend 1.5]
}

refuses "flop check CLK to Q fall ending 0.19 V from its rail" {CLK to Q fall at 0.5 ns and 0.2 pF: Q ends at 0.19 V, not at its new rail} {
    floptest::arcs [floptest::edit [floptest::printout [floptest::figures]] {arc fall 0.5 0.2} qend 0.19]
}

refuses "flop check CLK to Q rise with its 80% crossing before its 50% one" {CLK to Q rise at 1.2 ns and 0.002 pF: Q's crossings at the slew thresholds and the output threshold are out of order} {
    set text [floptest::printout [floptest::figures]]
    set record [lrange [lsearch -inline [split $text \n] "FLOP arc rise 1.2 0.002 *"] 5 end]
    floptest::arcs [floptest::edit $text {arc rise 1.2 0.002} tupper [lindex $record 0]]
}

refuses "flop check CLK to Q fall with its 20% crossing before its 50% one" {CLK to Q fall at 0.01 ns and 0.025 pF: Q's crossings at the slew thresholds and the output threshold are out of order} {
    set text [floptest::printout [floptest::figures]]
    set record [lrange [lsearch -inline [split $text \n] "FLOP arc fall 0.01 0.025 *"] 5 end]
    floptest::arcs [floptest::edit $text {arc fall 0.01 0.025} tlower [lindex $record 0]]
}

foreach {name shift} {"before" -1e-12 "as" 0} {
    refuses "flop check CLK to Q with Q crossing $name the clock" {CLK to Q rise at 0.01 ns and 0.2 pF: Q crossed at * s, before the clock at * s} [string map [list SHIFT $shift] {
        set text [floptest::printout [floptest::figures]]
        set tin [lindex [lsearch -inline [split $text \n] "FLOP arc rise 0.01 0.2 *"] 5]
        set text [floptest::edit $text {arc rise 0.01 0.2} tout [floptest::time [expr {$tin + SHIFT}]]]
        set text [floptest::edit $text {arc rise 0.01 0.2} tlower [floptest::time [expr {$tin - 1e-11}]]]
        floptest::arcs $text
    }]
}

refuses "flop check CLK to Q run missing" {ngspice printed no run of CLK to Q fall at 1.2 ns and 0.2 pF} {
    floptest::arcs [floptest::without [floptest::printout [floptest::figures]] {arc fall 1.2 0.2}]
}

# SETUP AND HOLD

passes "flop check constraints hold for the library's own cell" {
    set verdict [floptest::constraints [floptest::printout [floptest::figures]]]
    expect_equal "lines" [llength $verdict] 36
    expect_equal "misses" [floptest::misses $verdict] {}
    expect_equal "outcomes" [lsort -unique [lmap line $verdict {lindex $line 2}]] {{1 0}}
    expect_near "hold_fall entry" [lindex [floptest::line $verdict "hold_fall at 0.5 ns on CLK and 0.1 ns on D"] 1] -0.139
}

foreach {name field prefix outcome} {
    "safe run failing" qwindow {con setup_fall 0.1 0.1 safe} {0 0}
    "safe run reaching its rail only after the window" qwindow {con hold_rise 0.025 0.5 safe} {0 0}
    "safe run leaving its rail after the window" qend {con hold_fall 0.5 0.025 safe} {0 0}
    "unsafe run capturing" both {con setup_rise 0.5 0.5 unsafe} {1 1}
} {
    passes "flop check constraint with its $name" [string map [list FIELD $field PREFIX [list $prefix] OUTCOME [list $outcome]] {
        set text [floptest::printout [floptest::figures]]
        lassign PREFIX - search cslew dslew run
        set entry [dict get $flop_check::searches $search]
        set target [dict get $entry [expr {[string match setup* $search] ? "to" : "from"}]]
        set level [expr {$run eq "safe" ? 1 - $target : $target}]
        foreach field [expr {"FIELD" eq "both" ? {qwindow qend} : "FIELD"}] {
            set text [floptest::edit $text PREFIX $field [expr {$level * $floptest::vdd}]]
        }
        set verdict [floptest::constraints $text]
        set what "$search at $cslew ns on CLK and $dslew ns on D"
        expect_equal "outcome" [lindex [floptest::line $verdict $what] 2] OUTCOME
        expect_equal "held" [lindex [floptest::line $verdict $what] 3] 0
        expect_equal "other misses" [floptest::misses $verdict $what] {}
    }]
}

# setup_rise at 0.1 and 0.025 ns is -20.5 ps, so runs at -18.5 and -22.5 ps.
# hold_rise at 0.5 and 0.1 ns is 102 ps, so runs at 107.1 and 96.9 ps.
foreach {name search cslew dslew truth held} {
    "true setup 0.1 ps past the safe run" setup_rise 0.1 0.025 -0.0184 0
    "true setup at the safe run" setup_rise 0.1 0.025 -0.0185 1
    "true setup at the unsafe run" setup_rise 0.1 0.025 -0.0225 0
    "true setup 0.1 ps inside the unsafe run" setup_rise 0.1 0.025 -0.0224 1
    "true hold 0.1 ps past the safe run" hold_rise 0.5 0.1 0.1072 0
    "true hold at the safe run" hold_rise 0.5 0.1 0.1071 1
    "true hold at the unsafe run" hold_rise 0.5 0.1 0.0969 0
    "true hold 0.1 ps inside the unsafe run" hold_rise 0.5 0.1 0.097 1
} {
    passes "flop check constraint with the $name" [string map [list SEARCH $search CSLEW $cslew DSLEW $dslew TRUTH $truth HELD $held] {
        set figures [floptest::figures]
        set cell $figures
        dict set cell SEARCH CSLEW DSLEW TRUTH
        set verdict [floptest::constraints [floptest::printout $figures $cell]]
        set what "SEARCH at CSLEW ns on CLK and DSLEW ns on D"
        expect_equal "held" [lindex [floptest::line $verdict $what] 3] HELD
        expect_equal "other misses" [floptest::misses $verdict $what] {}
    }]
}

refuses "flop check constraint whose far run does not capture" {hold_fall at 0.5 ns on CLK and 0.025 ns on D: Q does not capture with D 0.5 ns from the clock edge} {
    set text [floptest::printout [floptest::figures]]
    set text [floptest::edit $text {con hold_fall 0.5 0.025 far} qwindow 0]
    floptest::constraints [floptest::edit $text {con hold_fall 0.5 0.025 far} qend 0]
}

refuses "flop check constraint runs with different windows" {setup_rise at 0.025 ns on CLK and 0.1 ns on D: the runs used the windows 3.2E-10, 3.2E-10, 3.3E-10 s} {
    floptest::constraints [floptest::edit [floptest::printout [floptest::figures]] {con setup_rise 0.025 0.1 unsafe} window 3.3E-10]
}

refuses "flop check constraint runs with a window of zero" {hold_rise at 0.1 ns on CLK and 0.1 ns on D: the capture window is 0 s} {
    set text [floptest::printout [floptest::figures]]
    foreach run {far safe unsafe} {
        set text [floptest::edit $text "con hold_rise 0.1 0.1 $run" window 0]
    }
    floptest::constraints $text
}

# setup_fall at 0.025 and 0.1 ns is 67.75 ps, so its safe run is at 71.2 ps
refuses "flop check constraint run at another offset" {setup_fall at 0.025 ns on CLK and 0.1 ns on D: the safe run was at 0.0711 ns, not 0.0712 ns} {
    floptest::constraints [floptest::edit [floptest::printout [floptest::figures]] {con setup_fall 0.025 0.1 safe} offset 0.0711]
}

refuses "flop check constraint run missing" {ngspice printed no run of hold_rise at 0.025 ns on CLK and 0.5 ns on D, unsafe} {
    floptest::constraints [floptest::without [floptest::printout [floptest::figures]] {con hold_rise 0.025 0.5 unsafe}]
}

# DECK

# The deck written from the tt library's figures, once for the cases below
proc floptest::deck {} {
    variable deck
    if {![info exists deck]} {
        set deck [flop_check::deck_text tt [flop_check::figures [library]] /nonexistent/dff_tspc_2.spice]
    }
    return $deck
}

passes "flop check deck echoes records the reader takes" {
    set lines [split [floptest::deck] \n]
    set echoes [lsearch -all -inline $lines "echo FLOP*"]
    expect_equal "arc echoes" [llength [lsearch -all $echoes "echo FLOP arc *"]] [expr {2 * 4 * 3}]
    expect_equal "constraint echoes" [llength [lsearch -all $echoes "echo FLOP con *"]] [expr {4 * 3 * 3 * 3}]
    expect_equal "last echo" [lindex $echoes end] "echo FLOP done"
    set text [join [lmap line $echoes {regsub -all {\$&\w+} [string range $line 5 end] 1.0E-09}] \n]
    set records [flop_check::parse $text]
    expect_equal "records" [dict size $records] [expr {[llength $echoes] - 1}]
    foreach direction {rise fall} {
        foreach slew $flop_check::clock_transitions {
            foreach load $flop_check::loads {
                expect_equal "arc $direction $slew $load" [dict exists $records [list arc $direction $slew $load]] 1
            }
        }
    }
    foreach search [dict keys $flop_check::searches] {
        foreach cslew $flop_check::constraint_clocks {
            foreach dslew $flop_check::constraint_data {
                foreach run {far safe unsafe} {
                    expect_equal "$search $cslew $dslew $run" [dict exists $records [list con $search $cslew $dslew $run]] 1
                }
            }
        }
    }
}

# Times of every PWL in the alter lines of the runs whose headers match
# PATTERN
proc floptest::pwl_times {pattern} {
    set times {}
    set inside 0
    foreach line [split [deck] \n] {
        if {[string match "\\* *" $line]} {
            set inside [string match $pattern $line]
        } elseif {$inside && [regexp {^alter @v\w+\[pwl\] = \[ (.*) \]$} $line -> points]} {
            foreach {time level} $points {
                lappend times $time
            }
        }
    }
    return $times
}

foreach {name pattern count} {
    "constraint runs" "\\* \[SH\]*_*, * ns on CLK, * ns on D, entry *" 828
    "CLK to Q runs" "\\* CLK TO Q *" 288
} {
    passes "flop check PWL times of the $name lie on the 0.1 ps grid" [string map [list PATTERN [list $pattern] COUNT $count] {
        set times [floptest::pwl_times PATTERN]
        expect_equal "times" [llength $times] COUNT
        foreach time $times {
            set steps [expr {$time * 1e13}]
            if {abs($steps - round($steps)) > 1e-6} {
                error "PWL time $time s is not on the 0.1 ps grid"
            }
        }
    }]
}

# KNOWN MISSES

# Report of one held and one missed arc figure and one held constraint at tt
proc floptest::reported {known} {
    set arcs [list {{cell_rise 0.01 ns 0.002 pF} 0.1 0.101 1} {{fall_transition 1.2 ns 0.002 pF} 0.0389 0.0324 0}]
    set constraints [list {{setup_rise at 0.1 ns on CLK and 0.1 ns on D} -0.0142 {1 0} 1}]
    return [flop_check::report tt $arcs $constraints $known]
}

passes "flop check miss that is not listed fails the check" {
    lassign [floptest::reported {}] report_lines report_failed
    expect_equal "failed" $report_failed 1
    expect_equal "second line" [lindex $report_lines 1] "tt fall_transition 1.2 ns 0.002 pF: Liberty 38.9 ps, clocked run 32.4 ps (-16.7%) MISSES"
}

passes "flop check listed miss is printed with its reason and passes" {
    lassign [floptest::reported {{tt fall_transition 1.2 ns 0.002 pF} {coarse step}}] report_lines report_failed
    expect_equal "failed" $report_failed 0
    expect_equal "second line" [lindex $report_lines 1] "tt fall_transition 1.2 ns 0.002 pF: Liberty 38.9 ps, clocked run 32.4 ps (-16.7%) MISSES (known miss: coarse step)"
}

passes "flop check listed miss of another corner does not excuse this one" {
    lassign [floptest::reported {{ss fall_transition 1.2 ns 0.002 pF} {coarse step}}] report_lines report_failed
    expect_equal "failed" $report_failed 1
    expect_equal "lines" [llength $report_lines] 3
}

passes "flop check listed miss that holds is noted and passes" {
    lassign [floptest::reported {{tt fall_transition 1.2 ns 0.002 pF} {coarse step} {tt cell_rise 0.01 ns 0.002 pF} {old}}] report_lines report_failed
    expect_equal "failed" $report_failed 0
    expect_equal "first line" [lindex $report_lines 0] "tt cell_rise 0.01 ns 0.002 pF: Liberty 100.0 ps, clocked run 101.0 ps (+1.0%) holds (NOTE: listed as a known miss)"
}

passes "flop check listed miss that is not compared fails the check" {
    lassign [floptest::reported {{tt fall_transition 1.2 ns 0.002 pF} {coarse step} {tt cell_fall 9 ns 1 pF} {garbled}}] report_lines report_failed
    expect_equal "failed" $report_failed 1
    expect_equal "last line" [lindex $report_lines end] "tt cell_fall 9 ns 1 pF: listed as a known miss, but the check does not compare it"
}

file delete -force $floptest::scratch
