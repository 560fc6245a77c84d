namespace eval plan {}

# Every level of NAMES, the first name being the most significant
proc plan::states {names} {
    set count [llength $names]
    set states {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        for {set k 0} {$k < $count} {incr k} {
            dict set state [lindex $names $k] [expr {($code >> ($count - 1 - $k)) & 1}]
        }
        lappend states $state
    }
    return $states
}

# Liberty expression of a state, empty for no pins
proc plan::when {state} {
    set terms {}
    dict for {pin level} $state {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms { & }]
}

proc plan::value {cell output levels} {
    set logic [dict get $cell outputs $output logic]
    return [cells::evaluate $logic $levels]
}

proc plan::affects {cell input output} {
    set others [lsearch -all -inline -exact -not [dict get $cell inputs] $input]
    foreach state [plan::states $others] {
        if {[plan::value $cell $output [dict merge $state [list $input 0]]]
                != [plan::value $cell $output [dict merge $state [list $input 1]]]} {
            return 1
        }
    }
    return 0
}

# COMBINATIONAL ARCS

# One entry per input, output and sensitising state of the side inputs (the
# other inputs that affect the output). Inputs that do not affect the output
# are held at the first levels, counting up from all low, that keep every
# other output still while the input switches.
proc plan::arcs {cell} {
    set inputs [dict get $cell inputs]
    set arcs {}
    set id 0
    dict for {output -} [dict get $cell outputs] {
        set support {}
        set free {}
        foreach pin $inputs {
            if {[plan::affects $cell $pin $output]} {
                lappend support $pin
            } else {
                lappend free $pin
            }
        }
        foreach input $support {
            set side [lsearch -all -inline -exact -not $support $input]
            foreach state [plan::states $side] {
                set low [plan::value $cell $output [dict merge $state [list $input 0]]]
                set high [plan::value $cell $output [dict merge $state [list $input 1]]]
                if {$low == $high} {
                    continue
                }
                set held [plan::quiet $cell $output $input $state $free]
                lappend arcs [dict create id [incr id] input $input output $output \
                    side $state held $held when [plan::when $state] \
                    sense [expr {$high ? "positive_unate" : "negative_unate"}]]
            }
        }
    }
    return $arcs
}

proc plan::quiet {cell output input side free} {
    set candidates [plan::states $free]
    foreach held $candidates {
        set levels [dict merge $side $held]
        set still 1
        dict for {other -} [dict get $cell outputs] {
            if {$other ne $output
                    && [plan::value $cell $other [dict merge $levels [list $input 0]]]
                    != [plan::value $cell $other [dict merge $levels [list $input 1]]]} {
                set still 0
            }
        }
        if {$still} {
            return $held
        }
    }
    return [lindex $candidates 0]
}

# Output edge that an input edge gives on an arc
proc plan::output_edge {arc input_edge} {
    set positive [expr {[dict get $arc sense] eq "positive_unate"}]
    return [expr {($input_edge eq "rise") == $positive ? "rise" : "fall"}]
}

proc plan::first_arc {arcs input} {
    foreach arc $arcs {
        if {[dict get $arc input] eq $input} {
            return $arc
        }
    }
    error "no arc starts at $input"
}
