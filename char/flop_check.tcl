# Clocked check of dff_tspc_2's CLK-to-Q and constraint tables: a deck of
# its own runs the extracted flop from the plain operating point, with no
# forced node, through a storing cycle and a low phase before the measured
# edge, as on a chip, and sets the result beside the Liberty entries at a
# set of grid points.
#
# usage: tclsh char/flop_check.tcl LIBERTY FOLDER
namespace eval flop_check {
    variable folder [file dirname [file normalize [info script]]]
    variable root [file dirname $folder]
    variable cell sky130_bl_sc_t16__dff_tspc_2
    variable clock CLK
    variable data D
    variable output Q

    # CLOCKING (s)
    # Every clock edge of a run has the transition of the measured one, as
    # on a clock net. The storing cycle rises at store_rise and stays high
    # for HIGH, D takes its new level halfway through that high phase, and a
    # low phase of LOW comes before the measured edge.
    variable store_rise 2e-11
    variable high 1e-09
    variable low 2e-09
    variable data_ramp 1e-11                ;# D's move in the high phase
    variable run_after 4e-09                ;# CLK-to-Q runs end this long after the edge
    variable settle 3e-09                   ;# after the capture window, as the characteriser
    # Largest time step. ngspice stopped on a time step of about 1e-24 s where
    # a breakpoint fell exactly half a step past the whole steps from the one
    # before it (1737.5 ps at 1 ps). With every breakpoint on a 0.1 ps grid,
    # that cannot happen at 0.9 ps.
    variable step 9e-13

    # JUDGING
    variable capture_share 0.1              ;# Q within this share of the supply from its rail
    variable window_share 2                 ;# capture window, in nominal CLK-to-Q delays
    variable far 0.5                        ;# ns, D this far from the edge for the nominal run
    variable constraint_load 0.05           ;# pF on Q in setup and hold runs

    # POINTS (ns, pF), each on the Liberty index
    variable clock_transitions {0.01 0.1 0.5 1.2}
    variable loads {0.002 0.025 0.2}
    variable constraint_clocks {0.025 0.1 0.5}
    variable constraint_data {0.025 0.1 0.5}

    # Figures that miss for a known reason, "CORNER WHAT" to the reason.
    # They are printed with it and do not fail the check.
    variable known_miss {}

    # Stored level of Q and D before and after the measured D edge, as in
    # the characteriser's four searches
    variable searches {
        setup_rise {stored 0 from 0 to 1}
        hold_fall  {stored 0 from 1 to 0}
        setup_fall {stored 1 from 1 to 0}
        hold_rise  {stored 1 from 0 to 1}
    }
}

source [file join $flop_check::folder checks.tcl]

# LIBERTY

# The Liberty figures at the check's points: thresholds, the four CLK-to-Q
# tables and the four constraint tables
proc flop_check::figures {path} {
    variable cell
    variable clock
    variable data
    variable output
    variable clock_transitions
    variable loads
    variable constraint_clocks
    variable constraint_data
    set library [libread::read $path]
    set name [file tail $path]
    foreach key {input_threshold output_threshold slew_lower_threshold slew_upper_threshold} {
        set pair [lmap edge {rise fall} {
            liberty::positive [libread::attribute $library ${key}_pct_$edge] "$name ${key}_pct_$edge"
        }]
        if {[lindex $pair 0] != [lindex $pair 1]} {
            error "$name gives ${key}_pct_rise [lindex $pair 0] and ${key}_pct_fall [lindex $pair 1], and the check takes one of each"
        }
        dict set figures $key [lindex $pair 0]
    }
    dict set figures derate [liberty::positive [libread::attribute $library slew_derate_from_library] \
        "$name slew_derate_from_library"]

    set group [libread::named $library cell $cell]
    set found {}
    foreach timing [libread::groups [libread::named $group pin $output] timing] {
        if {[libread::attribute $timing related_pin] eq $clock
                && [libread::attribute $timing timing_type {}] eq "rising_edge"} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "$name: $cell pin $output has [llength $found] rising_edge timing groups on $clock, not 1"
    }
    set timing [lindex $found 0]
    foreach table {cell_rise rise_transition cell_fall fall_transition} {
        set what "$name $cell $table"
        set values [checks::table $library $timing $table {input_net_transition total_output_net_capacitance} $what]
        foreach slew $clock_transitions {
            foreach load $loads {
                dict set figures $table $slew $load [checks::entry $values $slew $load $what]
            }
        }
    }
    foreach type {setup_rising hold_rising} kind {setup hold} {
        set found {}
        foreach timing [libread::groups [libread::named $group pin $data] timing] {
            if {[libread::attribute $timing related_pin] eq $clock
                    && [libread::attribute $timing timing_type {}] eq $type} {
                lappend found $timing
            }
        }
        if {[llength $found] != 1} {
            error "$name: $cell pin $data has [llength $found] $type timing groups on $clock, not 1"
        }
        foreach edge {rise fall} {
            set what "$name $cell $type ${edge}_constraint"
            set values [checks::table $library [lindex $found 0] ${edge}_constraint \
                {related_pin_transition constrained_pin_transition} $what]
            foreach clock_slew $constraint_clocks {
                foreach data_slew $constraint_data {
                    set value [checks::entry $values $clock_slew $data_slew $what]
                    if {abs($value) + [checks::tolerance $value] >= $flop_check::far} {
                        error "$what is $value ns at $clock_slew and $data_slew ns, so its runs reach the check's far run at $flop_check::far ns"
                    }
                    dict set figures ${kind}_$edge $clock_slew $data_slew $value
                }
            }
        }
    }
    return $figures
}

