# Check of the characteriser's largest time step: one cell is characterised
# at the ends of the index (the sharpest and slowest ramps, the lightest and
# heaviest loads) twice, once with the step rule of char/deck.tcl and once
# with every term of it ten times finer, and each delay and transition entry
# must be within 5% or 2 ps of the finer run's, whichever is larger.
#
# usage: tclsh char/step_check.tcl CELL CORNER FOLDER
namespace eval step_check {
    variable folder [file dirname [file normalize [info script]]]
    variable transitions {0.01 1.2}         ;# ns, the ends of the index
    variable loads {0.002 0.2}              ;# pF
    variable fineness 10                    ;# the finer run's steps are this many times smaller
    variable tables {cell_rise rise_transition cell_fall fall_transition}
}

source [file join $step_check::folder checks.tcl]

# Characterises CELL at CORNER into FOLDER on the index ends, with the step
# rule of char/deck.tcl divided by DIVISOR, and returns the result
proc step_check::characterise {cell corner folder divisor} {
    variable transitions
    variable loads
    set grid::transitions $transitions
    set grid::loads $loads
    set deck::step [expr {$deck::step / $divisor}]
    set deck::step_per_farad [expr {$deck::step_per_farad / $divisor}]
    set deck::step_share [expr {$deck::step_share * $divisor}]
    try {
        set path [char::characterise $cell $corner $folder]
    } finally {
        set deck::step [expr {$deck::step * $divisor}]
        set deck::step_per_farad [expr {$deck::step_per_farad * $divisor}]
        set deck::step_share [expr {$deck::step_share / $divisor}]
    }
    return [results::load $path]
}

# Arcs of a result keyed by "RELATED to PIN when WHEN", each a dict of its
# delay and transition tables
proc step_check::arcs {result what} {
    variable tables
    if {![dict exists $result arcs] || [dict get $result arcs] eq {}} {
        error "$what has no arc"
    }
    set arcs {}
    foreach arc [dict get $result arcs] {
        foreach key {pin related_pin when} {
            if {![dict exists $arc $key]} {
                error "$what has an arc without $key"
            }
        }
        set name "[dict get $arc related_pin] to [dict get $arc pin]"
        if {[dict get $arc when] ne {}} {
            append name " when [dict get $arc when]"
        }
        if {[dict exists $arcs $name]} {
            error "$what has the arc $name twice"
        }
        foreach table $tables {
            if {![dict exists $arc $table]} {
                error "$what: $name has no $table"
            }
            dict set arcs $name $table [dict get $arc $table]
        }
    }
    return $arcs
}

# One line per entry, {what coarse fine held}, over every arc and table of
# the two results, which must hold the same arcs and table shapes
proc step_check::compare {coarse fine} {
    variable tables
    variable transitions
    variable loads
    set coarse_arcs [arcs $coarse "the run with the characteriser's step"]
    set fine_arcs [arcs $fine "the run with the finer step"]
    if {[lsort [dict keys $coarse_arcs]] ne [lsort [dict keys $fine_arcs]]} {
        error "the two runs hold different arcs: [dict keys $coarse_arcs] and [dict keys $fine_arcs]"
    }
    set verdict {}
    dict for {name entry} $coarse_arcs {
        foreach table $tables {
            set rows [dict get $entry $table]
            set fine_rows [dict get $fine_arcs $name $table]
            foreach rows_of [list $rows $fine_rows] {
                if {[llength $rows_of] != [llength $transitions]
                        || [llength [lsort -unique [lmap row $rows_of {llength $row}]]] != 1
                        || [llength [lindex $rows_of 0]] != [llength $loads]} {
                    error "$name $table is not a [llength $transitions] x [llength $loads] table"
                }
            }
            foreach slew $transitions row $rows fine_row $fine_rows {
                foreach load $loads value $row reference $fine_row {
                    foreach number [list $value $reference] {
                        if {![string is double -strict $number]} {
                            error "$name $table at $slew ns and $load pF holds '$number', which is not a number"
                        }
                    }
                    lappend verdict [list "$name $table $slew ns $load pF" $value $reference \
                        [expr {abs($value - $reference) <= [checks::tolerance $reference]}]]
                }
            }
        }
    }
    return $verdict
}

proc step_check::report {cell corner verdict} {
    set lines {}
    foreach line $verdict {
        lassign $line what value reference held
        lappend lines [format "%s %s %s: characteriser's step %.1f ps, ten times finer %.1f ps (%+.1f%%) %s" \
            $cell $corner $what [expr {$value * 1e3}] [expr {$reference * 1e3}] \
            [expr {100.0 * ($value - $reference) / $reference}] [expr {$held ? "holds" : "MISSES"}]]
    }
    return $lines
}

proc step_check::main {arguments} {
    variable fineness
    checks::arguments $arguments "tclsh char/step_check.tcl CELL CORNER FOLDER"
    lassign $arguments cell corner folder
    exit [checks::exit_status step_check {
        set coarse [characterise $cell $corner [file join $folder rule] 1]
        set fine [characterise $cell $corner [file join $folder fine] $fineness]
        set verdict [compare $coarse $fine]
        foreach line [report $cell $corner $verdict] {
            puts $line
        }
        checks::failed $verdict
    }]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    step_check::main $argv
}
