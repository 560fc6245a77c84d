source [file join [file dirname [file dirname [file normalize [info script]]]] char char.tcl]
source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval sweep {
    variable fanouts {1 2 3 4 5 6 7 8}      ;# one load copy for each
    variable on 1.0                         ;# ohm, switch closed
    variable off 1e12                       ;# ohm, switch open
    variable load_bound 0.1                 ;# pF, sizes the run window for eight copies
    # pg_2's A pin takes 44 fF, and with the 0.1 pF window its H output
    # stood at 1.768 V of 1.8 V at the end of the A rise at fanout 8 (tt).
    # Only its window is widened, because the time step that the wider
    # bound would also allow moved its delays by up to 1.8%.
    variable wide_windows {sky130_bl_sc_t16__pg_2 0.4}
    # The swept input is near a step, as the RC model of logical effort
    # assumes. A 0.1 ns ramp puts about 21 ps of its own slope into inv_1's
    # 32 ps intercept, which would read as parasitic delay.
    variable transition 0.01                ;# ns, full ramp of the swept input
    variable loads {copies mirrored}
}

# SWITCHES

# Each input pin of load copy K sits on one of three switches: to a DUT output
# (the swept pin of a copy that is in), to the DUT's own node of that pin (a
# side pin, held at the DUT's level) or to ground (the swept pin of a copy that
# is out). An open switch is 1e12 ohm, so a copy that is out stays still and
# draws under 2 pA from the DUT output.
proc sweep::to_output {copy pin output} {
    return rout_${copy}_[deck::node $pin]_[deck::node $output]
}

proc sweep::to_side {copy pin} {
    return rside_${copy}_[deck::node $pin]
}

proc sweep::to_ground {copy pin} {
    return rrest_${copy}_[deck::node $pin]
}

proc sweep::copy_node {copy pin} {
    return l${copy}_[deck::node $pin]
}

# MIRRORED LOAD

# A cell too large for nine copies in one deck is loaded by one real copy and
# a current mirror. The copy's swept pin takes the DUT output through a 0 V
# source that senses its current I, and an F source draws (h - 1) * I more
# from the output. Every copy of a real load has the same input waveform, the
# same side levels and an open output, so h of them draw exactly h * I. The
# gain is set by alter before each run, and a gain of 0 gives fanout 1.
#
# Against real copies, gray_aoi_2 at tt with the 10 ps ramp differs by at
# most 0.01 ps (0.024%) over every arc, state, edge and fanout, which is the
# rounding of the results to 5 digits:
#   tclsh study/sweep.tcl compare sky130_bl_sc_t16__gray_aoi_2 tt build/study/sweep/compare
proc sweep::sense {pin output} {
    return vsense_[deck::node $pin]_[deck::node $output]
}

proc sweep::sense_node {pin output} {
    return sense_[deck::node $pin]_[deck::node $output]
}

proc sweep::mirror {pin output} {
    return fmirror_[deck::node $pin]_[deck::node $output]
}

proc sweep::set_gain {pin output gain} {
    return "alter [sweep::mirror $pin $output] gain = $gain"
}

proc sweep::set_switch {name closed} {
    variable on
    variable off
    return "alter $name = [deck::number [expr {$closed ? $on : $off}]]"
}

# Every switch of every copy for a sweep of INPUT with all copies out, and
# every mirror off
proc sweep::all_out {cell input copies load} {
    set lines {}
    foreach copy $copies {
        foreach pin [dict get $cell inputs] {
            foreach output [dict keys [dict get $cell outputs]] {
                lappend lines [sweep::set_switch [sweep::to_output $copy $pin $output] 0]
            }
            lappend lines [sweep::set_switch [sweep::to_side $copy $pin] [expr {$pin ne $input}]] \
                [sweep::set_switch [sweep::to_ground $copy $pin] [expr {$pin eq $input}]]
        }
    }
    if {$load eq "mirrored"} {
        foreach pin [dict get $cell inputs] {
            foreach output [dict keys [dict get $cell outputs]] {
                lappend lines [sweep::set_gain $pin $output 0]
            }
        }
    }
    return $lines
}