# DECK

proc flop_check::number {value} {
    return [format %.6g $value]
}

# PWL text of the clock: the storing cycle, the low phase and the measured
# edge, every ramp SLEW seconds long
proc flop_check::clock_wave {vdd slew} {
    variable store_rise
    variable high
    set edge_start [edge_start $slew]
    set times [list 0 0 $store_rise 0 [expr {$store_rise + $slew}] $vdd \
        [expr {$store_rise + $slew + $high}] $vdd [expr {$store_rise + 2 * $slew + $high}] 0 \
        $edge_start 0 [expr {$edge_start + $slew}] $vdd 1 $vdd]
    return [join [lmap value $times {number $value}]]
}

# PWL text of D from its list of {start ramp level} moves after LEVEL at 0
proc flop_check::data_wave {level moves} {
    set points [list 0 $level]
    foreach move $moves {
        lassign $move start ramp to
        if {$start <= [lindex $points end-1]} {
            error "D moves at $start s, before its last move ends at [lindex $points end-1] s"
        }
        lappend points $start [lindex $points end] [expr {$start + $ramp}] $to
    }
    lappend points 1 [lindex $points end]
    return [join [lmap value $points {number $value}]]
}

# Start of the measured clock ramp, after the storing cycle and the low
# phase, and the time of D's first move, halfway through the high phase, for
# clock edges of SLEW seconds
proc flop_check::edge_start {slew} {
    variable store_rise
    variable high
    variable low
    return [expr {$store_rise + 2 * $slew + $high + $low}]
}

proc flop_check::data_move {slew} {
    variable store_rise
    variable high
    return [expr {$store_rise + $slew + $high / 2}]
}

proc flop_check::head {corner netlist} {
    variable cell
    set settings [corners::lookup $corner]
    return [list \
        "* Clocked check of $cell at $corner, written by char/flop_check.tcl" \
        {*}[char::models [dict get $settings process]] \
        ".include \"$netlist\"" \
        ".temp [dict get $settings temp]" \
        ".option method=gear" \
        "" \
        "VDD vdd 0 [dict get $settings vdd]" \
        "VD d 0 PWL(0 0 1 0)" \
        "VCLK clk 0 PWL(0 0 1 0)" \
        "XDUT d clk q vdd 0 $cell" \
        "CQ q 0 50f" \
        ".save v(q) v(clk) v(d)" \
        "" \
        ".control" \
        "set num_threads=1" \
        "let window = 0"]
}

# One CLK-to-Q run: D moves to its new level halfway through the high phase,
# and the measured clock edge captures it. Prints the clock's and Q's
# crossings and Q at the end.
proc flop_check::arc_run {figures vdd stored slew load} {
    variable step
    variable data_ramp
    variable run_after
    set slew_s [expr {$slew * 1e-9}]
    set start [edge_start $slew_s]
    set target [expr {1 - $stored}]
    set direction [expr {$target ? "rise" : "fall"}]
    set stop [expr {$start + $slew_s + $run_after}]
    set threshold [expr {[dict get $figures input_threshold] / 100.0 * $vdd}]
    set out [expr {[dict get $figures output_threshold] / 100.0 * $vdd}]
    set lower [expr {[dict get $figures slew_lower_threshold] / 100.0 * $vdd}]
    set upper [expr {[dict get $figures slew_upper_threshold] / 100.0 * $vdd}]
    set td [number [expr {$start - 1e-12}]]
    return [list \
        "" "* CLK TO Q $direction, $slew ns, $load pF" \
        "alter cq [number [expr {$load * 1e-12}]]" \
        "alter @vclk\[pwl\] = \[ [clock_wave $vdd $slew_s] \]" \
        "alter @vd\[pwl\] = \[ [data_wave [expr {$stored * $vdd}] [list [list [data_move $slew_s] $data_ramp [expr {$target * $vdd}]]]] \]" \
        "tran [number $step] [number $stop] 0 [number $step]" \
        "meas tran tin when v(clk)=[number $threshold] rise=1 td=$td" \
        "meas tran tout when v(q)=[number $out] $direction=1 td=$td" \
        "meas tran tlower when v(q)=[number $lower] $direction=1 td=$td" \
        "meas tran tupper when v(q)=[number $upper] $direction=1 td=$td" \
        "meas tran qend find v(q) at=[number [expr {$stop - 1e-13}]]" \
        "echo FLOP arc $direction $slew $load \$&tin \$&tout \$&tlower \$&tupper \$&qend" \
        "destroy all"]
}

