# CHARACTERISER

source [file join $::root char char.tcl]

namespace eval chartest {
    variable cases [file join $::root tests cases char]
    variable small {
        transitions {0.05 0.2}
        loads {0.005 0.05}
        clock_transitions {0.025 0.1}
        data_transitions {0.025 0.1}
    }
    variable runs 0
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] char_test_[pid]]
}

proc chartest::text {name} {
    variable cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Run folders go under one scratch folder, removed after the last case
proc chartest::folder {} {
    variable runs
    variable scratch
    set folder [file join $scratch run_[incr runs]]
    file mkdir $folder
    return $folder
}

# Runs BODY in the caller with the small grid and the given flip-flop
# settings, and puts everything back afterwards
proc chartest::small {settings body} {
    variable small
    set saved {}
    dict for {name value} $small {
        dict set saved ::grid::$name [set ::grid::$name]
        set ::grid::$name $value
    }
    dict for {name value} $settings {
        dict set saved ::$name [set ::$name]
        set ::$name $value
    }
    try {
        uplevel 1 $body
    } finally {
        dict for {name value} $saved {
            set $name $value
        }
    }
}

# Runs char/char.tcl as a command and returns its output, or raises what it
# printed when it exits non-zero
proc chartest::command {args} {
    if {[catch {exec tclsh [file join $::root char char.tcl] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "char.tcl did not run: $output"
        }
        error "exit [lindex $code 2]: $output"
    }
    return $output
}

proc chartest::stand_ins {} {
    variable cases
    return [list ".include \"[file join $cases stand_in_models.sp]\""]
}

proc chartest::expect_table {what actual expected} {
    foreach row $actual expected_row $expected {
        foreach value $row other $expected_row {
            expect_near $what $value $other 1e-9
        }
    }
}

# Adds the step records of one search, from pairs of offset (s) and whether
# Q captured
proc chartest::add_search {recordsVar search target steps} {
    upvar 1 $recordsVar records
    set rail [expr {$target ? 1.8 : 0.0}]
    set other [expr {1.8 - $rail}]
    set k 0
    foreach {offset captured} $steps {
        set level [expr {$captured ? $rail : $other}]
        dict set records step [list $search 0 0 $k] [list $offset $level $level 3e-10]
        incr k
    }
}

# Adds the records of one pulse search, from triples of width (s), CLK to Q
# (s, -1 where Q ended short of half the supply) and the level of Q at the
# end (V, on a 1.8 V supply)
proc chartest::add_pulse {recordsVar search steps} {
    upvar 1 $recordsVar records
    set k 0
    foreach {offset delay final} $steps {
        dict set records pulse [list $search $k] [list $offset $delay $final]
        incr k
    }
}

# CORNERS AND CELLS

refuses "char corner nokit" {unknown corner 'nokit'*} {
    corners::lookup nokit
}

passes "char corners of the specification" {
    expect_equal "corners" [dict keys $corners::table] {tt ss ff ff_hot}
    expect_equal "tt" [corners::lookup tt] {process tt vdd 1.80 temp 25}
    expect_equal "ss" [corners::lookup ss] {process ss vdd 1.60 temp 100}
    expect_equal "ff" [corners::lookup ff] {process ff vdd 1.95 temp -40}
    expect_equal "ff_hot" [corners::lookup ff_hot] {process ff vdd 1.95 temp 100}
}

passes "char corners and Liberty corners agree" {
    source [file join $::root char liberty.tcl]
    expect_equal "names" [dict keys $liberty::corners] [dict keys $corners::table]
    dict for {name corner} $corners::table {
        set conditions [dict get $liberty::corners $name]
        expect_near "$name voltage" [dict get $conditions voltage] [dict get $corner vdd]
        expect_near "$name temperature" [dict get $conditions temperature] [dict get $corner temp]
    }
}

refuses "char cell nokit" {unknown cell 'nokit_inv_4'} {
    cells::lookup nokit_inv_4
}

passes "char Liberty functions agree with their logic" {
    foreach name [cells::names] {
        set cell [cells::lookup $name]
        dict for {output entry} [dict get $cell outputs] {
            if {![dict exists $entry logic]} {
                continue
            }
            set logic [string map {& && | ||} [dict get $entry function]]
            foreach pin [dict get $cell inputs] {
                regsub -all "\\m$pin\\M" $logic "\$$pin" logic
            }
            foreach state [plan::states [dict get $cell inputs]] {
                expect_equal "$output of $name with $state" [cells::evaluate $logic $state] \
                    [cells::evaluate [dict get $entry logic] $state]
            }
        }
    }
}

passes "char gray_aoi_2 sensitising states" {
    set arcs [plan::arcs [cells::lookup sky130_bl_sc_t16__gray_aoi_2]]
    expect_equal "arcs" [lmap arc $arcs {list [dict get $arc input] [dict get $arc when]}] \
        {{GU {!PU & !GL}} {GU {!PU & GL}} {GU {PU & !GL}} {PU {!GU & GL}} {GL {!GU & PU}}}
    expect_equal "senses" [lsort -unique [lmap arc $arcs {dict get $arc sense}]] negative_unate
}

passes "char black cells hold the other output still" {
    set arcs [plan::arcs [cells::lookup sky130_bl_sc_t16__black_oai_2]]
    foreach arc $arcs {
        dict set held [list [dict get $arc input] [dict get $arc output] [dict get $arc when]] [dict get $arc held]
    }
    expect_equal "PUN to G" [dict get $held {PUN G {GUN & !GLN}}] {PLN 1}
    expect_equal "GUN to G" [dict get $held {GUN G {PUN & GLN}}] {PLN 0}
    expect_equal "PUN to P" [dict get $held {PUN P !PLN}] {GUN 0 GLN 0}
}

# COMMAND LINE

refuses "char command with an unknown cell" {exit 1: char: nokit at tt: unknown cell 'nokit'*} {
    chartest::command nokit tt [chartest::folder]
}

refuses "char command with an unknown corner" {exit 1: *unknown corner 'nokit'*} {
    chartest::command sky130_bl_sc_t16__inv_4 nokit [chartest::folder]
}

refuses "char command with two arguments" {exit 2: usage:*} {
    chartest::command sky130_bl_sc_t16__inv_4 tt
}

# NETLISTS

refuses "char missing netlist" {*sky130_bl_sc_t16__gray_aoi_2.spice is missing*} {
    char::characterise sky130_bl_sc_t16__gray_aoi_2 tt [chartest::folder] [list netlists $chartest::cases]
}

refuses "char netlist with its ports out of order" \
    {*gives sky130_bl_sc_t16__inv_4 the ports 'Y A VDD VSS', the cell table 'A Y VDD VSS'} {
    char::characterise sky130_bl_sc_t16__inv_4 tt [chartest::folder] \
        [list netlists [file join $chartest::cases swapped]]
}

foreach {count outcome} {300 passes 301 refuses} {
    set body {
        set path [file join [chartest::folder] inv.spice]
        set channel [open $path w]
        puts $channel ".subckt sky130_bl_sc_t16__inv_4 A Y VDD VSS"
        for {set k 0} {$k < COUNT} {incr k} {
            puts $channel "X$k Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15"
        }
        puts $channel ".ends"
        close $channel
        expect_equal "devices" [char::check_netlist $path sky130_bl_sc_t16__inv_4 \
            [cells::lookup sky130_bl_sc_t16__inv_4]] COUNT
    }
    set body [string map [list COUNT $count] $body]
    if {$outcome eq "passes"} {
        passes "char netlist of $count devices" $body
    } else {
        refuses "char netlist of $count devices" {*301 devices, more than the 300*} $body
    }
}

passes "char tap cell gets a result without logic" {
    set folder [chartest::folder]
    set path [char::characterise sky130_bl_sc_t16__tap_1 ss $folder \
        [list netlists [file join $::root cells tap]]]
    set result [results::load $path]
    expect_equal "pins" [dict get $result pins] {}
    expect_equal "arcs" [dict get $result arcs] {}
    expect_equal "vdd" [dict get $result vdd] 1.60
}

# PARSING

passes "char recorded inv_4 output" {
    chartest::small {} {
        set records [results::parse [chartest::text inv_4_tt.out]]
        set cell [cells::lookup sky130_bl_sc_t16__inv_4]
        set result [results::combinational sky130_bl_sc_t16__inv_4 tt [corners::lookup tt] $cell $records]
    }
    set arc [lindex [dict get $result arcs] 0]
    # A rising at 0.05 ns into 0.005 pF, from its record
    expect_near "cell_fall" [lindex [dict get $arc cell_fall] 0 0] [expr {(6.68584e-11 - 4.5e-11) * 1e9}] 1e-6
    expect_near "fall_transition" [lindex [dict get $arc fall_transition] 0 0] \
        [expr {(7.20924e-11 - 6.08605e-11) / 0.6 * 1e9}] 1e-6
    expect_equal "when" [dict get $arc when] {}
    expect_equal "first line" [lindex [split [results::text $result] \n] 0] "# written by char/char.tcl"
}

refuses "char empty ngspice output" {ngspice output ends before its last record} {
    results::parse [chartest::text empty.out]
}

refuses "char garbled ngspice output" {unparsed ngspice line 'CHAR arc 1 fall 0 1 *': 11 fields expected} {
    results::parse [chartest::text garbled.out]
}

refuses "char output without its last record" {ngspice output ends before its last record} {
    results::parse [string map {"CHAR done" ""} [chartest::text inv_4_tt.out]]
}

refuses "char record printed twice" {ngspice printed leak 1 twice} {
    results::parse [string map {"CHAR done" "CHAR leak 1 -1e-9\nCHAR done"} [chartest::text inv_4_tt.out]]
}

refuses "char measure printed as nan" {*'nan' is not a number} {
    results::parse "CHAR leak 0 nan\nCHAR done\n"
}

refuses "char record that was not asked for" {ngspice printed arc 2 rise 0 0, which was not asked for} {
    set extra "CHAR arc 2 rise 0 0 4.5E-11 6.7E-11 6E-11 7.2E-11 -1E-14 1.8 4.3E-10\nCHAR done"
    chartest::small {} {
        results::combinational sky130_bl_sc_t16__inv_4 tt [corners::lookup tt] \
            [cells::lookup sky130_bl_sc_t16__inv_4] \
            [results::parse [string map [list "CHAR done" $extra] [chartest::text inv_4_tt.out]]]
    }
}

refuses "char missing record" {ngspice printed no result for A to Y, output rise, 0.2 ns, 0.05 pF} {
    regsub -line {^CHAR arc 1 rise 1 1 .*$} [chartest::text inv_4_tt.out] {} text
    chartest::small {} {
        results::combinational sky130_bl_sc_t16__inv_4 tt [corners::lookup tt] \
            [cells::lookup sky130_bl_sc_t16__inv_4] [results::parse $text]
    }
}

# LIMITS

foreach {kind low high} {
    delay -1 5  transition 0 5  energy -0.5 5  capacitance 0 0.1
    leakage 0 10000  tie_leakage -0.001 10000  constraint -1 1  pulse_width 0 1
} {
    set below [expr {$low - 1e-6}]
    set above [expr {$high + 1e-6 * max(1, abs($high))}]
    refuses "char $kind just under $low" "$kind is $below, outside $low to $high" \
        [list results::check $kind $below $kind]
    refuses "char $kind just over $high" "$kind is $above, outside $low to $high" \
        [list results::check $kind $above $kind]
    passes "char $kind just inside both ends" [list apply {{kind low high} {
        results::check $kind [expr {$low + 1e-6}] $kind
        results::check $kind [expr {$high - 1e-6}] $kind
    }} $kind $low $high]
}

# Record of a rising output on a 0.1 ns ramp: 30 ps delay, 50 ps transition
namespace eval chartest {
    variable edge {4.5e-11 7.5e-11 6e-11 9e-11 -1e-13 1.8 1e-09}
}

proc chartest::edge {changes} {
    variable edge
    set numbers $edge
    dict for {index value} $changes {
        lset numbers $index $value
    }
    return [results::edge $numbers 0.05 0.005 rise 1.8 {-1e-10 -1e-10} "edge"]
}

passes "char output settled within 2%" {
    lassign [chartest::edge {5 1.7658}] delay transition
    expect_near delay $delay 0.03
    expect_near transition $transition 0.05
}

refuses "char output settled just outside 2%" {edge: the output is at 1.7622 V at the window's end*} {
    chartest::edge {5 1.7622}
}

refuses "char input crossing off its ramp" {edge: the input crossed half the supply at 4.6e-11 s*} {
    chartest::edge {0 4.6e-11}
}

refuses "char output crossing before its input moved" {edge: the output crossed half the supply at 1.9e-11 s*} {
    chartest::edge {1 1.9e-11 2 1.8e-11}
}

refuses "char output crossings out of order" {edge: the output crossings at 20%, 50% and 80% are out of order} {
    chartest::edge {2 9.5e-11}
}

refuses "char capacitance of the wrong sign" {rise capacitance of A (pF) is -*, outside 0 to 0.1} {
    set records {cap {{A rise} {1e-14 0.0} {A fall} {1e-14 1.8}}}
    results::capacitance records A Y {rise 0.0 fall 1.8} 1.8
}

# SLOWEST STATE

namespace eval chartest {
    # A is slower at entry (0 0) and B at (0 1), while B has the slower
    # transition at (0 0) and A at (0 1)
    variable state_a {
        cell_rise {{0.05 0.07}} rise_transition {{0.04 0.10}} rise_power {{0.011 0.012}}
        cell_fall {{0.03 0.09}} fall_transition {{0.06 0.08}} fall_power {{0.021 0.022}}
    }
    variable state_b {
        cell_rise {{0.04 0.08}} rise_transition {{0.06 0.09}} rise_power {{0.013 0.014}}
        cell_fall {{0.04 0.05}} fall_transition {{0.05 0.11}} fall_power {{0.023 0.024}}
    }
    variable slowest {
        cell_rise {{0.05 0.08}} rise_transition {{0.06 0.10}} rise_power {{0.011 0.014}}
        cell_fall {{0.04 0.09}} fall_transition {{0.06 0.11}} fall_power {{0.023 0.022}}
    }
}

foreach {name first second} {"A before B" state_a state_b "B before A" state_b state_a} {
    passes "char slowest state, $name" [list apply {{first second} {
        set worst [results::slowest [list [set chartest::$first] [set chartest::$second]]]
        dict for {table expected} $chartest::slowest {
            chartest::expect_table $table [dict get $worst $table] $expected
        }
    }} $first $second]
}

passes "char slowest state of each entry from recorded arcs" {
    chartest::small {} {
        set result [results::combinational sky130_bl_sc_t16__gray_aoi_2 tt [corners::lookup tt] \
            [cells::lookup sky130_bl_sc_t16__gray_aoi_2] [results::parse [chartest::text gray_aoi_2_states.out]]]
    }
    set arcs [lmap arc [dict get $result arcs] {
        expr {[dict get $arc related_pin] eq "GU" ? $arc : [continue]}
    }]
    expect_equal "GU arcs" [lmap arc $arcs {dict get $arc when}] {{!PU & !GL} {!PU & GL} {PU & !GL} {}}
    set worst [lindex $arcs end]
    chartest::expect_table cell_rise [dict get $worst cell_rise] {{0.05 0.09} {0.07 0.12}}
    chartest::expect_table rise_transition [dict get $worst rise_transition] {{0.06 0.12} {0.09 0.16}}
    chartest::expect_table rise_power [dict get $worst rise_power] {{0.012 0.0111} {0.0132 0.0123}}
    chartest::expect_table cell_fall [dict get $worst cell_fall] {{0.035 0.065} {0.07 0.08}}
    chartest::expect_table fall_transition [dict get $worst fall_transition] {{0.05 0.11} {0.08 0.13}}
    chartest::expect_table fall_power [dict get $worst fall_power] {{0.007 0.0061} {0.0052 0.0073}}
    set single [lmap arc [dict get $result arcs] {
        expr {[dict get $arc related_pin] eq "PU" ? [dict remove $arc when] : [continue]}
    }]
    expect_equal "PU arcs alike" [lindex $single 0] [lindex $single 1]
}

# SUM CELLS AND PG_2

passes "char xor2_2 states keep their own sense" {
    set arcs [plan::arcs [cells::lookup sky130_bl_sc_t16__xor2_2]]
    expect_equal "arcs" [lmap arc $arcs {list [dict get $arc input] [dict get $arc when] [dict get $arc sense]}] \
        {{H !C positive_unate} {H C negative_unate} {C !H positive_unate} {C H negative_unate}}
}

passes "char xnor2_2 states keep their own sense" {
    set arcs [plan::arcs [cells::lookup sky130_bl_sc_t16__xnor2_2]]
    expect_equal "arcs" [lmap arc $arcs {list [dict get $arc input] [dict get $arc when] [dict get $arc sense]}] \
        {{H !C negative_unate} {H C positive_unate} {C !H negative_unate} {C H positive_unate}}
}

passes "char pg_2 arcs of its three outputs" {
    set arcs [plan::arcs [cells::lookup sky130_bl_sc_t16__pg_2]]
    expect_equal "arcs" [lmap arc $arcs {list [dict get $arc input] [dict get $arc output] [dict get $arc when] [dict get $arc sense]}] [list {*}{
        {A GN B negative_unate} {B GN A negative_unate} {A PN !B negative_unate} {B PN !A negative_unate}
        {A H !B positive_unate} {A H B negative_unate} {B H !A positive_unate} {B H A negative_unate}
    }]
}

namespace eval chartest {
    # Two states of one non-unate pair on the small grid (ns), rows by input
    # transition. The first is slower at entries (0 0) and (1 1) and the
    # second at (0 1) and (1 0), and each has the slower transition where
    # the other has the slower delay.
    variable first_state {
        rise {{0.050 0.080} {0.090 0.130}} rise_transition {{0.05 0.11} {0.09 0.15}}
        fall {{0.040 0.070} {0.085 0.110}} fall_transition {{0.04 0.09} {0.10 0.12}}
    }
    variable second_state {
        rise {{0.045 0.090} {0.095 0.120}} rise_transition {{0.06 0.10} {0.08 0.16}}
        fall {{0.035 0.075} {0.090 0.105}} fall_transition {{0.05 0.08} {0.09 0.13}}
    }
    variable other_state {
        rise {{0.030 0.060} {0.070 0.100}} rise_transition {{0.04 0.08} {0.07 0.12}}
        fall {{0.030 0.060} {0.070 0.100}} fall_transition {{0.04 0.08} {0.07 0.12}}
    }
}

# Internal energy (pJ) of arc ID, EDGE and entry I J, unlike at every entry
proc chartest::energy {id edge i j} {
    return [expr {($edge eq "rise" ? 0.010 : 0.004) + 0.001 * $id + 0.0001 * (2 * $i + $j)}]
}

# ngspice records of a two-input cell NAME on the small grid at tt, with the
# tables of STATES (arc id to delays and transitions) and a leakage current
# of -1 nA in every state
proc chartest::records {name states} {
    set vdd 1.8
    set current -1e-9
    set stop 1.07e-09
    set cell [cells::lookup $name]
    set arcs [plan::arcs $cell]
    set lines {}
    foreach arc $arcs {
        set id [dict get $arc id]
        set tables [dict get $states $id]
        foreach edge {rise fall} {
            foreach slew {0.05 0.2} i {0 1} {
                foreach load {0.005 0.05} j {0 1} {
                    set tin [expr {$deck::start + $slew * 1e-9 / 2}]
                    set tout [expr {$tin + [lindex [dict get $tables $edge] $i $j] * 1e-9}]
                    set swing [expr {0.3 * [lindex [dict get $tables ${edge}_transition] $i $j] * 1e-9}]
                    set early [expr {$tout - $swing}]
                    set late [expr {$tout + $swing}]
                    lassign [expr {$edge eq "rise" ? [list $early $late] : [list $late $early]}] t20 t80
                    set final [expr {$edge eq "rise" ? $vdd : 0.0}]
                    set leak [expr {-$vdd * $current * ($stop - $deck::start)}]
                    set load_energy [expr {$edge eq "rise" ? $load * 1e-12 * $vdd * $final : 0.0}]
                    set charge [expr {-([energy $id $edge $i $j] * 1e-12 + $leak + $load_energy) / $vdd}]
                    lappend lines [format "CHAR arc %d %s %d %d %.12g %.12g %.12g %.12g %.12g %g %g" \
                        $id $edge $i $j $tin $tout $t20 $t80 $charge $final $stop]
                    set input_edge [expr {[plan::output_edge $arc rise] eq $edge ? "rise" : "fall"}]
                    set after [dict merge [dict get $arc side] [dict get $arc held] \
                        [list [dict get $arc input] [expr {$input_edge eq "rise" ? 1 : 0}]]]
                    dict for {other -} [dict get $cell outputs] {
                        if {$other ne [dict get $arc output]} {
                            lappend lines [format "CHAR rest %d %s %d %d %s %g" $id $edge $i $j $other \
                                [expr {[plan::value $cell $other $after] * $vdd}]]
                        }
                    }
                }
            }
        }
    }
    foreach input [dict get $cell inputs] {
        set first [plan::first_arc $arcs $input]
        foreach edge {rise fall} sign {-1 1} {
            set final [expr {[plan::output_edge $first $edge] eq "rise" ? $vdd : 0.0}]
            lappend lines [format "CHAR cap %s %s %.12g %g" $input $edge [expr {$sign * 0.004e-12 * $vdd}] $final]
        }
    }
    foreach state [plan::states [dict get $cell inputs]] {
        lappend lines "CHAR leak [join [dict values $state]] $current"
    }
    lappend lines "CHAR done"
    return [join $lines \n]\n
}

proc chartest::sum_result {name states} {
    small {} {
        set result [results::combinational $name tt [corners::lookup tt] [cells::lookup $name] \
            [results::parse [records $name $states]]]
    }
    return $result
}

proc chartest::arc_senses {result} {
    return [lmap arc [dict get $result arcs] {
        list [dict get $arc related_pin] [dict get $arc when] [dict get $arc sense]
    }]
}

foreach {name senses} {
    xor2_2 {{H !C positive_unate} {H C negative_unate} {H {} positive_unate} {H {} negative_unate}
            {C !H positive_unate} {C H negative_unate} {C {} positive_unate} {C {} negative_unate}}
    xnor2_2 {{H !C negative_unate} {H C positive_unate} {H {} positive_unate} {H {} negative_unate}
             {C !H negative_unate} {C H positive_unate} {C {} positive_unate} {C {} negative_unate}}
} {
    passes "char $name result keeps each state's sense" [list apply {{name senses} {
        set states [dict create 1 $chartest::first_state 2 $chartest::second_state \
            3 $chartest::other_state 4 $chartest::other_state]
        set result [chartest::sum_result sky130_bl_sc_t16__$name $states]
        expect_equal "senses" [chartest::arc_senses $result] [list {*}$senses]
    }} $name $senses]
}

# Each of the two H to S arcs with an empty when is its own state's, so
# neither takes an entry of the other state where that one is slower
foreach {order first second} {"!C slower first" first_state second_state "C slower first" second_state first_state} {
    passes "char xor2_2 empty-when arc of each sense keeps its own state, $order" [list apply {{first second} {
        set one [set chartest::$first]
        set two [set chartest::$second]
        set states [dict create 1 $one 2 $two 3 $chartest::other_state 4 $chartest::other_state]
        set result [chartest::sum_result sky130_bl_sc_t16__xor2_2 $states]
        set arcs [lmap arc [dict get $result arcs] {
            expr {[dict get $arc related_pin] eq "H" ? $arc : [continue]}
        }]
        expect_equal "H arcs" [lmap arc $arcs {list [dict get $arc when] [dict get $arc sense]}] \
            {{!C positive_unate} {C negative_unate} {{} positive_unate} {{} negative_unate}}
        foreach arc [lrange $arcs 2 3] tables [list $one $two] id {1 2} {
            set what "[dict get $arc sense] arc"
            foreach edge {rise fall} {
                chartest::expect_table "$what cell_$edge" [dict get $arc cell_$edge] [dict get $tables $edge]
                chartest::expect_table "$what ${edge}_transition" [dict get $arc ${edge}_transition] \
                    [dict get $tables ${edge}_transition]
                foreach row [dict get $arc ${edge}_power] i {0 1} {
                    foreach value $row j {0 1} {
                        expect_near "$what ${edge}_power" $value [chartest::energy $id $edge $i $j] 1e-7
                    }
                }
            }
        }
    }} $first $second]
}

namespace eval chartest {
    # Two more states on the grid of state_a and state_b, every delay and
    # transition below theirs and every energy above. C is slower at entry
    # (0 1) and D at (0 0), and C has the slower transition at (0 0).
    variable state_c {
        cell_rise {{0.020 0.035}} rise_transition {{0.030 0.050}} rise_power {{0.031 0.032}}
        cell_fall {{0.015 0.045}} fall_transition {{0.035 0.040}} fall_power {{0.041 0.042}}
    }
    variable state_d {
        cell_rise {{0.025 0.030}} rise_transition {{0.025 0.055}} rise_power {{0.033 0.034}}
        cell_fall {{0.020 0.040}} fall_transition {{0.030 0.035}} fall_power {{0.043 0.044}}
    }
    variable slowest_cd {
        cell_rise {{0.025 0.035}} rise_transition {{0.030 0.055}} rise_power {{0.033 0.032}}
        cell_fall {{0.020 0.045}} fall_transition {{0.035 0.040}} fall_power {{0.043 0.042}}
    }
}

# A made-up pin pair with two states of each sense. Each empty-when arc
# takes the slowest of its own sense only, whichever sense is the slower and
# in whichever order the states come.
foreach {name slow fast} {"positive states slower" {state_a state_b} {state_c state_d}
        "negative states slower" {state_c state_d} {state_a state_b}} {
    foreach order {"first before second" "second before first"} {
        passes "char empty-when arcs of a non-unate pair, $name, $order" [list apply {{slow fast order} {
            if {$order eq "second before first"} {
                set slow [lreverse $slow]
                set fast [lreverse $fast]
            }
            set members {}
            foreach positive $slow negative $fast number {1 2} {
                lappend members [list [dict create sense positive_unate when P$number] [set chartest::$positive]]
                lappend members [list [dict create sense negative_unate when N$number] [set chartest::$negative]]
            }
            set arcs [results::pair_arcs A Y $members]
            expect_equal "arcs" [lmap arc $arcs {list [dict get $arc when] [dict get $arc sense]}] [list {*}{
                {P1 positive_unate} {N1 negative_unate} {P2 positive_unate} {N2 negative_unate}
                {{} positive_unate} {{} negative_unate}
            }]
            set expected [dict create positive_unate [lsort $slow] negative_unate [lsort $fast]]
            foreach arc [lrange $arcs 4 5] {
                set pair [dict get $expected [dict get $arc sense]]
                set worst [expr {$pair eq {state_a state_b} ? $chartest::slowest : $chartest::slowest_cd}]
                dict for {table values} $worst {
                    chartest::expect_table "[dict get $arc sense] $table" [dict get $arc $table] $values
                }
            }
        }} $slow $fast $order]
    }
}

passes "char empty-when arc of a unate pair is the slowest of every state" {
    set members [list [list {sense negative_unate when B} $chartest::state_a] \
        [list {sense negative_unate when !B} $chartest::state_b]]
    set arcs [results::pair_arcs A Y $members]
    expect_equal "arcs" [lmap arc $arcs {list [dict get $arc when] [dict get $arc sense]}] \
        {{B negative_unate} {!B negative_unate} {{} negative_unate}}
    expect_equal "keys" [dict keys [lindex $arcs end]] [list {*}{
        pin related_pin sense type when cell_rise rise_transition rise_power cell_fall fall_transition fall_power
    }]
    dict for {table values} $chartest::slowest {
        chartest::expect_table $table [dict get [lindex $arcs end] $table] $values
    }
}

refuses "char empty-when arcs of a state without its fall tables" {*cell_fall*} {
    set members [list [list {sense positive_unate when B} $chartest::state_a] \
        [list {sense negative_unate when !B} [dict remove $chartest::state_c cell_fall fall_transition fall_power]]]
    results::pair_arcs A Y $members
}

passes "char pg_2 result keeps each state's sense" {
    set states [dict create 1 $chartest::other_state 2 $chartest::other_state 3 $chartest::other_state \
        4 $chartest::other_state 5 $chartest::first_state 6 $chartest::second_state \
        7 $chartest::first_state 8 $chartest::second_state]
    set result [chartest::sum_result sky130_bl_sc_t16__pg_2 $states]
    expect_equal "senses" [lmap arc [dict get $result arcs] {
        list [dict get $arc related_pin] [dict get $arc pin] [dict get $arc when] [dict get $arc sense]
    }] [list {*}{
        {A GN B negative_unate} {A GN {} negative_unate} {B GN A negative_unate} {B GN {} negative_unate}
        {A PN !B negative_unate} {A PN {} negative_unate} {B PN !A negative_unate} {B PN {} negative_unate}
        {A H !B positive_unate} {A H B negative_unate} {A H {} positive_unate} {A H {} negative_unate}
        {B H !A positive_unate} {B H A negative_unate} {B H {} positive_unate} {B H {} negative_unate}
    }]
}

refuses "char xor2_2 S falling where it must rise" {H to S when !C, output rise, 0.05 ns, 0.005 pF: the output is at 0 V*} {
    set states [dict create 1 $chartest::first_state 2 $chartest::second_state \
        3 $chartest::other_state 4 $chartest::other_state]
    set text [chartest::records sky130_bl_sc_t16__xor2_2 $states]
    regsub -line {^(CHAR arc 1 rise 0 0 \S+ \S+ \S+ \S+ \S+) 1.8 } $text {\1 0 } text
    chartest::small {} {
        results::combinational sky130_bl_sc_t16__xor2_2 tt [corners::lookup tt] \
            [cells::lookup sky130_bl_sc_t16__xor2_2] [results::parse $text]
    }
}

passes "char xor2_2 on stand-in models" {
    chartest::small {} {
        set path [char::characterise sky130_bl_sc_t16__xor2_2 tt [chartest::folder] \
            [list netlists [file join $::root cells xor2] models [chartest::stand_ins]]]
    }
    set result [results::load $path]
    expect_equal "senses" [chartest::arc_senses $result] [list {*}{
        {H !C positive_unate} {H C negative_unate} {H {} positive_unate} {H {} negative_unate}
        {C !H positive_unate} {C H negative_unate} {C {} positive_unate} {C {} negative_unate}
    }]
    foreach arc [dict get $result arcs] {
        foreach table {cell_rise cell_fall} {
            foreach row [dict get $arc $table] {
                foreach value $row {
                    if {$value <= 0} {
                        error "[dict get $arc related_pin] when '[dict get $arc when]' $table holds $value"
                    }
                }
            }
        }
    }
}

# LOAD LIMIT

namespace eval chartest {
    # Worst row of the made-up output's rise transitions on the grid of
    # char/grid.tcl. It crosses the 1.2 ns top between 0.1 and 0.2 pF, at
    # 0.1 + (1.2 - 0.62) / (1.23 - 0.62) x 0.1 = 0.1950820 pF.
    variable crossing {0.03 0.05 0.09 0.17 0.32 0.62 1.23}
    variable inside {0.03 0.05 0.09 0.17 0.32 0.62 1.19}
}

# A 7 x 7 table whose last row is WORST and whose other rows are scaled down
proc chartest::transition_table {worst} {
    set rows {}
    for {set i 0} {$i < 7} {incr i} {
        set share [expr {0.7 + 0.05 * $i}]
        lappend rows [lmap value $worst {format %.5g [expr {$value * $share}]}]
    }
    return $rows
}

# An arc of output Y whose fall transitions are 0.9 of its rise transitions
proc chartest::limit_arc {worst {related A} {when {}}} {
    set rise [chartest::transition_table $worst]
    set fall [lmap row $rise {lmap value $row {format %.5g [expr {$value * 0.9}]}}]
    return [dict create pin Y related_pin $related when $when rise_transition $rise fall_transition $fall]
}

proc chartest::set_arc_entry {arcVar table row column value} {
    upvar 1 $arcVar arc
    set rows [dict get $arc $table]
    lset rows $row $column $value
    dict set arc $table $rows
}

proc chartest::limit {arcs} {
    return [results::max_capacitance $grid::transitions $grid::loads $arcs "demo_aoi_1 output Y"]
}

passes "char max_capacitance where the transition passes the index top below the top load" {
    expect_equal "max_capacitance" [chartest::limit [list [chartest::limit_arc $chartest::crossing]]] 0.195081
}

passes "char max_capacitance inside the index keeps the grid's top load" {
    expect_equal "max_capacitance" [chartest::limit [list [chartest::limit_arc $chartest::inside]]] 0.2
}

# 0.1 + 0.58 / 0.58001 x 0.1 = 0.19999828 pF
passes "char max_capacitance with one entry a hair over the index top" {
    set arc [chartest::limit_arc $chartest::inside]
    chartest::set_arc_entry arc fall_transition 3 6 1.20001
    expect_equal "max_capacitance" [chartest::limit [list $arc]] 0.199998
}

foreach {name value} {"exactly at" 1.2 "a hair under" 1.19999} {
    passes "char max_capacitance with one entry $name the index top" [list apply {{value} {
        set arc [chartest::limit_arc $chartest::inside]
        chartest::set_arc_entry arc fall_transition 3 6 $value
        expect_equal "max_capacitance" [chartest::limit [list $arc]] 0.2
    }} $value]
}

# The first column past the top sets the limit, though later ones fall back
# inside: 0.012 + 1.11 / 1.11001 x 0.013 = 0.02499988 pF
passes "char max_capacitance with a middle column a hair over the index top" {
    set arc [chartest::limit_arc $chartest::inside]
    chartest::set_arc_entry arc rise_transition 0 3 1.20001
    expect_equal "max_capacitance" [chartest::limit [list $arc]] 0.024999
}

# Entries of 1.5 and 1.4 ns at 0.2 pF give 0.1659091 and 0.1743590 pF, so
# a pick of the smaller shows
proc chartest::unequal_pair {layout first second} {
    set arc [chartest::limit_arc $chartest::inside]
    set other [chartest::limit_arc $chartest::inside A {!B}]
    switch -- $layout {
        tables {
            chartest::set_arc_entry arc rise_transition 2 6 $first
            chartest::set_arc_entry arc fall_transition 2 6 $second
            set arcs [list $arc]
        }
        rows {
            chartest::set_arc_entry arc rise_transition 1 6 $first
            chartest::set_arc_entry arc rise_transition 5 6 $second
            set arcs [list $arc]
        }
        arcs {
            chartest::set_arc_entry other fall_transition 4 6 $first
            chartest::set_arc_entry arc fall_transition 4 6 $second
            set arcs [list $other $arc]
        }
    }
    return [chartest::limit $arcs]
}

foreach layout {tables rows arcs} {
    foreach {order first second} {"first worst" 1.5 1.4 "second worst" 1.4 1.5} {
        passes "char max_capacitance from the worst of two $layout, $order" [list apply {{layout first second} {
            expect_equal "max_capacitance" [chartest::unequal_pair $layout $first $second] 0.165909
        }} $layout $first $second]
    }
}

refuses "char max_capacitance with the lightest load past the index top" \
        {demo_aoi_1 output Y: fall_transition of B to Y when !A reaches 1.21 ns at the lightest load (0.002 pF), beyond the 1.2 ns top of the transition index} {
    set arc [chartest::limit_arc $chartest::inside B !A]
    chartest::set_arc_entry arc fall_transition 6 0 1.21
    chartest::limit [list [chartest::limit_arc $chartest::inside] $arc]
}

refuses "char max_capacitance of an output without arcs" {demo_aoi_1 output Y has no arc, *} {
    chartest::limit {}
}

refuses "char max_capacitance without a fall transition table" {demo_aoi_1 output Y: fall_transition of A to Y is missing} {
    chartest::limit [list [dict remove [chartest::limit_arc $chartest::crossing] fall_transition]]
}

foreach {name value} {text fast NaN nan Inf Inf empty {}} {
    refuses "char max_capacitance with a transition entry of $name" \
            "demo_aoi_1 output Y: rise_transition of A to Y when B row 3 column 4 is '$value', not a number" [list apply {{value} {
        set arc [chartest::limit_arc $chartest::crossing A B]
        chartest::set_arc_entry arc rise_transition 2 3 $value
        chartest::limit [list $arc]
    }} $value]
}

refuses "char max_capacitance with a table of 6 rows" {demo_aoi_1 output Y: fall_transition of A to Y does not hold 7 rows} {
    set arc [chartest::limit_arc $chartest::crossing]
    dict set arc fall_transition [lrange [dict get $arc fall_transition] 0 5]
    chartest::limit [list $arc]
}

refuses "char max_capacitance with a table of 8 rows" {demo_aoi_1 output Y: rise_transition of A to Y does not hold 7 rows} {
    set arc [chartest::limit_arc $chartest::crossing]
    dict lappend arc rise_transition [lindex [dict get $arc rise_transition] end]
    chartest::limit [list $arc]
}

refuses "char max_capacitance with a row of 6 entries" {demo_aoi_1 output Y: rise_transition of A to Y row 2 does not hold 7 entries} {
    set arc [chartest::limit_arc $chartest::crossing]
    set rows [dict get $arc rise_transition]
    lset rows 1 [lrange [lindex $rows 1] 1 end]
    dict set arc rise_transition $rows
    chartest::limit [list $arc]
}

refuses "char max_capacitance with a garbled table" {demo_aoi_1 output Y: fall_transition of A to Y does not hold 7 rows} {
    set arc [chartest::limit_arc $chartest::crossing]
    dict set arc fall_transition "\{0.1 0.2"
    chartest::limit [list $arc]
}

passes "char recorded inv_4 output keeps the small grid's top load" {
    chartest::small {} {
        set result [results::combinational sky130_bl_sc_t16__inv_4 tt [corners::lookup tt] \
            [cells::lookup sky130_bl_sc_t16__inv_4] [results::parse [chartest::text inv_4_tt.out]]]
    }
    expect_equal "Y" [dict get $result pins Y] {direction output function !A max_capacitance 0.05}
}

# GU to GN when !PU & !GL is made to rise in 0.26 ns at 0.05 ns and 0.005
# pF, past the small grid's 0.2 ns top. The worst at 0.005 pF is 0.09 ns
# (GU to GN when !PU & GL, rising at 0.2 ns), so the limit is
# 0.005 + 0.11 / 0.17 x 0.045 = 0.0341176 pF.
passes "char recorded gray_aoi_2 output gets an interpolated max_capacitance" {
    set text [string map {"CHAR arc 1 rise 0 1 4.5e-11 1.35e-10 1.05e-10 1.65e-10"
        "CHAR arc 1 rise 0 1 4.5e-11 1.35e-10 1.05e-10 2.61e-10"} [chartest::text gray_aoi_2_states.out]]
    chartest::small {} {
        set result [results::combinational sky130_bl_sc_t16__gray_aoi_2 tt [corners::lookup tt] \
            [cells::lookup sky130_bl_sc_t16__gray_aoi_2] [results::parse $text]]
    }
    set arc [lindex [dict get $result arcs] 0]
    expect_near "changed entry" [lindex [dict get $arc rise_transition] 0 1] 0.26 1e-9
    expect_equal "GN max_capacitance" [dict get $result pins GN max_capacitance] 0.034117
}

# FLIP-FLOP SEARCHES

passes "char search takes the least offset that captures" {
    chartest::small {flipflop::steps 3} {
        set records {}
        chartest::add_search records setup_rise 1 {
            5e-10 1  -5e-10 0  0 1  -2.5e-10 0  -1.25e-10 1
        }
        expect_near setup [results::search records setup_rise 0 0 -5e-10 5e-10 1 1.8 setup] -0.125 1e-9
    }
}

refuses "char search that does not capture at its far end" {setup does not capture at the far end*} {
    chartest::small {flipflop::steps 3} {
        set records {}
        chartest::add_search records setup_rise 1 {
            5e-10 0  -5e-10 0  0 1  -2.5e-10 0  -1.25e-10 1
        }
        results::search records setup_rise 0 0 -5e-10 5e-10 1 1.8 setup
    }
}

refuses "char search that captures at its near end" {hold still captures at the near end*} {
    chartest::small {flipflop::steps 3} {
        set records {}
        chartest::add_search records hold_rise 0 {
            5e-10 1  -5e-10 1  0 1  -2.5e-10 0  -1.25e-10 1
        }
        results::search records hold_rise 0 0 -5e-10 5e-10 0 1.8 hold
    }
}

refuses "char search that is not monotonic" {setup fails at 2.5e-10 s but captures at -1.25e-10 s*} {
    chartest::small {flipflop::steps 3} {
        set records {}
        chartest::add_search records setup_rise 1 {
            5e-10 1  -5e-10 0  0 1  2.5e-10 0  -1.25e-10 1
        }
        results::search records setup_rise 0 0 -5e-10 5e-10 1 1.8 setup
    }
}

refuses "char search that ends wider than its steps" {setup ended * apart, wider than its *} {
    chartest::small {flipflop::steps 3} {
        set records {}
        chartest::add_search records setup_rise 1 {
            5e-10 1  -5e-10 0  0 1  -2.5e-10 0  -1.2e-10 1
        }
        results::search records setup_rise 0 0 -5e-10 5e-10 1 1.8 setup
    }
}

# Pulse searches of three steps from 11 ps to 1 ns capturing a 1, with a
# CLK to Q of 200 ps after the widest pulse. DELAY is that of the third run,
# at 505.5 ps, and the two runs after it follow from its outcome.
proc chartest::pulse_steps {delay final} {
    set steps {1e-09 2e-10 1.8  1.1e-11 -1 0.001}
    if {$delay > 0 && $delay <= 2.2e-10 && $final > 1.62} {
        lappend steps 5.055e-10 $delay $final 2.5825e-10 -1 0.001 3.81875e-10 -1 0.001
    } else {
        lappend steps 5.055e-10 $delay $final 7.5275e-10 2.1e-10 1.8 6.29125e-10 2.15e-10 1.8
    }
    return $steps
}

foreach {name delay final least} {
    "within the push-out" 2.1998e-10 1.8 0.5055
    "just past the push-out" 2.2002e-10 1.8 0.629125
    "ending just short of its rail" 2.1e-10 1.619 0.629125
    "ending just inside its rail" 2.1e-10 1.621 0.5055
    "with Q short of half the supply" -1 0.7 0.629125
} {
    passes "char pulse search $name" [string map [list DELAY $delay FINAL $final LEAST $least] {
        chartest::small {flipflop::steps 3} {
            set records {}
            chartest::add_pulse records mpw_high_0 [chartest::pulse_steps DELAY FINAL]
            expect_near width [results::pulse_search records mpw_high_0 1.1e-11 1e-09 1 1.8 pulse] LEAST 1e-9
        }
    }]
}

refuses "char pulse search without a capture at the widest pulse" {pulse: Q does not reach its new level after the widest pulse*} {
    chartest::small {flipflop::steps 3} {
        set records {}
        set steps [chartest::pulse_steps 2.1e-10 1.8]
        lset steps 1 -1
        chartest::add_pulse records mpw_high_0 $steps
        results::pulse_search records mpw_high_0 1.1e-11 1e-09 1 1.8 pulse
    }
}

refuses "char pulse search with a run missing" {ngspice printed no result for pulse, step 4} {
    chartest::small {flipflop::steps 3} {
        set records {}
        chartest::add_pulse records mpw_high_0 [lrange [chartest::pulse_steps 2.1e-10 1.8] 0 end-3]
        results::pulse_search records mpw_high_0 1.1e-11 1e-09 1 1.8 pulse
    }
}

refuses "char pulse search capturing at its narrowest" {pulse still captures at the near end*} {
    chartest::small {flipflop::steps 3} {
        set records {}
        set steps [chartest::pulse_steps 2.1e-10 1.8]
        lset steps 4 2.05e-10
        lset steps 5 1.8
        chartest::add_pulse records mpw_high_0 $steps
        results::pulse_search records mpw_high_0 1.1e-11 1e-09 1 1.8 pulse
    }
}

refuses "char pulse search with a crossing before the clock edge" {pulse, step 2: Q last crossed half the supply -5e-12 s*} {
    chartest::small {flipflop::steps 3} {
        set records {}
        chartest::add_pulse records mpw_high_0 [chartest::pulse_steps -5e-12 1.8]
        results::pulse_search records mpw_high_0 1.1e-11 1e-09 1 1.8 pulse
    }
}

passes "char pulse search capturing a 0" {
    chartest::small {flipflop::steps 3} {
        set records {}
        set steps {1e-09 2e-10 0.0  1.1e-11 -1 1.8  5.055e-10 2.1e-10 0.17  2.5825e-10 -1 1.8  3.81875e-10 2.3e-10 0.0}
        chartest::add_pulse records mpw_high_1 $steps
        expect_near width [results::pulse_search records mpw_high_1 1.1e-11 1e-09 0 1.8 pulse] 0.5055 1e-9
    }
}

foreach {name first second} {"0 wider" 7.5275e-10 5.055e-10 "1 wider" 5.055e-10 7.5275e-10} {
    passes "char pulse width takes the wider level, $name" [string map [list FIRST $first SECOND $second] {
        chartest::small {flipflop::steps 2} {
            set records {}
            foreach stored {0 1} width {FIRST SECOND} {
                set rail [expr {$stored ? 0.0 : 1.8}]
                set other [expr {1.8 - $rail}]
                foreach phase {high low} {
                    set steps [list 1e-09 2e-10 $rail 1.1e-11 -1 $other 5.055e-10]
                    if {$width < 6e-10} {
                        lappend steps 2e-10 $rail 2.5825e-10 -1 $other
                    } else {
                        lappend steps -1 $other 7.5275e-10 2e-10 $rail
                    }
                    chartest::add_pulse records mpw_${phase}_$stored $steps
                }
            }
            expect_equal "widths" [results::pulse_widths records CLK 1.8] {high 0.75275 low 0.75275}
        }
    }]
}

foreach {name first second} {"stored 0 first" 1.2e-06 9e-07 "stored 1 first" 9e-07 1.2e-06} {
    passes "char retention takes the shortest pause, $name" [string map [list FIRST $first SECOND $second] {
        set records {
            held {hold0_clk_high 0.8 hold1_clk_low 0.8}
            lost {hold0_clk_low {-0.8 FIRST} hold1_clk_high {-0.8 SECOND}}
        }
        expect_near pause [results::pause records] 900 1e-6
    }]
}

passes "char retention held through the window" {
    set records {held {hold0_clk_high 0.8 hold0_clk_low 0.8 hold1_clk_high 0.8 hold1_clk_low 0.8}}
    expect_near pause [results::pause records] 2000 1e-6
}

refuses "char retention lost just after the window" {retention case hold1_clk_high lost Q after 2.000001e-06 s*} {
    set records {
        held {hold0_clk_high 0.8 hold0_clk_low 0.8 hold1_clk_low 0.8}
        lost {hold1_clk_high {-0.8 2.000001e-06}}
    }
    results::pause records
}

refuses "char retention case missing" {ngspice printed no result for retention case hold0_clk_low} {
    set records {held {hold0_clk_high 0.8 hold1_clk_high 0.8 hold1_clk_low 0.8}}
    results::pause records
}

# NGSPICE RUNS

refuses "char without ngspice on the PATH" {ngspice is not on the PATH} {
    set path $::env(PATH)
    set ::env(PATH) /nonexistent
    try {
        char::run_ngspice [chartest::folder] [chartest::text no_crossing.sp]
    } finally {
        set ::env(PATH) $path
    }
}

refuses "char measure without a crossing" {ngspice failed (exit 0, *): *meas tran late when v(out)=2 rise=1 failed!*} {
    char::run_ngspice [chartest::folder] [chartest::text no_crossing.sp]
}

refuses "char run aborted by ngspice" {ngspice failed (exit 0, log: aborted.out): doAnalyses: TRAN:  Timestep too small;*tran simulation(s) aborted} {
    char::check_log [chartest::text aborted.out] 0 aborted.out
}

passes "char inv_4 output passes the log check" {
    char::check_log [chartest::text inv_4_tt.out] 0 inv_4_tt.out
}

passes "char inv_4 on stand-in models" {
    chartest::small {} {
        set path [char::characterise sky130_bl_sc_t16__inv_4 tt [chartest::folder] \
            [list netlists [file join $::root cells inv] models [chartest::stand_ins]]]
    }
    set result [results::load $path]
    expect_equal "index_2" [dict get $result index_2] {0.005 0.05}
    set arc [lindex [dict get $result arcs] 0]
    expect_equal "arc" [dict get $arc sense] negative_unate
    if {[lindex [dict get $arc cell_rise] 0 1] <= [lindex [dict get $arc cell_rise] 0 0]} {
        error "cell_rise does not grow with the load: [dict get $arc cell_rise]"
    }
}

passes "char dff_tspc_2 on stand-in models" {
    chartest::small {flipflop::steps 3 flipflop::pause 2e-08} {
        set path [char::characterise sky130_bl_sc_t16__dff_tspc_2 tt [chartest::folder] \
            [list netlists [file join $::root cells dff_tspc] models [chartest::stand_ins]]]
    }
    set result [results::load $path]
    set keys {cell corner vdd temp index_1 index_2 pins leakage cell_leakage arcs ff constraints}
    expect_equal "keys" [dict keys $result] [list {*}$keys min_pulse_width lowest_clock_mhz]
    expect_equal "clock" [dict get $result pins CLK clock] 1
    set limit [dict get $result pins Q max_capacitance]
    if {![string is double -strict $limit] || $limit <= 0 || $limit > 0.05} {
        error "Q max_capacitance is '$limit', not within the small grid's loads"
    }
    foreach entry [dict get $result constraints] type {setup_rising hold_rising} {
        expect_equal "constraint keys" [dict keys $entry] \
            {pin related_pin type index_1 index_2 rise_constraint fall_constraint}
        expect_equal "constraint type" [dict get $entry type] $type
        expect_equal "constraint rows" [llength [dict get $entry rise_constraint]] 2
    }
    expect_near "lowest clock" [dict get $result lowest_clock_mhz] 25 1e-6
}

# TIE CELLS

namespace eval chartest {
    variable tie sky130_bl_sc_t16__tie_1
    variable tie_output "CHAR level HI 1.8\nCHAR level LO 0\nCHAR supply vdd -2e-9\nCHAR done\n"
}

proc chartest::tie {text} {
    variable tie
    return [results::constant $tie tt [corners::lookup tt] [cells::lookup $tie] [results::parse $text]]
}

passes "char tie_1 on stand-in models" {
    set path [char::characterise $chartest::tie ss [chartest::folder] \
        [list netlists [file join $chartest::cases tie] models [chartest::stand_ins]]]
    set result [results::load $path]
    expect_equal "keys" [dict keys $result] {cell corner vdd temp pins leakage cell_leakage arcs}
    expect_equal "HI" [dict get $result pins HI] {direction output function 1 max_capacitance 0.2}
    expect_equal "LO function" [dict get $result pins LO function] 0
    expect_equal "arcs" [dict get $result arcs] {}
    expect_near "cell_leakage" [dict get $result cell_leakage] [expr {1.6 * 1.6 / 1e9 * 1e9}] 1e-3
}

passes "char tie leakage from its supply current" {
    expect_near "cell_leakage" [dict get [chartest::tie $chartest::tie_output] cell_leakage] 3.6 1e-9
}

passes "char tie leakage of solver noise is written as 0" {
    set text [string map {-2e-9 5e-13} $chartest::tie_output]
    expect_equal "cell_leakage" [dict get [chartest::tie $text] cell_leakage] 0
}

refuses "char tie leakage just under its limit" {leakage (nW) is -0.00100*, outside -0.001 to 10000} {
    chartest::tie [string map {-2e-9 5.56e-13} $chartest::tie_output]
}

passes "char tie outputs just inside 2% of their rails" {
    chartest::tie [string map {"HI 1.8" "HI 1.7641" "LO 0" "LO 0.0359"} $chartest::tie_output]
}

refuses "char tie HI just outside 2% of its rail" {HI rests at 1.7639 V, not at its rail of 1.8 V} {
    chartest::tie [string map {"HI 1.8" "HI 1.7639"} $chartest::tie_output]
}

refuses "char tie LO just outside 2% of its rail" {LO rests at 0.0361 V, not at its rail of 0 V} {
    chartest::tie [string map {"LO 0" "LO 0.0361"} $chartest::tie_output]
}

refuses "char tie outputs exchanged" {HI rests at 0 V, not at its rail of 1.8 V} {
    chartest::tie [string map {"HI 1.8" "HI 0" "LO 0" "LO 1.8"} $chartest::tie_output]
}

refuses "char tie without its LO level" {ngspice printed no result for the level of LO} {
    chartest::tie [string map {"CHAR level LO 0\n" ""} $chartest::tie_output]
}

refuses "char tie without its supply current" {ngspice printed no result for the supply current} {
    chartest::tie [string map {"CHAR supply vdd -2e-9\n" ""} $chartest::tie_output]
}

refuses "char tie level without its value" {unparsed ngspice line 'CHAR level HI': 2 fields expected} {
    chartest::tie [string map {"HI 1.8" "HI"} $chartest::tie_output]
}

refuses "char tie supply current printed as nan" {*'nan' is not a number} {
    chartest::tie [string map {-2e-9 nan} $chartest::tie_output]
}

refuses "char tie record that was not asked for" {ngspice printed level X, which was not asked for} {
    chartest::tie [string map {"CHAR done" "CHAR level X 0\nCHAR done"} $chartest::tie_output]
}

passes "char fill cell gets a result without logic" {
    set path [char::characterise sky130_bl_sc_t16__fill_8 tt [chartest::folder] \
        [list netlists [file join $::root cells fill]]]
    set result [results::load $path]
    expect_equal "pins" [dict get $result pins] {}
    expect_equal "arcs" [dict get $result arcs] {}
}

file delete -force $chartest::scratch

# FLIP-FLOP STARTING STATE
# Each run of dff_tspc_2 starts its floating nodes at the levels the pins
# give, b at 0 where X is low so that the keeper on Y meets its worst case.

proc chartest::state {levels} {
    set cell [cells::lookup sky130_bl_sc_t16__dff_tspc_2]
    set result {}
    foreach line [deck::state $cell $levels 1.8] {
        if {[regexp {^alterparam ic_(\w+)=(\S+)$} $line -> node value]} {
            dict set result $node $value
        }
    }
    return $result
}

proc chartest::expect_state {levels expected} {
    set state [chartest::state $levels]
    foreach node {x y qn b} {
        if {![dict exists $state $node]} {
            error "no starting level for $node"
        }
        expect_near "$node at $levels" [dict get $state $node] [dict get $expected $node]
    }
}

passes "flip-flop state with the clock low and D high" {
    chartest::expect_state {D 1 CLK 0 Q 0} {x 0 y 1.8 qn 1.8 b 0}
}

passes "flip-flop state with the clock low and D low" {
    chartest::expect_state {D 0 CLK 0 Q 1} {x 1.8 y 1.8 qn 0 b 1.8}
}

passes "flip-flop state with the clock high and a 0 stored" {
    chartest::expect_state {D 0 CLK 1 Q 0} {x 1.8 y 0 qn 1.8 b 0}
}

passes "flip-flop state with the clock high and a 1 stored" {
    chartest::expect_state {D 1 CLK 1 Q 1} {x 0 y 1.8 qn 0 b 0}
}

refuses "flip-flop state without the level of D" {*D*} {
    chartest::state {CLK 0 Q 0}
}

# SHARED OUTPUT EDGES

# Supply charge of 1e-13 C at 1.8 V, no leakage, a rising output on 5 fF
proc chartest::shared_energy {shared} {
    variable edge
    lassign [results::edge $edge 0.05 0.005 rise 1.8 {0 0} "edge" $shared] - - energy
    return $energy
}

passes "char energy of a lone output edge keeps the whole supply energy" {
    expect_near energy [chartest::shared_energy {}] [expr {(1.8e-13 - 0.005e-12 * 1.8 * 1.8) * 1e12}] 1e-9
}

passes "char energy shared with a falling output is halved" {
    expect_near energy [chartest::shared_energy fall] [expr {(1.8e-13 - 0.005e-12 * 1.8 * 1.8) / 2 * 1e12}] 1e-9
}

passes "char energy shared with a rising output loses that output's load" {
    set rest [expr {0.005e-12 * 1.8 * 1.8}]
    expect_near energy [chartest::shared_energy rise] [expr {(1.8e-13 - 0.005e-12 * 1.8 * 1.8 - $rest) / 2 * 1e12}] 1e-9
}

passes "char companions of a pg_2 arc are the outputs that move with it" {
    set cell [cells::lookup sky130_bl_sc_t16__pg_2]
    set arc [dict create input A output GN side {B 1} held {}]
    expect_equal "A rising with B high" [results::companions $cell $arc rise] fall
    set arc [dict create input A output PN side {B 0} held {}]
    expect_equal "A falling with B low" [results::companions $cell $arc fall] fall
    set arc [dict create input A output H side {B 0} held {}]
    expect_equal "A rising with B low" [results::companions $cell $arc rise] fall
}

passes "char companions of a black cell arc with its free input held are none" {
    set cell [cells::lookup sky130_bl_sc_t16__black_aoi_2]
    set arc [dict create input GL output GN side {GU 0 PU 1} held {PL 0}]
    expect_equal "GL with PL held" [results::companions $cell $arc rise] {}
}

passes "char window takes a cell's own settle time" {
    set plain [lindex [deck::window] 0]
    set wide [lindex [deck::window 6e-10] 0]
    expect_equal "default window" $plain "let tstop = $deck::start + slew + $deck::settle + $deck::settle_per_farad * load"
    expect_equal "wide window" $wide "let tstop = $deck::start + slew + 6e-10 + $deck::settle_per_farad * load"
}

passes "char deck of pg_2 runs its arcs in the wider window" {
    set cell [cells::lookup sky130_bl_sc_t16__pg_2]
    set deck [deck::combinational sky130_bl_sc_t16__pg_2 tt [corners::lookup tt] netlist.spice {} $cell]
    if {![string match "*slew + 6e-10 +*" $deck]} {
        error "the deck has no 6e-10 window"
    }
}

passes "char arc sweep loads every listed output" {
    set lines [deck::arc_sweep 1 A rise H rise 1.8 {} {GN PN H}]
    foreach pin {gn pn h} {
        if {[lsearch -exact $lines "alter c$pin \$&load"] < 0} {
            error "no load on $pin"
        }
    }
    set lines [deck::arc_sweep 1 A rise Y fall 1.8]
    expect_equal "loads of a lone output" [lsearch -all -inline -glob $lines "alter c*"] {{alter cy $&load}}
}

refuses "char pg_2 output that moves with the measured one and has not settled" {A to GN when B, output fall, 0.05 ns, 0.005 pF: H is at 1.2 V at the window's end, not settled at 0 V} {
    set states [dict create 1 $chartest::other_state 2 $chartest::other_state 3 $chartest::other_state \
        4 $chartest::other_state 5 $chartest::first_state 6 $chartest::second_state \
        7 $chartest::first_state 8 $chartest::second_state]
    set text [chartest::records sky130_bl_sc_t16__pg_2 $states]
    regsub -line {^CHAR rest 1 fall 0 0 H 0$} $text {CHAR rest 1 fall 0 0 H 1.2} text
    chartest::small {} {
        results::combinational sky130_bl_sc_t16__pg_2 tt [corners::lookup tt] \
            [cells::lookup sky130_bl_sc_t16__pg_2] [results::parse $text]
    }
}

refuses "char pg_2 output held still that has moved" {A to GN when B, output fall, 0.05 ns, 0.005 pF: PN is at 0.5 V at the window's end, not settled at 0 V} {
    set states [dict create 1 $chartest::other_state 2 $chartest::other_state 3 $chartest::other_state \
        4 $chartest::other_state 5 $chartest::first_state 6 $chartest::second_state \
        7 $chartest::first_state 8 $chartest::second_state]
    set text [chartest::records sky130_bl_sc_t16__pg_2 $states]
    regsub -line {^CHAR rest 1 fall 0 0 PN 0$} $text {CHAR rest 1 fall 0 0 PN 0.5} text
    chartest::small {} {
        results::combinational sky130_bl_sc_t16__pg_2 tt [corners::lookup tt] \
            [cells::lookup sky130_bl_sc_t16__pg_2] [results::parse $text]
    }
}

refuses "char pg_2 run missing the level of its other output" {ngspice printed no result for A to GN when B, output fall, 0.05 ns, 0.005 pF, level of H} {
    set states [dict create 1 $chartest::other_state 2 $chartest::other_state 3 $chartest::other_state \
        4 $chartest::other_state 5 $chartest::first_state 6 $chartest::second_state \
        7 $chartest::first_state 8 $chartest::second_state]
    set text [chartest::records sky130_bl_sc_t16__pg_2 $states]
    regsub -line {^CHAR rest 1 fall 0 0 H 0\n} $text {} text
    chartest::small {} {
        results::combinational sky130_bl_sc_t16__pg_2 tt [corners::lookup tt] \
            [cells::lookup sky130_bl_sc_t16__pg_2] [results::parse $text]
    }
}

passes "char deck prints the level of every other output" {
    set lines [deck::arc_sweep 3 A rise GN fall 1.8 {} {GN PN H}]
    foreach pin {PN H} {
        if {[lsearch -exact $lines "echo CHAR rest 3 fall \$i \$j $pin \$&vrest"] < 0} {
            error "no rest record of $pin"
        }
    }
    if {[lsearch -glob $lines "*CHAR rest 3 fall * GN *"] >= 0} {
        error "a rest record of the measured output"
    }
}