proc sweep::check_load {load} {
    variable loads
    if {$load ni $loads} {
        error "unknown load '$load', expected one of: [join $loads {, }]"
    }
}

# Copies written into the deck for a load
proc sweep::copies {load} {
    variable fanouts
    return [expr {$load eq "copies" ? $fanouts : [lrange $fanouts 0 0]}]
}

# DECK

proc sweep::deck {name corner_name corner netlist models cell {load copies}} {
    variable fanouts
    variable load_bound
    variable wide_windows
    variable on
    variable off
    sweep::check_load $load
    set vdd [dict get $corner vdd]
    set inputs [dict get $cell inputs]
    set outputs [dict keys [dict get $cell outputs]]
    set count 0
    if {[llength $fanouts] < 1 || $fanouts ne [lmap copy $fanouts {incr count}]} {
        error "the fanouts '$fanouts' do not count up from 1, one copy at a time"
    }

    set title "* $name at $corner_name, logical-effort sweep"
    if {$load eq "mirrored"} {
        append title " with a mirrored load"
    }
    set lines [deck::head "$title written by study/sweep.tcl" $name $corner $netlist $models $cell]

    # load copies, every swept pin resting at ground
    set copies [sweep::copies $load]
    foreach copy $copies {
        lappend lines "" [deck::instance XLOAD$copy $name $cell [list sweep::copy_node $copy]]
        foreach pin $inputs {
            set node [sweep::copy_node $copy $pin]
            foreach output $outputs {
                set far [expr {$load eq "copies" ? [deck::node $output] : [sweep::sense_node $pin $output]}]
                lappend lines "[sweep::to_output $copy $pin $output] $node $far [deck::number $off]"
            }
            lappend lines "[sweep::to_side $copy $pin] $node [deck::node $pin] [deck::number $off]" \
                "[sweep::to_ground $copy $pin] $node 0 [deck::number $on]"
        }
    }
    if {$load eq "mirrored"} {
        lappend lines ""
        foreach pin $inputs {
            foreach output $outputs {
                set sense [sweep::sense $pin $output]
                lappend lines "$sense [deck::node $output] [sweep::sense_node $pin $output] 0" \
                    "[sweep::mirror $pin $output] [deck::node $output] 0 $sense 0"
            }
        }
    }
    set saved [lmap pin [list {*}$inputs {*}$outputs] {string cat v([deck::node $pin])}]
    lappend lines "" ".save [join $saved]" ""

    set window [deck::window]
    lappend lines ".control" "set num_threads=1" \
        "let slew = [deck::number [expr {$sweep::transition * 1e-9}]]"
    if {[dict exists $wide_windows $name]} {
        # stop time from the wide load, largest step from load_bound
        lappend lines "let load = [deck::number [expr {[dict get $wide_windows $name] * 1e-12}]]" \
            [lindex $window 0] [lindex $window 2]
        set window [lrange $window 1 1]
    }
    lappend lines "let load = [deck::number [expr {$load_bound * 1e-12}]]" {*}$window

    foreach arc [plan::arcs $cell] {
        set id [dict get $arc id]
        set input [dict get $arc input]
        set output [dict get $arc output]
        set levels [dict merge [dict get $arc side] [dict get $arc held]]
        foreach output_edge {rise fall} {
            set input_edge [expr {[plan::output_edge $arc rise] eq $output_edge ? "rise" : "fall"}]
            set settings [join [lmap {pin level} $levels {string cat $pin=$level}]]
            lappend lines "" "* ARC $id, $input $input_edge to $output $output_edge[expr {$settings eq {} ? {} : ", $settings"}]"
            dict for {pin level} $levels {
                lappend lines [deck::hold $pin $level $vdd]
            }
            lappend lines {*}[sweep::all_out $cell $input $copies $load] \
                [deck::ramp $input $input_edge $vdd $deck::start {$&slew}]
            foreach fanout $fanouts {
                lappend lines {*}[sweep::switch_in $input $output $fanout $load] \
                    {*}[sweep::run_one $id $input $input_edge $output $output_edge $fanout $vdd]
            }
        }
    }
    lappend lines "" "echo SWEEP done" ".endc" ".end"
    return [join [deck::indent $lines] \n]\n
}