# D's moves in one constraint run with clock edges of CSLEW seconds: hold
# runs first take D to the level that Q is to capture, halfway through the
# storing cycle's high phase, and every run ends with the measured D edge of
# DSLEW seconds centred at DATA_MID
proc flop_check::constraint_moves {entry vdd cslew dslew data_mid} {
    variable data_ramp
    set moves {}
    if {[dict get $entry from] != [dict get $entry stored]} {
        lappend moves [list [data_move $cslew] $data_ramp [expr {[dict get $entry from] * $vdd}]]
    }
    lappend moves [list [expr {$data_mid - $dslew / 2}] $dslew [expr {[dict get $entry to] * $vdd}]]
    return $moves
}

# Offsets (ns) of the three runs of a constraint entry of VALUE ns: FAR,
# then the entry moved by the tolerance to the safe side and to the other,
# each outward to a whole 0.1 ps, the grid of every breakpoint (see step)
proc flop_check::offsets {value} {
    variable far
    set tolerance [checks::tolerance $value]
    return [list $far [expr {ceil(($value + $tolerance) * 1e4 - 1e-6) / 1e4}] \
        [expr {floor(($value - $tolerance) * 1e4 + 1e-6) / 1e4}]]
}

# The three runs of one constraint entry: D FAR ns from the edge for the
# nominal CLK to Q and the window, then the entry moved by the tolerance to
# the safe side, which must capture, and to the other, which must not
proc flop_check::constraint_runs {figures vdd search cslew dslew} {
    variable searches
    variable step
    variable settle
    variable far
    variable window_share
    variable constraint_load
    set entry [dict get $searches $search]
    set kind [lindex [split $search _] 0]
    set value [dict get $figures $search $cslew $dslew]
    set target [dict get $entry [expr {$kind eq "setup" ? "to" : "from"}]]
    set direction [expr {$target ? "rise" : "fall"}]
    set start [edge_start [expr {$cslew * 1e-9}]]
    set clock_mid [expr {$start + $cslew * 1e-9 / 2}]
    set half [number [expr {$vdd / 2}]]
    set lines [list "" "* [string toupper $search], $cslew ns on CLK, $dslew ns on D, entry $value ns" \
        "alter cq [number [expr {$constraint_load * 1e-12}]]" \
        "alter @vclk\[pwl\] = \[ [clock_wave $vdd [expr {$cslew * 1e-9}]] \]"]
    foreach run {far safe unsafe} offset [offsets $value] {
        set sign [expr {$kind eq "setup" ? -1 : 1}]
        set data_mid [expr {$clock_mid + $sign * $offset * 1e-9}]
        set moves [constraint_moves $entry $vdd [expr {$cslew * 1e-9}] [expr {$dslew * 1e-9}] $data_mid]
        lappend lines "alter @vd\[pwl\] = \[ [data_wave [expr {[dict get $entry stored] * $vdd}] $moves] \]"
        if {$run eq "far"} {
            lappend lines "let tstop = [number [expr {$clock_mid + 2e-9 + $settle}]]" \
                "tran [number $step] \$&tstop 0 [number $step]" \
                "meas tran tq when v(q)=$half $direction=1 td=[number $clock_mid]" \
                "let window = $window_share * (tq - [number $clock_mid])"
        } else {
            lappend lines "let tstop = ceil(([number $clock_mid] + window + [number $settle]) * 1e13) / 1e13" \
                "tran [number $step] \$&tstop 0 [number $step]"
        }
        lappend lines \
            "let tcheck = [number $clock_mid] + window" \
            "let tlast = tstop - 1e-13" \
            "meas tran qwindow find v(q) at=\$&tcheck" \
            "meas tran qend find v(q) at=\$&tlast" \
            "echo FLOP con $search $cslew $dslew $run [number $offset] \$&window \$&qwindow \$&qend" \
            "destroy all"
    }
    return $lines
}

