# STEP CHECK

source [file join $::root char step_check.tcl]

namespace eval steptest {}

# A result of one arc A to X with 2 x 2 tables, every entry VALUE ns but
# those that CHANGES gives as {table i j value}
proc steptest::result {{value 0.1} {changes {}}} {
    set arc [dict create pin X related_pin A sense positive_unate type combinational when {}]
    foreach table $step_check::tables {
        dict set arc $table [list [list $value $value] [list $value $value]]
    }
    foreach change $changes {
        lassign $change table i j entry
        set rows [dict get $arc $table]
        lset rows $i $j $entry
        dict set arc $table $rows
    }
    return [dict create cell sky130_bl_sc_t16__buf_8 arcs [list $arc]]
}

proc steptest::held {coarse fine} {
    return [lmap line [step_check::compare $coarse $fine] {lindex $line 3}]
}

passes "step check equal runs hold everywhere" {
    expect_equal "held" [lsort -unique [steptest::held [steptest::result] [steptest::result]]] 1
    expect_equal "entries" [llength [steptest::held [steptest::result] [steptest::result]]] 16
}

# 5% of 0.1 ns is 5 ps: 4.9 ps either way holds, 5.1 ps fails, whichever
# run is the larger
foreach {name coarse_entry fine_entry expected} {
    "coarse 4.9 ps slower" 0.1049 0.1 1
    "coarse 5.1 ps slower" 0.1051 0.1 0
    "coarse 4.9 ps faster" 0.0951 0.1 1
    "coarse 5.1 ps faster" 0.0949 0.1 0
} {
    passes "step check rise_transition $name" [string map [list COARSE $coarse_entry FINE $fine_entry EXPECTED $expected] {
        set coarse [steptest::result 0.1 {{rise_transition 1 0 COARSE}}]
        set fine [steptest::result 0.1 {{rise_transition 1 0 FINE}}]
        set verdict [step_check::compare $coarse $fine]
        set line [lsearch -inline -glob $verdict "{A to X rise_transition 1.2 ns 0.002 pF}*"]
        expect_equal "held" [lindex $line 3] EXPECTED
        expect_equal "misses" [llength [lsearch -all -index 3 $verdict 0]] [expr {1 - EXPECTED}]
    }]
}

# The 2 ps floor: a 30 ps entry holds 1.9 ps off and fails 2.1 ps off
foreach {name coarse_entry expected} {"1.9 ps" 0.0319 1 "2.1 ps" 0.0321 0} {
    passes "step check floor, a 30 ps entry $name off" [string map [list COARSE $coarse_entry EXPECTED $expected] {
        set verdict [step_check::compare [steptest::result 0.03 {{cell_fall 0 1 COARSE}}] [steptest::result 0.03]]
        expect_equal "held" [lindex [lsearch -inline -glob $verdict "{A to X cell_fall 0.01 ns 0.2 pF}*"] 3] EXPECTED
    }]
}

passes "step check report line" {
    set lines [step_check::report buf_8 ff_hot [list {{A to X rise_transition 1.2 ns 0.002 pF} 0.065 0.0589 0}]]
    expect_equal "line" $lines [list "buf_8 ff_hot A to X rise_transition 1.2 ns 0.002 pF: characteriser's step 65.0 ps, ten times finer 58.9 ps (+10.4%) MISSES"]
}

refuses "step check result without arcs" {the run with the characteriser's step has no arc} {
    step_check::compare [dict create cell x arcs {}] [steptest::result]
}

refuses "step check arc without a table" {the run with the finer step: A to X has no fall_transition} {
    set fine [steptest::result]
    set arc [lindex [dict get $fine arcs] 0]
    dict unset arc fall_transition
    step_check::compare [steptest::result] [dict create arcs [list $arc]]
}

refuses "step check arc twice" {the run with the finer step has the arc A to X twice} {
    set fine [steptest::result]
    set arc [lindex [dict get $fine arcs] 0]
    step_check::compare [steptest::result] [dict create arcs [list $arc $arc]]
}

refuses "step check runs with different arcs" {the two runs hold different arcs*} {
    set fine [steptest::result]
    set arc [lindex [dict get $fine arcs] 0]
    dict set arc related_pin B
    step_check::compare [steptest::result] [dict create arcs [list $arc]]
}

refuses "step check table of the wrong shape" {A to X cell_rise is not a 2 x 2 table} {
    set coarse [steptest::result]
    set arc [lindex [dict get $coarse arcs] 0]
    dict set arc cell_rise {{0.1 0.1}}
    step_check::compare [dict create arcs [list $arc]] [steptest::result]
}

refuses "step check entry that is no number" {A to X cell_rise at 1.2 ns and 0.2 pF holds 'x1', which is not a number} {
    step_check::compare [steptest::result 0.1 {{cell_rise 1 1 x1}}] [steptest::result]
}