# Raises the fanout from FANOUT - 1 to FANOUT. Real copies switch in one at a
# time. The mirrored load switches its one copy in for fanout 1 and then only
# raises the mirror's gain.
proc sweep::switch_in {input output fanout load} {
    set copy [expr {$load eq "copies" ? $fanout : 1}]
    set lines {}
    if {$copy == $fanout} {
        lappend lines [sweep::set_switch [sweep::to_ground $copy $input] 0] \
            [sweep::set_switch [sweep::to_output $copy $input $output] 1]
    }
    if {$load eq "mirrored"} {
        lappend lines [sweep::set_gain $input $output [expr {$fanout - 1}]]
    }
    return $lines
}

# Each measure starts at a value that it cannot end with, so one that finds
# nothing shows in the record as well as in the log: 0 s for the crossings,
# and the rail the output leaves for its level at the window's end.
proc sweep::run_one {id input input_edge output output_edge fanout vdd} {
    set half [expr {$vdd / 2}]
    set out [deck::node $output]
    set left [deck::number [expr {$output_edge eq "rise" ? 0 : $vdd}]]
    return [list \
        "tran \$&tmax \$&tstop 0 \$&tmax" \
        "let tin = 0" \
        "let tout = 0" \
        "let vend = $left" \
        [deck::crossing tin [deck::node $input] $half $input_edge] \
        [deck::crossing tout $out $half $output_edge] \
        "meas tran vend find v($out) at=\$&tend" \
        "echo SWEEP delay $id $output_edge $fanout \$&tin \$&tout \$&vend" \
        "destroy all"]
}

# PARSING

# Returns a dict of ID EDGE FANOUT to tin, tout and vend
proc sweep::parse {text} {
    set records [results::parse $text SWEEP {delay {3 3}}]
    return [expr {[dict exists $records delay] ? [dict get $records delay] : {}}]
}

# Delay (ps) of one record. The input must cross halfway up its ramp and the
# output must end at its new rail, so a glitch or a cut-off window cannot pass
# for a delay.
proc sweep::delay {numbers edge vdd what} {
    lassign $numbers tin tout vend
    set slew [expr {$sweep::transition * 1e-9}]
    if {$tin == 0 || $tout == 0} {
        error "$what: a crossing was not found"
    }
    if {abs($tin - ($deck::start + $slew / 2)) > 0.01 * $slew + 1e-13} {
        error "$what: the input crossed half the supply at $tin s, not halfway up its ramp"
    }
    if {$tout <= $deck::start} {
        error "$what: the output crossed half the supply at $tout s, before its input moved"
    }
    set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
    if {abs($vend - $rail) > $results::settle_share * $vdd} {
        error "$what: the output is at $vend V at the window's end, not settled at $rail V"
    }
    set delay [results::check "$what delay (ns)" [expr {($tout - $tin) * 1e9}] delay]
    return [expr {$delay * 1e3}]
}

# RESULT

# One entry per arc of char's plan and output edge. The delay at fanout h
# drives the DUT's own output parasitics plus the swept pin of h copies of
# the cell, whose other inputs sit at the DUT's levels and whose outputs are
# left open, so a copy's pin shows its gate and Miller charge but no output
# load of its own. The line is fitted over the fanouts with fit::line. LOAD
# names the way the copies were made.
proc sweep::result {name corner_name corner cell records load} {
    variable fanouts
    sweep::check_load $load
    set vdd [dict get $corner vdd]
    set arcs {}
    foreach arc [plan::arcs $cell] {
        set id [dict get $arc id]
        set input [dict get $arc input]
        set output [dict get $arc output]
        set levels [dict merge [dict get $arc side] [dict get $arc held]]
        set state {}
        foreach pin [dict get $cell inputs] {
            if {[dict exists $levels $pin]} {
                dict set state $pin [dict get $levels $pin]
            }
        }
        set settings [join [lmap {pin level} $state {string cat $pin=$level}]]
        foreach edge {rise fall} {
            set what "$input to $output $edge[expr {$settings eq {} ? {} : " with $settings"}]"
            set delays {}
            foreach copy $fanouts {
                set key [list $id $edge $copy]
                if {![dict exists $records $key]} {
                    error "ngspice printed no delay for $what at fanout $copy"
                }
                lappend delays [results::round [sweep::delay [dict get $records $key] $edge $vdd "$what at fanout $copy"]]
                dict unset records $key
            }
            if {[catch {fit::line $fanouts $delays} line]} {
                error "$what: $line (delays $delays ps)"
            }
            lappend arcs [dict create input $input output $output edge $edge state $state \
                delays_ps $delays \
                slope_ps [results::round [dict get $line slope]] \
                intercept_ps [results::round [dict get $line intercept]] \
                worst_residual_ps [results::round [dict get $line worst_residual]]]
        }
    }
    if {[dict size $records] > 0} {
        error "ngspice printed delay [lindex [dict keys $records] 0], which was not asked for"
    }
    return [dict create cell $name corner $corner_name vdd $vdd temp [dict get $corner temp] \
        transition_ns $sweep::transition fanouts $fanouts load $load arcs $arcs]
}