proc flop_check::deck_text {corner figures netlist} {
    variable clock_transitions
    variable loads
    variable searches
    variable constraint_clocks
    variable constraint_data
    set vdd [dict get [corners::lookup $corner] vdd]
    set lines [head $corner $netlist]
    foreach stored {0 1} {
        foreach slew $clock_transitions {
            foreach load $loads {
                lappend lines {*}[arc_run $figures $vdd $stored $slew $load]
            }
        }
    }
    foreach search [dict keys $searches] {
        foreach cslew $constraint_clocks {
            foreach dslew $constraint_data {
                lappend lines {*}[constraint_runs $figures $vdd $search $cslew $dslew]
            }
        }
    }
    lappend lines "" "echo FLOP done" ".endc" ".end"
    return [join $lines \n]\n
}

# READING

# Dict of {arc DIRECTION SLEW LOAD} to {tin tout tlower tupper qend} and of
# {con SEARCH CSLEW DSLEW RUN} to {offset window qwindow qend}, from the FLOP
# lines
proc flop_check::parse {text} {
    variable searches
    set records {}
    foreach line [checks::records $text FLOP] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 1] {
            arc {
                lassign $words - kind direction slew load
                set values [lrange $words 5 end]
                set ok [expr {[llength $words] == 10 && $direction in {rise fall}}]
                set key [list arc $direction $slew $load]
            }
            con {
                lassign $words - kind search cslew dslew run
                set values [lrange $words 6 end]
                set ok [expr {[llength $words] == 10 && [dict exists $searches $search]
                    && $run in {far safe unsafe}}]
                set key [list con $search $cslew $dslew $run]
            }
            default {
                set ok 0
                set values {}
            }
        }
        if {!$ok} {
            error "unparsed ngspice line '$line'"
        }
        foreach value [lrange $key 2 3] {
            if {![results::is_number $value]} {
                error "unparsed ngspice line '$line': '$value' is not a number"
            }
        }
        foreach value $values {
            if {![results::is_number $value]} {
                error "unparsed ngspice line '$line': '$value' is not a number"
            }
        }
        if {[dict exists $records $key]} {
            error "ngspice printed $key twice"
        }
        dict set records $key $values
    }
    return $records
}

# JUDGING

proc flop_check::record {records key what} {
    if {![dict exists $records $key]} {
        error "ngspice printed no run of $what"
    }
    return [dict get $records $key]
}

# One line per compared figure: {what liberty simulated held}, delays and
# transitions in ns
proc flop_check::judge_arcs {records figures vdd} {
    variable clock_transitions
    variable loads
    variable capture_share
    set verdict {}
    set derate [dict get $figures derate]
    foreach direction {rise fall} {
        set rail [expr {$direction eq "rise" ? $vdd : 0.0}]
        foreach slew $clock_transitions {
            foreach load $loads {
                set what "CLK to Q $direction at $slew ns and $load pF"
                lassign [record $records [list arc $direction $slew $load] $what] tin tout tlower tupper qend
                if {abs($qend - $rail) >= $capture_share * $vdd} {
                    error "$what: Q ends at $qend V, not at its new rail"
                }
                if {$tout <= $tin} {
                    error "$what: Q crossed at $tout s, before the clock at $tin s"
                }
                if {$direction eq "rise" ? !($tlower < $tout && $tout < $tupper) : !($tupper < $tout && $tout < $tlower)} {
                    error "$what: Q's crossings at the slew thresholds and the output threshold are out of order"
                }
                set delay [expr {($tout - $tin) * 1e9}]
                set transition [expr {abs($tupper - $tlower) * 1e9 / $derate}]
                foreach table [list cell_$direction ${direction}_transition] value [list $delay $transition] {
                    set expected [dict get $figures $table $slew $load]
                    lappend verdict [list "$table $slew ns $load pF" $expected $value \
                        [expr {abs($value - $expected) <= [checks::tolerance $expected]}]]
                }
            }
        }
    }
    return $verdict
}

# A run captures where Q is within the capture share of its new rail at the
# window and at the end of the run
proc flop_check::captured {qwindow qend target vdd} {
    variable capture_share
    set rail [expr {$target ? $vdd : 0.0}]
    return [expr {abs($qwindow - $rail) < $capture_share * $vdd && abs($qend - $rail) < $capture_share * $vdd}]
}

