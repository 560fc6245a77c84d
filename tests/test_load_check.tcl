# OTHER-OUTPUT LOAD CHECK

source [file join $::root char load_check.tcl]
source [file join $::root tests check_cases.tcl]

namespace eval loadtest {
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] load_check_test_[pid]]
    variable vdd 1.8
    variable cell sky130_bl_sc_t16__pg_2
    variable output H
    # The pg_2 cell and the header of the tt Liberty file of commit 42733a3
    variable liberty [file join $::root tests fixtures load_check sky130_bl_sc_t16__tt_025C_1v80.lib]
}

proc loadtest::folder {} {
    variable scratch
    return [checkcase::folder $scratch]
}

# Figures of H on the fixture, read once
proc loadtest::figures {} {
    variable figures
    variable liberty
    variable cell
    variable output
    if {![info exists figures]} {
        set figures [load_check::figures $liberty $cell $output]
    }
    return $figures
}

# Sets the variable NAME to VALUE while SCRIPT runs
proc loadtest::with {name value script} {
    set kept [set $name]
    set $name $value
    try {
        uplevel 1 $script
    } finally {
        set $name $kept
    }
}

# LIBERTY COPIES

# Copy of the fixture after SCRIPT edits its text in `text`
proc loadtest::library {{script {}}} {
    variable liberty
    return [checkcase::library $liberty [folder] $script]
}

proc loadtest::replace {text old new} {
    return [checkcase::replace $text $old $new loadtest]
}