proc sweep::text {result} {
    set lines [list "# Written by study/sweep.tcl for [dict get $result cell] at [dict get $result corner]"]
    dict for {key value} $result {
        if {$key ne "arcs"} {
            lappend lines [list $key $value]
            continue
        }
        lappend lines "arcs \{"
        foreach entry $value {
            lappend lines "    \{"
            dict for {name field} $entry {
                lappend lines "        [list $name $field]"
            }
            lappend lines "    \}"
        }
        lappend lines "\}"
    }
    return [join $lines \n]\n
}

# RUN

# Load and device count of the deck. Real copies are used wherever the DUT
# and one copy per fanout fit in one deck, and the mirrored load elsewhere.
# LOAD forces one of them.
proc sweep::deck_devices {netlist name cell {load {}}} {
    variable fanouts
    set devices [char::check_netlist $netlist $name $cell]
    if {$load ne {}} {
        sweep::check_load $load
    }
    set real [expr {$devices * (1 + [llength $fanouts])}]
    if {$load eq "copies" && $real > $char::most_devices} {
        error "the deck would hold $real devices ([expr {1 + [llength $fanouts]}] copies of $devices),\
            more than the $char::most_devices that one deck may take"
    }
    if {$load eq {}} {
        set load [expr {$real > $char::most_devices ? "mirrored" : "copies"}]
    }
    if {$load eq "copies"} {
        return [list copies $real]
    }
    set total [expr {2 * $devices}]
    if {$total > $char::most_devices} {
        error "the deck would hold $total devices (2 copies of $devices) with a mirrored load,\
            more than the $char::most_devices that one deck may take"
    }
    return [list mirrored $total]
}

# OPTIONS may give netlists (a folder), models (deck lines) and load (copies
# or mirrored, to force one). Returns the result's path, the load and the
# device count.
proc sweep::sweep {name corner_name folder {options {}}} {
    set cell [cells::lookup $name]
    set corner [corners::lookup $corner_name]
    if {[dict exists $cell ff]} {
        error "$name is a flip-flop, and the sweep takes combinational cells only"
    }
    if {[dict get $cell inputs] eq {}} {
        error "$name has no inputs to sweep"
    }
    set netlists [expr {[dict exists $options netlists]
        ? [dict get $options netlists] : [file join $char::root build extracted]}]
    set netlist [file normalize [file join $netlists $name.spice]]

    file mkdir $folder
    set target [file join $folder $name.tcl]
    file delete $target
    set forced [expr {[dict exists $options load] ? [dict get $options load] : {}}]
    lassign [sweep::deck_devices $netlist $name $cell $forced] load devices

    set models [expr {[dict exists $options models]
        ? [dict get $options models] : [char::models [dict get $corner process]]}]
    set deck [sweep::deck $name $corner_name $corner $netlist $models $cell $load]
    set records [sweep::parse [char::run_ngspice [file join $folder $name] $deck]]
    set result [sweep::result $name $corner_name $corner $cell $records $load]

    set channel [open $target.part w]
    puts -nonewline $channel [sweep::text $result]
    close $channel
    file rename -force $target.part $target
    return [list $target $load $devices]
}