# One line per constraint entry: {what liberty {safe unsafe} held}, where
# held means the safe run captures and the unsafe run does not
proc flop_check::judge_constraints {records figures vdd} {
    variable searches
    variable constraint_clocks
    variable constraint_data
    variable far
    set verdict {}
    dict for {search entry} $searches {
        set kind [lindex [split $search _] 0]
        set target [dict get $entry [expr {$kind eq "setup" ? "to" : "from"}]]
        foreach cslew $constraint_clocks {
            foreach dslew $constraint_data {
                set value [dict get $figures $search $cslew $dslew]
                set what "$search at $cslew ns on CLK and $dslew ns on D"
                set windows {}
                set outcome {}
                foreach run {far safe unsafe} offset [offsets $value] {
                    lassign [record $records [list con $search $cslew $dslew $run] "$what, $run"] \
                        printed window qwindow qend
                    if {abs($printed - $offset) > 1e-6} {
                        error "$what: the $run run was at $printed ns, not $offset ns"
                    }
                    if {$window <= 0} {
                        error "$what: the capture window is $window s"
                    }
                    lappend windows $window
                    dict set outcome $run [captured $qwindow $qend $target $vdd]
                }
                if {[llength [lsort -unique $windows]] != 1} {
                    error "$what: the runs used the windows [join $windows {, }] s"
                }
                if {![dict get $outcome far]} {
                    error "$what: Q does not capture with D $far ns from the clock edge"
                }
                lappend verdict [list $what $value [list [dict get $outcome safe] [dict get $outcome unsafe]] \
                    [expr {[dict get $outcome safe] && ![dict get $outcome unsafe]}]]
            }
        }
    }
    return $verdict
}

# Report lines, one per compared figure, and whether the check fails: a
# figure that misses fails it unless KNOWN (a dict of "CORNER WHAT" to its
# reason) lists it. A listed figure that holds is noted, and a listed one
# that the check does not compare fails it.
proc flop_check::report {corner arcs constraints known} {
    set lines {}
    set failed 0
    set compared {}
    foreach line $arcs {
        lassign $line what expected value held
        lappend compared "$corner $what"
        lappend lines [format "%s %s: Liberty %.1f ps, clocked run %.1f ps (%+.1f%%) %s" $corner $what \
            [expr {$expected * 1e3}] [expr {$value * 1e3}] [expr {100.0 * ($value - $expected) / $expected}] \
            [verdict "$corner $what" $held $known failed]]
    }
    foreach line $constraints {
        lassign $line what value outcome held
        lassign $outcome safe unsafe
        lassign [offsets $value] - early late
        lappend compared "$corner $what"
        lappend lines [format "%s %s: Liberty %.1f ps, %s at %.1f ps, %s at %.1f ps %s" $corner $what \
            [expr {$value * 1e3}] [expr {$safe ? "captures" : "fails"}] [expr {$early * 1e3}] \
            [expr {$unsafe ? "captures" : "fails"}] [expr {$late * 1e3}] \
            [verdict "$corner $what" $held $known failed]]
    }
    dict for {key reason} $known {
        if {[lindex $key 0] eq $corner && $key ni $compared} {
            lappend lines "$key: listed as a known miss, but the check does not compare it"
            set failed 1
        }
    }
    return [list $lines $failed]
}

proc flop_check::verdict {key held known failedVar} {
    upvar 1 $failedVar failed
    if {$held} {
        return [expr {[dict exists $known $key] ? "holds (NOTE: listed as a known miss)" : "holds"}]
    }
    if {[dict exists $known $key]} {
        return "MISSES (known miss: [dict get $known $key])"
    }
    set failed 1
    return "MISSES"
}

proc flop_check::main {arguments} {
    variable root
    variable cell
    variable known_miss
    checks::arguments $arguments "tclsh char/flop_check.tcl LIBERTY FOLDER"
    lassign $arguments path folder
    exit [checks::exit_status flop_check {
        set corner [checks::corner $path]
        set vdd [dict get [corners::lookup $corner] vdd]
        set figures [figures $path]
        set netlist [file join $root build extracted $cell.spice]
        set records [parse [checks::simulate $corner $netlist $folder [list deck_text $corner $figures]]]
        set arcs [judge_arcs $records $figures $vdd]
        set constraints [judge_constraints $records $figures $vdd]
        lassign [report $corner $arcs $constraints $known_miss] lines failed
        foreach line $lines {
            puts $line
        }
        set failed
    }]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    flop_check::main $argv
}