# Replaces the first OLD after the first ANCHOR
proc loadtest::replace_after {text anchor old new} {
    set from [string first $anchor $text]
    set at [expr {$from < 0 ? -1 : [string first $old $text $from]}]
    if {$at < 0} {
        error "loadtest: no '$old' after '$anchor' in the library"
    }
    return [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
}

# Removes a group. Each pattern is looked for from the line the one before
# it matched, and the last one matches the group's header line.
proc loadtest::without_group {text patterns} {
    set lines [split $text \n]
    set first 0
    foreach pattern $patterns {
        set first [lsearch -glob -start $first $lines $pattern]
        if {$first < 0} {
            error "loadtest: no line matches '$pattern'"
        }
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

# PRINTOUTS

# Number of the case in the order of load_check::cases
proc loadtest::index {related when edge load others} {
    variable output
    set index 0
    foreach case [load_check::cases [figures] $output] {
        if {[dict get $case related] eq $related && [dict get $case when] eq $when && [dict get $case edge] eq $edge
                && [dict get $case load] == $load && [dict get $case others] eq $others} {
            return $index
        }
        incr index
    }
    error "loadtest: no case $related $edge when $when, $load pF, $others"
}

proc loadtest::time {value} {
    return [format %.12e $value]
}

# ngspice's printout for a cell whose arcs match the fixture's entries,
# except for the CHANGES, a dict of case number to a dict of table to its
# true value (ns)
proc loadtest::printout {{changes {}}} {
    variable vdd
    variable output
    set tin [expr {$load_check::start + $load_check::slew * 1e-9 / 2}]
    set lines {"Circuit: * Load check of sky130_bl_sc_t16__pg_2 H at tt, written by char/load_check.tcl"
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000" "No. of Data Rows : 4268"}
    set index 0
    foreach case [load_check::cases [figures] $output] {
        set edge [dict get $case output_edge]
        set load [dict get $case load]
        foreach arc [dict get [figures] arcs] {
            if {[lindex $arc 0] eq [dict get $case related] && [lindex $arc 1] eq [dict get $case when]} {
                set tables [lindex $arc 3]
            }
        }
        set delay [dict get $tables cell_$edge $load]
        set transition [dict get $tables ${edge}_transition $load]
        if {[dict exists $changes $index cell_$edge]} {
            set delay [dict get $changes $index cell_$edge]
        }
        if {[dict exists $changes $index ${edge}_transition]} {
            set transition [dict get $changes $index ${edge}_transition]
        }
        set tout [expr {$tin + $delay * 1e-9}]
        set half [expr {$transition * 0.6e-9 / 2}]
        if {$edge eq "rise"} {
            set crossings [list [expr {$tout - $half}] [expr {$tout + $half}]]
        } else {
            set crossings [list [expr {$tout + $half}] [expr {$tout - $half}]]
        }
        set vend [expr {$edge eq "rise" ? $vdd : 0.0}]
        lappend lines "tin                 =  [time $tin]" \
            "LOAD $index [join [lmap value [list $tin $tout {*}$crossings] {time $value}]] $vend"
        incr index
    }
    lappend lines "LOAD done" "Note: Simulation executed from .control section"
    return [join $lines \n]
}

# Replaces one field of the record of case INDEX
proc loadtest::edit {text index field value} {
    set position [expr {2 + [lsearch -exact {tin tout t20 t80 vend} $field]}]
    set found 0
    set lines [lmap line [split $text \n] {
        if {[string match "LOAD $index *" $line]} {
            incr found
            set words [regexp -all -inline {\S+} $line]
            lset words $position $value
            set line [join $words]
        }
        set line
    }]
    if {$found != 1} {
        error "loadtest: $found records of case $index"
    }
    return [join $lines \n]
}

proc loadtest::field {text index field} {
    set line [lsearch -inline [split $text \n] "LOAD $index *"]
    return [lindex $line [expr {2 + [lsearch -exact {tin tout t20 t80 vend} $field]}]]
}

proc loadtest::without {text index} {
    set lines [lsearch -all -inline -not [split $text \n] "LOAD $index *"]
    if {[llength $lines] != [llength [split $text \n]] - 1} {
        error "loadtest: no single record of case $index"
    }
    return [join $lines \n]
}

proc loadtest::verdict {text} {
    variable vdd
    variable output
    return [load_check::judge [load_check::parse $text] [figures] $output $vdd]
}

# The verdict line named WHAT, and the names of the others that miss
proc loadtest::line {verdict what} {
    return [checkcase::line $verdict $what loadtest]
}

proc loadtest::misses {verdict {except {}}} {
    return [checkcase::misses $verdict $except]
}

# ARC STATES

foreach {when expected} {
    "!A" {A 0}
    "B" {B 1}
    "A & !B" {A 1 B 0}
    "!B&A" {B 0 A 1}
} {
    passes "load check state of '$when'" [list expect_equal "levels" [load_check::state $when] $expected]
}

foreach when {"A | B" "!(A & B)" "A & & B" "A & 1"} {
    refuses "load check state of the garbled condition '$when'" "when condition '$when' is not a conjunction of pins" \
        [list load_check::state $when]
}

# A condition that holds a pin at both levels can never be true, so no run
# can take it
refuses "load check state of the contradictory condition 'A & !A'" "when condition 'A & !A' *" {
    load_check::state "A & !A"
}

# LIBERTY FIGURES

passes "load check reads the arcs of pg_2 H" {
    set figures [load_check::figures $loadtest::liberty sky130_bl_sc_t16__pg_2 H]
    expect_equal "arcs" [lmap arc [dict get $figures arcs] {lrange $arc 0 2}] \
        {{A !B positive_unate} {A B negative_unate} {B !A positive_unate} {B A negative_unate}}
    foreach {arc table load expected} {
        0 cell_rise 0.05 0.24897
        0 cell_rise 0.005 0.11137
        1 fall_transition 0.005 0.06128
        2 cell_fall 0.005 0.11155
        3 rise_transition 0.05 0.19771
    } {
        expect_near "arc $arc $table at $load pF" [dict get [lindex [dict get $figures arcs] $arc 3] $table $load] $expected 1e-9
    }
    foreach arc [dict get $figures arcs] {
        expect_equal "tables of [lrange $arc 0 1]" [dict keys [lindex $arc 3]] {cell_rise rise_transition cell_fall fall_transition}
        expect_equal "loads of [lrange $arc 0 1]" [dict keys [dict get [lindex $arc 3] cell_rise]] $load_check::loads
    }
    expect_equal "outputs" [dict keys [dict get $figures limits]] {GN PN H}
    dict for {pin limit} [dict get $figures limits] {
        expect_near "$pin max_capacitance" $limit 0.2
    }
}

foreach {key old measured} {output_threshold_pct_fall 50.0 50 slew_lower_threshold_pct_rise 20.0 20} {
    refuses "load check library with $key at 40%" "sky130_bl_sc_t16__tt_025C_1v80.lib gives $key 40.0, and the check measures at $measured" [string map [list KEY $key OLD $old] {
        load_check::figures [loadtest::library {
            set text [loadtest::replace $text "KEY : OLD;" "KEY : 40.0;"]
        }] sky130_bl_sc_t16__pg_2 H
    }]
}

refuses "load check library with a derating of 0.5" {sky130_bl_sc_t16__tt_025C_1v80.lib gives slew_derate_from_library 0.5, and the check derates by 0.6} {
    load_check::figures [loadtest::library {
        set text [loadtest::replace $text "slew_derate_from_library : 0.6;" "slew_derate_from_library : 0.5;"]
    }] sky130_bl_sc_t16__pg_2 H
}

refuses "load check library without the cell" {no cell 'sky130_bl_sc_t16__pg_2' in library sky130_bl_sc_t16__tt_025C_1v80} {
    load_check::figures [loadtest::library {
        set text [loadtest::replace $text sky130_bl_sc_t16__pg_2 sky130_bl_sc_t16__pg_4]
    }] sky130_bl_sc_t16__pg_2 H
}

foreach {name pin} {"an output the cell lacks" Q "an input as the output" A} {
    refuses "load check of $name" "sky130_bl_sc_t16__tt_025C_1v80.lib: sky130_bl_sc_t16__pg_2 has no output $pin" \
        [list load_check::figures $loadtest::liberty sky130_bl_sc_t16__pg_2 $pin]
}

foreach pin {PN H} {
    refuses "load check library without the max_capacitance of $pin" "*$pin has no max_capacitance" [string map [list PIN $pin] {
        load_check::figures [loadtest::library {
            set text [loadtest::replace_after $text {pin ("PIN")} "max_capacitance : 0.200000;" ""]
        }] sky130_bl_sc_t16__pg_2 H
    }]
}

refuses "load check library without the cell_fall table of H from A when B" {sky130_bl_sc_t16__tt_025C_1v80.lib sky130_bl_sc_t16__pg_2 A to H when B cell_fall: 0 tables, not 1} {
    load_check::figures [loadtest::library {
        set text [loadtest::without_group $text {{*pin ("H")*} {*when : "B";*} {*cell_fall (*}}]
    }] sky130_bl_sc_t16__pg_2 H
}

refuses "load check load off the index" {*A to H when !B cell_rise: 0.04 is not on index_2 (0.002000, 0.005000, 0.012000, 0.025000, 0.050000, 0.100000, 0.200000)} {
    loadtest::with ::load_check::loads {0.005 0.04} {
        load_check::figures $loadtest::liberty sky130_bl_sc_t16__pg_2 H
    }
}

refuses "load check library whose delay template swaps its variables" {*A to H when !B cell_rise: template 'delay_template_7x7' has variables total_output_net_capacitance, input_net_transition, not input_net_transition, total_output_net_capacitance} {
    load_check::figures [loadtest::library {
        set text [checkcase::replace $text "variable_1 : input_net_transition;\n        variable_2 : total_output_net_capacitance;" \
            "variable_1 : total_output_net_capacitance;\n        variable_2 : input_net_transition;" swapped]
    }] sky130_bl_sc_t16__pg_2 H
}

refuses "load check cell with no output but the checked one" {sky130_bl_sc_t16__tt_025C_1v80.lib: sky130_bl_sc_t16__pg_2 has no output but H, so no other load to vary} {
    load_check::figures [loadtest::library {
        set text [loadtest::without_group $text {{*pin ("GN") \{*}}]
        set text [loadtest::without_group $text {{*pin ("PN") \{*}}]
    }] sky130_bl_sc_t16__pg_2 H
}

# CASES

passes "load check runs every arc, edge, load and case of the other loads" {
    set runs [load_check::cases [loadtest::figures] H]
    expect_equal "runs" [llength $runs] 32
    set sense {!B positive_unate B negative_unate !A positive_unate A negative_unate}
    set combinations {}
    foreach run $runs {
        set following [expr {[dict get $sense [dict get $run when]] eq "positive_unate"}]
        set expected_edge [expr {$following == ([dict get $run edge] eq "rise") ? "rise" : "fall"}]
        expect_equal "output edge of $run" [dict get $run output_edge] $expected_edge
        lappend combinations [lmap key {related when edge load others} {dict get $run $key}]
    }
    expect_equal "distinct runs" [llength [lsort -unique $combinations]] 32
    expect_equal "first run" [lindex $combinations 0] {A !B rise 0.005 least}
    expect_equal "last run" [lindex $combinations end] {B A fall 0.05 limit}
}

# DECK

# The deck written from the fixture's figures, once for the cases below
proc loadtest::deck {} {
    variable deck
    if {![info exists deck]} {
        set deck [load_check::deck_text tt sky130_bl_sc_t16__pg_2 [figures] H /nonexistent/pg_2.spice]
    }
    return $deck
}

# The runs of a deck, each the lines from its header comment to the next
proc loadtest::blocks {deck} {
    set blocks {}
    set inside 0
    foreach line [split $deck \n] {
        if {$line eq ".control"} {
            set inside 1
        } elseif {$inside && [string match "\\* *" $line]} {
            lappend blocks [list $line]
        } elseif {$inside && $line eq "echo LOAD done"} {
            break
        } elseif {[llength $blocks] > 0 && $line ne {}} {
            lset blocks end [list {*}[lindex $blocks end] $line]
        }
    }
    return $blocks
}

passes "load check deck echoes one record per case" {
    set deck_lines [split [loadtest::deck] \n]
    set echoes [lsearch -all -inline $deck_lines "echo LOAD*"]
    expect_equal "echoes" [llength $echoes] 33
    expect_equal "last echo" [lindex $echoes end] "echo LOAD done"
    foreach echo [lrange $echoes 0 end-1] number [lsearch -all [lrange $echoes 0 end-1] *] {
        expect_equal "echo $number" $echo "echo LOAD $number \$&tin \$&tout \$&t20 \$&t80 \$&vend"
    }
    set text [join [lmap echo $echoes {regsub -all {\$&\w+} [string range $echo 5 end] 1.0E-09}] \n]
    expect_equal "records" [dict keys [load_check::parse $text]] [lsearch -all [lrange $echoes 0 end-1] *]
}

passes "load check deck sets every output load of every case" {
    set blocks [loadtest::blocks [loadtest::deck]]
    set runs [load_check::cases [loadtest::figures] H]
    expect_equal "blocks" [llength $blocks] [llength $runs]
    foreach block $blocks run $runs number [lsearch -all $runs *] {
        set load [dict get $run load]
        set others [dict get $run others]
        set heading "* [dict get $run related] [dict get $run edge] to H [dict get $run output_edge] when [dict get $run when], $load pF, other outputs $others"
        expect_equal "header of case $number" [lindex $block 0] $heading
        set other [expr {$others eq "least" ? "2e-15" : "2e-13"}]
        set wanted [list "alter cgn $other" "alter cpn $other" "alter ch [format %.6g [expr {$load * 1e-12}]]"]
        expect_equal "loads of case $number" [lsearch -all -inline $block "alter c*"] $wanted
        expect_equal "echo of case $number" [lsearch -inline $block "echo *"] "echo LOAD $number \$&tin \$&tout \$&t20 \$&t80 \$&vend"
    }
}

passes "load check deck holds the other input at its condition's level" {
    foreach block [loadtest::blocks [loadtest::deck]] {
        regexp {^\* (\w) (rise|fall) to H \w+ when (!?)(\w)} [lindex $block 0] -> related edge negated held
        set volts [expr {$negated eq "!" ? 0 : 1.8}]
        expect_equal "hold in '[lindex $block 0]'" [lsearch -inline $block "alter @v[string tolower $held]*"] \
            "alter @v[string tolower $held]\[pulse\] = \[ $volts $volts 0 1 1 1 4 \]"
        set ramp [lsearch -inline $block "alter @v[string tolower $related]*"]
        set levels [expr {$edge eq "rise" ? "0 1.8" : "1.8 0"}]
        expect_equal "ramp levels in '[lindex $block 0]'" [lrange $ramp 4 5] $levels
    }
}

# Every ramp begins and ends on the 0.1 ps grid and every run ends a whole
# number of largest steps after its ramp
passes "load check deck runs a whole number of steps after the ramp" {
    set blocks [loadtest::blocks [loadtest::deck]]
    foreach block $blocks {
        set ramp [lsearch -inline -regexp $block {^alter @v\w+\[pulse\] = \[ \S+ \S+ [^0]}]
        lassign [lrange $ramp 6 7] ramp_start ramp_time
        set tran [lsearch -inline $block "tran *"]
        lassign [lrange $tran 1 2] largest stop
        expect_near "largest step" $largest 5e-13 1e-25
        foreach {what moment} [list "ramp start" $ramp_start "ramp end" [expr {$ramp_start + $ramp_time}]] {
            set grid_steps [expr {$moment * 1e13}]
            if {abs($grid_steps - round($grid_steps)) > 1e-6} {
                error "$what $moment s is not on the 0.1 ps grid in '[lindex $block 0]'"
            }
        }
        set run_steps [expr {($stop - $ramp_start - $ramp_time) / $largest}]
        if {abs($run_steps - round($run_steps)) > 1e-6 || $run_steps < 1} {
            error "the run ends [expr {$stop - $ramp_start - $ramp_time}] s after the ramp, $run_steps steps, in '[lindex $block 0]'"
        }
        set final [lsearch -inline $block "meas tran vend *"]
        if {![regexp {at=(\S+)$} $final -> at] || $at >= $stop || $at <= $stop - $largest} {
            error "vend is measured at '$final', not within the last step before $stop s"
        }
    }
}

# The other outputs' least case takes the smallest grid load, wherever the
# grid lists it
passes "load check deck takes the least grid load listed last" {
    loadtest::with ::grid::loads [lreverse $grid::loads] {
        set reordered [load_check::deck_text tt sky130_bl_sc_t16__pg_2 [loadtest::figures] H /nonexistent/pg_2.spice]
    }
    set first [lindex [loadtest::blocks $reordered] 0]
    expect_equal "header" [lindex $first 0] "* A rise to H rise when !B, 0.005 pF, other outputs least"
    expect_equal "loads" [lsearch -all -inline $first "alter c*"] {{alter cgn 2e-15} {alter cpn 2e-15} {alter ch 5e-15}}
}

# READING

passes "load check reads a full printout" {
    set records [load_check::parse [loadtest::printout]]
    expect_equal "cases" [dict keys $records] [lsearch -all [load_check::cases [loadtest::figures] H] *]
    set record [dict get $records [loadtest::index A !B rise 0.05 least]]
    expect_equal "fields" [llength $record] 5
    expect_near "delay" [expr {([lindex $record 1] - [lindex $record 0]) * 1e9}] 0.24897 1e-9
    expect_equal "fall record's end" [lindex [dict get $records [loadtest::index A B rise 0.005 limit]] 4] 0.0
}

refuses "load check printout without LOAD done" {ngspice output ends before its last record} {
    load_check::parse [join [lsearch -all -inline -not [split [loadtest::printout] \n] "LOAD done"] \n]
}

refuses "load check printout with a record after LOAD done" {ngspice printed after its last record: 'LOAD 3 *'} {
    set lines [split [loadtest::printout] \n]
    lappend lines [lsearch -inline $lines "LOAD 3 *"]
    load_check::parse [join $lines \n]
}

foreach {name line} {
    "a field missing" "LOAD 4 7.0E-11 2.0E-10 1.8E-10 2.2E-10"
    "a field too many" "LOAD 4 7.0E-11 2.0E-10 1.8E-10 2.2E-10 1.8 1.8"
    "a word for its case" "LOAD four 7.0E-11 2.0E-10 1.8E-10 2.2E-10 1.8"
    "a negative case" "LOAD -4 7.0E-11 2.0E-10 1.8E-10 2.2E-10 1.8"
    "a case with a leading zero" "LOAD 010 7.0E-11 2.0E-10 1.8E-10 2.2E-10 1.8"
    "a record marked LOADED" "LOADED 4 7.0E-11 2.0E-10 1.8E-10 2.2E-10 1.8"
} {
    refuses "load check printout with $name" "unparsed ngspice line '$line'" [list load_check::parse "$line\nLOAD done"]
}

refuses "load check printout with a measure that failed" {unparsed ngspice line 'LOAD 6 *': '$&tout' is not a number} {
    load_check::parse [loadtest::edit [loadtest::printout] 6 tout {$&tout}]
}

refuses "load check printout with a voltage that is no number" {unparsed ngspice line 'LOAD 9 *': 'nan' is not a number} {
    load_check::parse [loadtest::edit [loadtest::printout] 9 vend nan]
}

refuses "load check printout with a case twice" {ngspice printed case 7 twice} {
    set lines [split [loadtest::printout] \n]
    set at [lsearch $lines "LOAD 7 *"]
    load_check::parse [join [linsert $lines $at [lindex $lines $at]] \n]
}

# JUDGING

passes "load check holds for a cell that matches its Liberty" {
    set verdict [loadtest::verdict [loadtest::printout]]
    expect_equal "lines" [llength $verdict] 64
    expect_equal "misses" [loadtest::misses $verdict] {}
    lassign [loadtest::line $verdict "B fall to H rise when A, 0.05 pF, other outputs limit, rise_transition"] - expected value
    expect_near "Liberty" $expected 0.19771
    expect_near "simulated" $value 0.19771 1e-9
    lassign [loadtest::line $verdict "A rise to H fall when B, 0.005 pF, other outputs least, cell_fall"] - expected value
    expect_near "Liberty" $expected 0.06332
    expect_near "simulated" $value 0.06332 1e-9
}

# cell_rise of A to H when !B at 50 fF is 248.97 ps, so 12.45 ps wide, and
# rise_transition of B to H when A at 5 fF is 58.31 ps, so 2.92 ps wide
foreach {related when edge load table delta held} {
    A !B rise 0.05 cell_rise -0.0124 1
    A !B rise 0.05 cell_rise -0.0125 0
    A !B rise 0.05 cell_rise 0.0124 1
    A !B rise 0.05 cell_rise 0.0125 0
    B A fall 0.005 rise_transition -0.0029 1
    B A fall 0.005 rise_transition -0.0030 0
    B A fall 0.005 rise_transition 0.0029 1
    B A fall 0.005 rise_transition 0.0030 0
} {
    set side [expr {$delta < 0 ? "faster" : "slower"}]
    set reach [expr {$held ? "just inside" : "just past"}]
    passes "load check $table from $related when $when at $load pF $reach the tolerance, $side" [string map [list RELATED $related WHEN $when EDGE $edge LOAD $load TABLE $table DELTA $delta HELD $held] {
        set index [loadtest::index RELATED WHEN EDGE LOAD limit]
        set run [lindex [load_check::cases [loadtest::figures] H] $index]
        set what "RELATED EDGE to H [dict get $run output_edge] when WHEN, LOAD pF, other outputs limit, TABLE"
        set arc [lsearch -inline -exact -index 1 [dict get [loadtest::figures] arcs] WHEN]
        set expected [dict get [lindex $arc 3] TABLE LOAD]
        set verdict [loadtest::verdict [loadtest::printout [dict create $index [dict create TABLE [expr {$expected + DELTA}]]]]]
        lassign [loadtest::line $verdict $what] - - value held
        expect_near "simulated" $value [expr {$expected + DELTA}] 1e-9
        expect_equal "held" $held HELD
        expect_equal "other misses" [loadtest::misses $verdict $what] {}
    }]
}

# Every output must end within 0.18 V of its rail
foreach {name related when edge vend} {
    "rise 0.17 V short of its rail" A !B rise 1.63
    "fall 0.17 V short of its rail" B A rise 0.17
} {
    passes "load check output $name" [string map [list RELATED $related WHEN $when EDGE $edge VEND $vend] {
        set text [loadtest::edit [loadtest::printout] [loadtest::index RELATED WHEN EDGE 0.05 limit] vend VEND]
        expect_equal "misses" [loadtest::misses [loadtest::verdict $text]] {}
    }]
}

foreach {name related when edge vend what} {
    "rise 0.19 V short of its rail" A !B rise 1.61 "A rise to H rise when !B, 0.05 pF, other outputs limit"
    "fall 0.19 V short of its rail" B A rise 0.19 "B rise to H fall when A, 0.05 pF, other outputs limit"
} {
    refuses "load check output $name" "$what: H ends at $vend V, not at its rail" [string map [list RELATED $related WHEN $when EDGE $edge VEND $vend] {
        loadtest::verdict [loadtest::edit [loadtest::printout] [loadtest::index RELATED WHEN EDGE 0.05 limit] vend VEND]
    }]
}

foreach {name related when edge what} {
    "rise with its 20% and 80% crossings exchanged" B !A rise "B rise to H rise when !A, 0.005 pF, other outputs least"
    "fall with its 20% and 80% crossings exchanged" A B rise "A rise to H fall when B, 0.005 pF, other outputs least"
} {
    refuses "load check output $name" "$what: the output crossings at 20%, 50% and 80% are out of order" [string map [list RELATED $related WHEN $when EDGE $edge] {
        set index [loadtest::index RELATED WHEN EDGE 0.005 least]
        set text [loadtest::printout]
        set lower [loadtest::field $text $index t20]
        set upper [loadtest::field $text $index t80]
        loadtest::verdict [loadtest::edit [loadtest::edit $text $index t20 $upper] $index t80 $lower]
    }]
}

foreach {name related when edge field what} {
    "rise with its 80% crossing before its 50% one" A !B rise t80 "A rise to H rise when !B, 0.05 pF, other outputs least"
    "fall with its 20% crossing before its 50% one" B A rise t20 "B rise to H fall when A, 0.05 pF, other outputs least"
} {
    refuses "load check output $name" "$what: the output crossings at 20%, 50% and 80% are out of order" [string map [list RELATED $related WHEN $when EDGE $edge FIELD $field] {
        set index [loadtest::index RELATED WHEN EDGE 0.05 least]
        set text [loadtest::printout]
        loadtest::verdict [loadtest::edit $text $index FIELD [loadtest::time [expr {[loadtest::field $text $index tout] - 1e-13}]]]
    }]
}

foreach {name shift} {"before" -1e-12 "as" 0} {
    refuses "load check output crossing $name its input" {B rise to H rise when !A, 0.05 pF, other outputs least: H crossed half the supply at * s, before its input at * s} [string map [list SHIFT $shift] {
        set index [loadtest::index B !A rise 0.05 least]
        set text [loadtest::printout]
        set tin [loadtest::field $text $index tin]
        loadtest::verdict [loadtest::edit $text $index tout [loadtest::time [expr {$tin + SHIFT}]]]
    }]
}

refuses "load check run missing" {ngspice printed no run of A fall to H rise when B, 0.05 pF, other outputs limit} {
    loadtest::verdict [loadtest::without [loadtest::printout] [loadtest::index A B fall 0.05 limit]]
}

refuses "load check run past the last case" {ngspice printed case 32 of 32} {
    set lines [split [loadtest::printout] \n]
    set at [lsearch $lines "LOAD done"]
    set extra "LOAD 32 [lrange [lsearch -inline $lines "LOAD 31 *"] 2 end]"
    loadtest::verdict [join [linsert $lines $at $extra] \n]
}

# REPORT

passes "load check report of a held and a missed figure" {
    set verdict {
        {{B fall to H rise when A, 0.005 pF, other outputs least, rise_transition} 0.05831 0.056 1}
        {{A rise to H rise when !B, 0.05 pF, other outputs limit, cell_rise} 0.24897 0.262 0}
    }
    expect_equal "lines" [load_check::report tt sky130_bl_sc_t16__pg_2 $verdict] [list \
        "tt sky130_bl_sc_t16__pg_2 B fall to H rise when A, 0.005 pF, other outputs least, rise_transition: Liberty 58.3 ps, run 56.0 ps (-4.0%) holds" \
        "tt sky130_bl_sc_t16__pg_2 A rise to H rise when !B, 0.05 pF, other outputs limit, cell_rise: Liberty 249.0 ps, run 262.0 ps (+5.2%) MISSES"]
}

file delete -force $loadtest::scratch
