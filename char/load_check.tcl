# Check that an output's arcs do not depend on the loads of the cell's other
# outputs, which its Liberty tables cannot show: a deck of its own runs each
# conditional arc of the output on the extracted cell with the other outputs
# at the least grid load and at their max_capacitance, and every delay and
# transition must be within 5% or 2 ps of the Liberty entry.
#
# usage: tclsh char/load_check.tcl LIBERTY CELL OUTPUT FOLDER
namespace eval load_check {
    variable folder [file dirname [file normalize [info script]]]
    variable root [file dirname $folder]
    variable slew 0.1                       ;# ns, the input ramp, on the index
    variable loads {0.005 0.05}             ;# pF on the checked output, on the index
    variable start 2e-11                    ;# s, the ramp begins here
    variable run_after 2e-09                ;# s, the run ends this long after the ramp
    # Largest time step. With every breakpoint on a 0.1 ps grid and the run
    # a whole number of steps after the ramp, no breakpoint falls half a
    # step past the whole steps from the one before it, where ngspice stops
    # on a time step of about 1e-24 s.
    variable step 5e-13
    variable settle_share 0.1               ;# the checked output ends within this share of the supply from its rail
}

source [file join $load_check::folder checks.tcl]

proc load_check::number {value} {
    return [format %.6g $value]
}

# LIBERTY

# The conditional arcs of OUTPUT in CELL, each {related when sense tables},
# where tables maps cell_rise, rise_transition, cell_fall and fall_transition
# to their entries at the check's slew and loads; the max_capacitance of
# every output; and the Liberty's thresholds, which must be 50% for delays
# and 20% to 80% with a derating of 0.6 for transitions
proc load_check::figures {path cell_name output} {
    variable slew
    variable loads
    set library [libread::read $path]
    set name [file tail $path]
    foreach {key expected} {input_threshold_pct 50 output_threshold_pct 50 slew_lower_threshold_pct 20
            slew_upper_threshold_pct 80} {
        foreach edge {rise fall} {
            set value [libread::attribute $library ${key}_$edge]
            if {![string is double -strict $value] || $value != $expected} {
                error "$name gives ${key}_$edge $value, and the check measures at $expected"
            }
        }
    }
    set derate [libread::attribute $library slew_derate_from_library]
    if {![string is double -strict $derate] || $derate != 0.6} {
        error "$name gives slew_derate_from_library $derate, and the check derates by 0.6"
    }
    set cell [libread::named $library cell $cell_name]
    set limits {}
    foreach pin [libread::groups $cell pin] {
        if {[libread::attribute $pin direction {}] eq "output"} {
            set pin_name [lindex $pin 2 0]
            if {[catch {libread::attribute $pin max_capacitance} limit]} {
                error "$name: $cell_name pin $pin_name has no max_capacitance"
            }
            dict set limits $pin_name [liberty::positive $limit "$name $cell_name $pin_name max_capacitance"]
        }
    }
    if {![dict exists $limits $output]} {
        error "$name: $cell_name has no output $output"
    }
    if {[dict size $limits] < 2} {
        error "$name: $cell_name has no output but $output, so no other load to vary"
    }
    set arcs {}
    foreach timing [libread::groups [libread::named $cell pin $output] timing] {
        set when [libread::attribute $timing when {}]
        if {$when eq {}} {
            continue
        }
        set related [libread::attribute $timing related_pin]
        set sense [libread::attribute $timing timing_sense]
        if {$sense ni {positive_unate negative_unate}} {
            error "$name: $cell_name $related to $output when $when is $sense"
        }
        set tables {}
        foreach table {cell_rise rise_transition cell_fall fall_transition} {
            set what "$name $cell_name $related to $output when $when $table"
            set values [checks::table $library $timing $table {input_net_transition total_output_net_capacitance} $what]
            foreach load $loads {
                dict set tables $table $load [checks::entry $values $slew $load $what]
            }
        }
        lappend arcs [list $related $when $sense $tables]
    }
    if {$arcs eq {}} {
        error "$name: $cell_name $output has no conditional arc"
    }
    return [dict create arcs $arcs limits $limits]
}