# COMPARISON OF THE TWO LOADS

# Largest difference in delay between two results of the same cell, in ps
# and in percent of the delay with real copies. The arcs, edges, states and
# fanouts must match one for one.
proc sweep::difference {copies mirrored} {
    foreach key {cell corner fanouts} {
        if {[dict get $copies $key] ne [dict get $mirrored $key]} {
            error "the results differ in $key: '[dict get $copies $key]' and '[dict get $mirrored $key]'"
        }
    }
    set fanouts [dict get $copies fanouts]
    set first [dict get $copies arcs]
    set second [dict get $mirrored arcs]
    if {[llength $first] != [llength $second]} {
        error "the results hold [llength $first] and [llength $second] arcs"
    }
    set worst_ps 0.0
    set worst_pct 0.0
    set at_ps {}
    set at_pct {}
    foreach one $first other $second {
        set what {}
        foreach key {input output edge state} {
            if {[dict get $one $key] ne [dict get $other $key]} {
                error "the results differ in arc $key: '[dict get $one $key]' and '[dict get $other $key]'"
            }
            lappend what [dict get $one $key]
        }
        set delays [dict get $one delays_ps]
        set others [dict get $other delays_ps]
        if {[llength $delays] != [llength $fanouts] || [llength $others] != [llength $fanouts]} {
            error "arc '$what' has [llength $delays] and [llength $others] delays for [llength $fanouts] fanouts"
        }
        foreach fanout $fanouts delay $delays again $others {
            foreach value [list $delay $again] {
                if {![results::is_number $value] || $value <= 0} {
                    error "arc '$what' at fanout $fanout: '$value' is not a delay"
                }
            }
            set ps [expr {abs($again - $delay)}]
            set pct [expr {100.0 * $ps / $delay}]
            if {$ps > $worst_ps} {
                set worst_ps $ps
                set at_ps [list {*}$what $fanout]
            }
            if {$pct > $worst_pct} {
                set worst_pct $pct
                set at_pct [list {*}$what $fanout]
            }
        }
    }
    return [dict create worst_ps $worst_ps at_ps $at_ps worst_pct $worst_pct at_pct $at_pct]
}

# Sweeps NAME with both loads into FOLDER/copies and FOLDER/mirrored
proc sweep::compare {name corner_name folder {options {}}} {
    set results {}
    foreach load {copies mirrored} {
        lassign [sweep::sweep $name $corner_name [file join $folder $load] \
            [dict merge $options [list load $load]]] path
        dict set results $load [results::load $path]
    }
    return [sweep::difference [dict get $results copies] [dict get $results mirrored]]
}

proc sweep::main {arguments} {
    set usage "usage: tclsh study/sweep.tcl CELL CORNER FOLDER\n   or: tclsh study/sweep.tcl compare CELL CORNER FOLDER"
    set started [clock milliseconds]
    if {[llength $arguments] == 4 && [lindex $arguments 0] eq "compare"} {
        lassign $arguments - name corner_name folder
        if {[catch {sweep::compare $name $corner_name $folder} message]} {
            puts stderr "sweep: comparing the loads of $name at $corner_name: $message"
            exit 1
        }
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        puts [format "sweep: %s at %s, mirrored against real copies, in %.1f s" $name $corner_name $seconds]
        puts [format "  largest difference %.4g ps (%s)" [dict get $message worst_ps] [dict get $message at_ps]]
        puts [format "  largest difference %.4g %% (%s)" [dict get $message worst_pct] [dict get $message at_pct]]
        return
    }
    if {[llength $arguments] != 3 || [lindex $arguments 0] eq "compare"} {
        puts stderr $usage
        exit 2
    }
    lassign $arguments name corner_name folder
    if {[catch {sweep::sweep $name $corner_name $folder} message]} {
        puts stderr "sweep: $name at $corner_name: $message"
        exit 1
    }
    lassign $message target load devices
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "sweep: %s at %s written to %s in %.1f s, %d devices in the deck, %s load" \
        $name $corner_name $target $seconds $devices $load]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sweep::main $argv
}