# Levels of the cell's inputs in an arc's state: WHEN is a conjunction of
# pins and negated pins
proc load_check::state {when} {
    set levels {}
    foreach term [split $when &] {
        set term [string trim $term]
        if {[regexp {^!\s*([A-Za-z_][A-Za-z0-9_]*)$} $term -> pin]} {
            set level 0
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $term]} {
            lassign [list $term 1] pin level
        } else {
            error "when condition '$when' is not a conjunction of pins"
        }
        if {[dict exists $levels $pin]} {
            error "when condition '$when' names $pin twice"
        }
        dict set levels $pin $level
    }
    return $levels
}

# DECK

# The runs: for every arc, input edge, load on OUTPUT and case of the other
# outputs' loads (least, at 2 fF, and limit, each at its max_capacitance)
proc load_check::cases {figures output} {
    variable loads
    set cases {}
    foreach arc [dict get $figures arcs] {
        lassign $arc related when sense
        foreach edge {rise fall} {
            set output_edge [expr {($sense eq "positive_unate") == ($edge eq "rise") ? "rise" : "fall"}]
            foreach load $loads {
                foreach others {least limit} {
                    lappend cases [dict create related $related when $when edge $edge \
                        output_edge $output_edge load $load others $others]
                }
            }
        }
    }
    return $cases
}

proc load_check::deck_text {corner cell_name figures output netlist} {
    variable slew
    variable start
    variable run_after
    variable step
    set settings [corners::lookup $corner]
    set vdd [dict get $settings vdd]
    set cell [cells::lookup $cell_name]
    set half [number [expr {$vdd / 2}]]
    set lines [deck::head "* Load check of $cell_name $output at $corner, written by char/load_check.tcl" \
        $cell_name $settings $netlist [char::models [dict get $settings process]] $cell]
    foreach pin [dict keys [dict get $cell outputs]] {
        lappend lines "[deck::load $pin] [deck::node $pin] 0 1e-15"
    }
    lappend lines "" ".control" "set num_threads=1"
    set ramp [expr {$slew * 1e-9}]
    set stop [expr {$start + $ramp + round($run_after / $step) * $step}]
    set out [deck::node $output]
    set k -1
    foreach case [cases $figures $output] {
        incr k
        dict with case {}
        set levels [state $when]
        if {[dict exists $levels $related]} {
            error "the arc from $related to $output holds $related in its condition '$when'"
        }
        lappend lines "" "* $related $edge to $output $output_edge when $when, $load pF, other outputs $others"
        foreach pin [dict get $cell inputs] {
            if {$pin eq $related} {
                lappend lines [deck::ramp $pin $edge $vdd $start [number $ramp]]
            } elseif {[dict exists $levels $pin]} {
                lappend lines [deck::hold $pin [dict get $levels $pin] $vdd]
            } else {
                error "the condition '$when' leaves $pin unset"
            }
        }
        dict for {pin limit} [dict get $figures limits] {
            set value [expr {$pin eq $output ? $load
                : ($others eq "least" ? [tcl::mathfunc::min {*}$grid::loads] : $limit)}]
            lappend lines "alter [deck::load $pin] [number [expr {$value * 1e-12}]]"
        }
        lappend lines "tran [number $step] [number $stop] 0 [number $step]" \
            [deck::crossing tin [deck::node $related] $half $edge] \
            [deck::crossing tout $out $half $output_edge] \
            [deck::crossing t20 $out [expr {0.2 * $vdd}] $output_edge] \
            [deck::crossing t80 $out [expr {0.8 * $vdd}] $output_edge] \
            "meas tran vend find v($out) at=[number [expr {$stop - 1e-13}]]" \
            "echo LOAD $k \$&tin \$&tout \$&t20 \$&t80 \$&vend" \
            "destroy all"
    }
    lappend lines "" "echo LOAD done" ".endc" ".end"
    return [join $lines \n]\n
}

# READING

# Dict of the case number (the order of load_check::cases) to
# {tin tout t20 t80 vend}
proc load_check::parse {text} {
    set records {}
    foreach line [checks::records $text LOAD] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 7 || [lindex $words 0] ne "LOAD" || ![regexp {^(0|[1-9][0-9]*)$} [lindex $words 1]]} {
            error "unparsed ngspice line '$line'"
        }
        foreach value [lrange $words 2 end] {
            if {![results::is_number $value]} {
                error "unparsed ngspice line '$line': '$value' is not a number"
            }
        }
        set key [lindex $words 1]
        if {[dict exists $records $key]} {
            error "ngspice printed case $key twice"
        }
        dict set records $key [lrange $words 2 end]
    }
    return $records
}

# JUDGING

# One line per compared figure: {what liberty simulated held}, in ns
proc load_check::judge {records figures output vdd} {
    variable settle_share
    set verdict {}
    set cases [cases $figures $output]
    foreach key [dict keys $records] {
        if {$key >= [llength $cases]} {
            error "ngspice printed case $key of [llength $cases]"
        }
    }
    foreach case $cases key [lsearch -all $cases *] {
        dict with case {}
        set what "$related $edge to $output $output_edge when $when, $load pF, other outputs $others"
        if {![dict exists $records $key]} {
            error "ngspice printed no run of $what"
        }
        lassign [dict get $records $key] tin tout t20 t80 vend
        set rail [expr {$output_edge eq "rise" ? $vdd : 0.0}]
        if {abs($vend - $rail) > $settle_share * $vdd} {
            error "$what: $output ends at $vend V, not at its rail"
        }
        if {$tout <= $tin} {
            error "$what: $output crossed half the supply at $tout s, before its input at $tin s"
        }
        if {$output_edge eq "rise" ? !($t20 < $tout && $tout < $t80) : !($t80 < $tout && $tout < $t20)} {
            error "$what: the output crossings at 20%, 50% and 80% are out of order"
        }
        set tables {}
        foreach arc [dict get $figures arcs] {
            if {[lindex $arc 0] eq $related && [lindex $arc 1] eq $when} {
                set tables [lindex $arc 3]
            }
        }
        foreach table [list cell_$output_edge ${output_edge}_transition] \
                value [list [expr {($tout - $tin) * 1e9}] [expr {abs($t80 - $t20) / 0.6 * 1e9}]] {
            set expected [dict get $tables $table $load]
            lappend verdict [list "$what, $table" $expected $value \
                [expr {abs($value - $expected) <= [checks::tolerance $expected]}]]
        }
    }
    return $verdict
}

proc load_check::report {corner cell verdict} {
    return [lmap line $verdict {
        lassign $line what expected value held
        format "%s %s %s: Liberty %.1f ps, run %.1f ps (%+.1f%%) %s" $corner $cell $what \
            [expr {$expected * 1e3}] [expr {$value * 1e3}] [expr {100.0 * ($value - $expected) / $expected}] \
            [expr {$held ? "holds" : "MISSES"}]
    }]
}

proc load_check::main {arguments} {
    variable root
    checks::arguments $arguments "tclsh char/load_check.tcl LIBERTY CELL OUTPUT FOLDER"
    lassign $arguments path cell output folder
    exit [checks::exit_status load_check {
        set corner [checks::corner $path]
        set vdd [dict get [corners::lookup $corner] vdd]
        set figures [figures $path $cell $output]
        set netlist [file join $root build extracted $cell.spice]
        set text [checks::simulate $corner $netlist $folder [list deck_text $corner $cell $figures $output]]
        set verdict [judge [parse $text] $figures $output $vdd]
        foreach line [report $corner $cell $verdict] {
            puts $line
        }
        checks::failed $verdict
    }]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    load_check::main $argv
}
