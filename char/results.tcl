namespace eval results {
    # RANGES (ns, pF, pJ, nW), both ends excluded
    variable limits {
        delay       {-1 5}
        transition  {0 5}
        energy      {-0.5 5}
        capacitance {0 0.1}
        leakage     {0 10000}
        tie_leakage {-0.001 10000}
        constraint  {-1 1}
        pulse_width {0 1}
    }
    variable settle_share 0.02              ;# of the supply, from the rail at the window's end

    # RECORDS: words of key, then count of numbers (leak keys are the levels)
    variable formats {
        arc  {4 7}
        cap  {2 2}
        leak {0 1}
        step {4 4}
        pulse {2 3}
        held {1 1}
        lost {1 2}
        level {1 1}
        supply {1 1}
        rest {5 1}
    }
}

# A decimal number as ngspice prints one, never nan, inf or hex
proc results::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc results::check {what value kind} {
    variable limits
    lassign [dict get $limits $kind] low high
    if {![results::is_number $value]} {
        error "$what is '$value', not a number"
    }
    if {$value <= $low || $value >= $high} {
        error "$what is $value, outside $low to $high"
    }
    return $value
}

# PARSING

# Returns a dict of kind to a dict of key to numbers. Every line that starts
# with TAG must parse by FORMATS (kind to words of key and count of numbers,
# char's own by default), and the last must be TAG done.
proc results::parse {text {tag CHAR} {formats {}}} {
    if {$formats eq {}} {
        set formats $results::formats
    }
    set records {}
    set done 0
    foreach line [split $text \n] {
        if {![regexp "^${tag}(\\s|\$)" $line]} {
            continue
        }
        if {$done} {
            error "ngspice printed after its last record: '$line'"
        }
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 1]
        if {$kind eq "done" && [llength $words] == 2} {
            set done 1
            continue
        }
        if {![dict exists $formats $kind]} {
            error "unparsed ngspice line '$line'"
        }
        lassign [dict get $formats $kind] keys count
        set fields [lrange $words 2 end]
        if {$keys == 0} {
            set keys [expr {[llength $fields] - $count}]
            if {$keys < 1} {
                error "unparsed ngspice line '$line'"
            }
        }
        if {[llength $fields] != $keys + $count} {
            error "unparsed ngspice line '$line': [expr {$keys + $count}] fields expected"
        }
        set key [lrange $fields 0 $keys-1]
        set numbers [lrange $fields $keys end]
        foreach number $numbers {
            if {![results::is_number $number]} {
                error "unparsed ngspice line '$line': '$number' is not a number"
            }
        }
        if {[dict exists $records $kind $key]} {
            error "ngspice printed $kind $key twice"
        }
        dict set records $kind $key $numbers
    }
    if {!$done} {
        error "ngspice output ends before its last record"
    }
    return $records
}

# Takes one record and removes it, so that what is left at the end was not
# asked for
proc results::take {recordsVar kind key what} {
    upvar 1 $recordsVar records
    if {![dict exists $records $kind $key]} {
        error "ngspice printed no result for $what"
    }
    set numbers [dict get $records $kind $key]
    dict unset records $kind $key
    return $numbers
}

proc results::leftover {records} {
    dict for {kind entries} $records {
        if {[dict size $entries] > 0} {
            error "ngspice printed $kind [lindex [dict keys $entries] 0], which was not asked for"
        }
    }
}

# EDGES

# One measured output edge. Returns delay, transition (ns) and internal
# energy (pJ). STATIC is the supply current (A, as ngspice signs it) of the
# states before and after the edge, whose mean over the window is leakage. A
# rising output's load took C V(end) from the supply, which is C V^2 once
# settled, and is taken off at what it reached so that a tail left outside
# the window does not count as internal energy. SHARED lists the edges of
# the other outputs that the same input edge moves, each on the same load.
# Each rising one took its C V^2 as well, and what is left is split evenly
# over every output that moved, because a timer adds the energy of each
# output's arc.
proc results::edge {numbers slew load edge vdd static what {shared {}}} {
    variable settle_share
    lassign $numbers tin tout t20 t80 charge final stop
    lassign $static before after
    set start $deck::start
    set slew_s [expr {$slew * 1e-9}]
    if {abs($tin - ($start + $slew_s / 2)) > 0.01 * $slew_s + 1e-13} {
        error "$what: the input crossed half the supply at $tin s, not halfway up its ramp"
    }
    if {$tout <= $start} {
        error "$what: the output crossed half the supply at $tout s, before its input moved"
    }
    set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
    if {abs($final - $rail) > $settle_share * $vdd} {
        error "$what: the output is at $final V at the window's end, not settled at $rail V"
    }
    if {$edge eq "rise" ? !($t20 < $tout && $tout < $t80) : !($t80 < $tout && $tout < $t20)} {
        error "$what: the output crossings at 20%, 50% and 80% are out of order"
    }
    set delay [results::check "$what delay (ns)" [expr {($tout - $tin) * 1e9}] delay]
    set transition [results::check "$what transition (ns)" [expr {abs($t80 - $t20) / 0.6 * 1e9}] transition]
    set supply [expr {-$vdd * $charge}]
    set leak [expr {-$vdd * ($before + $after) / 2 * ($stop - $start)}]
    set load_energy [expr {$edge eq "rise" ? $load * 1e-12 * $vdd * $final : 0.0}]
    foreach other $shared {
        if {$other eq "rise"} {
            set load_energy [expr {$load_energy + $load * 1e-12 * $vdd * $vdd}]
        }
    }
    set share [expr {($supply - $leak - $load_energy) / (1 + [llength $shared])}]
    set energy [results::check "$what energy (pJ)" [expr {$share * 1e12}] energy]
    return [list $delay $transition $energy]
}

proc results::table {} {
    return [lrepeat [llength $grid::transitions] [lrepeat [llength $grid::loads] {}]]
}

proc results::round {value} {
    return [format %.5g $value]
}

# Levels {before after} of every output but the arc's own when its input
# moves by INPUT_EDGE, from the cell's logic
proc results::other_levels {cell arc input_edge} {
    set levels [dict merge [dict get $arc side] [dict get $arc held]]
    set input [dict get $arc input]
    set first [expr {$input_edge eq "rise" ? 0 : 1}]
    set result {}
    dict for {other -} [dict get $cell outputs] {
        if {$other eq [dict get $arc output]} continue
        dict set result $other [list \
            [plan::value $cell $other [dict merge $levels [list $input $first]]] \
            [plan::value $cell $other [dict merge $levels [list $input [expr {1 - $first}]]]]]
    }
    return $result
}

# Edges of the other outputs that an arc's input edge moves. Only pg_2 has
# them: no input of it is free to hold its other outputs still.
proc results::companions {cell arc input_edge} {
    set edges {}
    dict for {other levels} [results::other_levels $cell $arc $input_edge] {
        lassign $levels before after
        if {$before != $after} {
            lappend edges [expr {$after ? "rise" : "fall"}]
        }
    }
    return $edges
}

# The other outputs of one arc's runs must each end within the settling share
# of the rail that the cell's logic gives after the input edge, whether they
# moved with it or held still. FINALS is a dict of output to level.
proc results::others_settled {recordsVar id output_edge finals vdd what} {
    upvar 1 $recordsVar records
    variable settle_share
    foreach i [lsearch -all $grid::transitions *] {
        foreach j [lsearch -all $grid::loads *] {
            dict for {pin level} $finals {
                set where "$what, output $output_edge, [lindex $grid::transitions $i] ns, [lindex $grid::loads $j] pF"
                lassign [results::take records rest [list $id $output_edge $i $j $pin] "$where, level of $pin"] volts
                set rail [expr {$level * $vdd}]
                if {abs($volts - $rail) > $settle_share * $vdd} {
                    error "$where: $pin is at $volts V at the window's end, not settled at [format %g $rail] V"
                }
            }
        }
    }
}

# Tables of one arc, from records keyed by ID EDGE I J. STATIC gives, for
# each output edge, the supply currents before and after it, and SHARED the
# edges of the other outputs that move with it.
proc results::arc_tables {recordsVar id vdd static what {shared {}}} {
    upvar 1 $recordsVar records
    set tables {}
    foreach edge {rise fall} {
        foreach name [list cell_$edge ${edge}_transition ${edge}_power] {
            dict set tables $name [results::table]
        }
        foreach slew $grid::transitions i [lsearch -all $grid::transitions *] {
            foreach load $grid::loads j [lsearch -all $grid::loads *] {
                set where "$what, output $edge, $slew ns, $load pF"
                set numbers [results::take records arc [list $id $edge $i $j] $where]
                set others [expr {[dict exists $shared $edge] ? [dict get $shared $edge] : {}}]
                lassign [results::edge $numbers $slew $load $edge $vdd [dict get $static $edge] $where $others] \
                    delay transition energy
                foreach name [list cell_$edge ${edge}_transition ${edge}_power] value [list $delay $transition $energy] {
                    set table [dict get $tables $name]
                    lset table $i $j $value
                    dict set tables $name $table
                }
            }
        }
    }
    return $tables
}

# Entry by entry, the slowest state's delay, the slowest state's transition
# and the power of the state whose delay was taken
proc results::slowest {states} {
    set worst [lindex $states 0]
    foreach edge {rise fall} {
        set delay cell_$edge
        set transition ${edge}_transition
        set power ${edge}_power
        set rows [llength [dict get $worst $delay]]
        for {set i 0} {$i < $rows} {incr i} {
            set columns [llength [lindex [dict get $worst $delay] $i]]
            for {set j 0} {$j < $columns} {incr j} {
                set best_delay {}
                set best_transition {}
                foreach state $states {
                    set value [lindex [dict get $state $delay] $i $j]
                    if {$best_delay eq {} || $value > $best_delay} {
                        set best_delay $value
                        set best_power [lindex [dict get $state $power] $i $j]
                    }
                    set value [lindex [dict get $state $transition] $i $j]
                    if {$best_transition eq {} || $value > $best_transition} {
                        set best_transition $value
                    }
                }
                foreach name [list $delay $transition $power] value [list $best_delay $best_transition $best_power] {
                    set table [dict get $worst $name]
                    lset table $i $j $value
                    dict set worst $name $table
                }
            }
        }
    }
    return $worst
}

# Arcs of one pin pair from MEMBERS, each a planned arc and its tables:
# every state's own arc, then one arc with an empty when per sense, with the
# slowest of the states of that sense. One non_unate arc for an XOR input
# would give an output edge the delay of a state where the opposite input
# edge makes it.
proc results::pair_arcs {input output members} {
    set written {}
    set senses {}
    foreach member $members {
        lassign $member arc tables
        set sense [dict get $arc sense]
        dict lappend senses $sense $tables
        if {[dict get $arc when] ne {}} {
            lappend written [dict merge [dict create pin $output related_pin $input sense $sense \
                type combinational when [dict get $arc when]] [results::round_tables $tables]]
        }
    }

    # Positive first, as in the kit
    foreach sense [lsort -decreasing [dict keys $senses]] {
        lappend written [dict merge [dict create pin $output related_pin $input sense $sense \
            type combinational when {}] [results::round_tables [results::slowest [dict get $senses $sense]]]]
    }
    return $written
}

proc results::round_tables {tables} {
    dict map {name rows} $tables {
        lmap row $rows {lmap value $row {results::round $value}}
    }
}

# PIN CAPACITANCE AND LEAKAGE

# FINALS gives, for the rise and fall ramps, the level (V) at which the output
# must end
proc results::capacitance {recordsVar pin output finals vdd} {
    upvar 1 $recordsVar records
    variable settle_share
    set values {}
    foreach edge {rise fall} {
        lassign [results::take records cap [list $pin $edge] "the $edge capacitance of $pin"] charge final
        set rail [dict get $finals $edge]
        if {abs($final - $rail) > $settle_share * $vdd} {
            error "the $edge capacitance run of $pin ends with $output at $final V, not settled at $rail V"
        }
        set sign [expr {$edge eq "rise" ? -1 : 1}]
        lappend values [results::check "$edge capacitance of $pin (pF)" [expr {$sign * $charge / $vdd * 1e12}] capacitance]
    }
    lassign $values rise fall
    return [dict create capacitance [results::round [expr {($rise + $fall) / 2}]] \
        rise_capacitance [results::round $rise] fall_capacitance [results::round $fall]]
}

# Returns the entries, their mean (nW) and the supply current (A) of each
# state, keyed by its levels
proc results::leakage {recordsVar pins vdd} {
    upvar 1 $recordsVar records
    set entries {}
    set currents {}
    set sum 0.0
    foreach state [plan::states $pins] {
        set what "leakage with [expr {$state eq {} ? {no input} : [plan::when $state]}]"
        lassign [results::take records leak [dict values $state] $what] current
        set value [results::check "$what (nW)" [expr {-$current * $vdd * 1e9}] leakage]
        lappend entries [dict create when [plan::when $state] value [results::round $value]]
        dict set currents [dict values $state] $current
        set sum [expr {$sum + $value}]
    }
    return [list $entries [results::round [expr {$sum / [llength $entries]}]] $currents]
}

# LOAD LIMIT

# The largest load (pF) at which every transition table of ARCS, the arcs of
# one output, stays within the top of INDEX_1 at every input transition.
# WHAT names the cell and output in errors.
proc results::max_capacitance {index_1 index_2 arcs what} {
    set top [tcl::mathfunc::max {*}$index_1]
    set rows [llength $index_1]
    set columns [llength $index_2]
    if {$arcs eq {}} {
        error "$what has no arc, so no transition table bounds its load"
    }

    # Worst entry of each load column over every table and row
    set worst [lrepeat $columns {}]
    set source [lrepeat $columns {}]
    foreach arc $arcs {
        set name "[dict get $arc related_pin] to [dict get $arc pin]"
        if {[dict exists $arc when] && [dict get $arc when] ne {}} {
            append name " when [dict get $arc when]"
        }
        foreach kind {rise_transition fall_transition} {
            set table "$what: $kind of $name"
            if {![dict exists $arc $kind]} {
                error "$table is missing"
            }
            set values [dict get $arc $kind]
            if {[catch {llength $values} count] || $count != $rows} {
                error "$table does not hold $rows rows"
            }
            foreach row $values i [lsearch -all $values *] {
                if {[catch {llength $row} count] || $count != $columns} {
                    error "$table row [expr {$i + 1}] does not hold $columns entries"
                }
                foreach value $row j [lsearch -all $row *] {
                    if {![results::is_number $value]} {
                        error "$table row [expr {$i + 1}] column [expr {$j + 1}] is '$value', not a number"
                    }
                    if {[lindex $worst $j] eq {} || $value > [lindex $worst $j]} {
                        lset worst $j $value
                        lset source $j $table
                    }
                }
            }
        }
    }

    set beyond [lsearch -exact [lmap value $worst {expr {$value > $top}}] 1]
    if {$beyond < 0} {
        return [lindex $index_2 end]
    }
    if {$beyond == 0} {
        error "[lindex $source 0] reaches [lindex $worst 0] ns at the lightest load ([lindex $index_2 0] pF), beyond the $top ns top of the transition index"
    }

    # A line through two column maxima lies on or above every table's own
    # line between them, so its crossing comes no later than any table's.
    # The crossing is rounded down to the 1e-6 pF that the Liberty prints,
    # with 1e-9 of a step added so that float error cannot drop a crossing
    # that lands on a whole step.
    set low_load [lindex $index_2 $beyond-1]
    set high_load [lindex $index_2 $beyond]
    set low [lindex $worst $beyond-1]
    set high [lindex $worst $beyond]
    set crossing [expr {$low_load + ($top - $low) / ($high - $low) * ($high_load - $low_load)}]
    return [format %.6f [expr {floor($crossing * 1e6 + 1e-9) / 1e6}]]
}

# COMBINATIONAL RESULT

proc results::combinational {name corner_name corner cell records} {
    set vdd [dict get $corner vdd]
    set result [results::header $name $corner_name $corner]
    set arcs [plan::arcs $cell]

    set pins {}
    foreach input [dict get $cell inputs] {
        set first [plan::first_arc $arcs $input]
        set finals {}
        foreach edge {rise fall} {
            dict set finals $edge [expr {[plan::output_edge $first $edge] eq "rise" ? $vdd : 0.0}]
        }
        dict set pins $input [dict merge {direction input} \
            [results::capacitance records $input [dict get $first output] $finals $vdd] {clock 0}]
    }
    dict for {output function} [dict get $cell outputs] {
        dict set pins $output [dict create direction output function [dict get $function function]]
    }
    dict set result pins $pins

    lassign [results::leakage records [dict get $cell inputs] $vdd] entries mean currents
    dict set result leakage $entries
    dict set result cell_leakage $mean

    # One arc per state, then the empty-when arcs of each pair
    set written {}
    set groups {}
    foreach arc $arcs {
        set input [dict get $arc input]
        set output [dict get $arc output]
        set what "$input to $output[expr {[dict get $arc when] eq {} ? {} : " when [dict get $arc when]"}]"
        set static {}
        set shared {}
        foreach input_edge {rise fall} {
            dict set shared [plan::output_edge $arc $input_edge] [results::companions $cell $arc $input_edge]
            set finals [dict map {other levels} [results::other_levels $cell $arc $input_edge] {
                lindex $levels 1
            }]
            results::others_settled records [dict get $arc id] [plan::output_edge $arc $input_edge] \
                $finals $vdd $what
            set levels {}
            foreach level [expr {$input_edge eq "rise" ? {0 1} : {1 0}}] {
                set state [dict merge [dict get $arc side] [dict get $arc held] [list $input $level]]
                lappend levels [dict get $currents [lmap pin [dict get $cell inputs] {dict get $state $pin}]]
            }
            dict set static [plan::output_edge $arc $input_edge] $levels
        }
        set tables [results::arc_tables records [dict get $arc id] $vdd $static $what $shared]
        dict lappend groups [list $input $output] [list $arc $tables]
    }
    dict for {pair members} $groups {
        lassign $pair input output
        lappend written {*}[results::pair_arcs $input $output $members]
    }
    dict set result arcs $written

    # Load limits from the tables as written
    foreach output [dict keys [dict get $cell outputs]] {
        set own [lmap arc $written {expr {[dict get $arc pin] eq $output ? $arc : [continue]}}]
        dict set result pins $output max_capacitance \
            [results::max_capacitance $grid::transitions $grid::loads $own "$name output $output"]
    }

    results::leftover $records
    return $result
}

# TIE RESULT

# Every output must rest within the settling share of the rail that its
# constant function names. The result has no grid and no arcs, and its
# leakage is the cell's alone, with no states.
proc results::constant {name corner_name corner cell records} {
    variable settle_share
    set vdd [dict get $corner vdd]
    set pins {}
    dict for {output function} [dict get $cell outputs] {
        set value [cells::evaluate [dict get $function logic] {}]
        lassign [results::take records level $output "the level of $output"] level
        set rail [expr {$value * $vdd}]
        if {abs($level - $rail) > $settle_share * $vdd} {
            error "$output rests at $level V, not at its rail of [format %g $rail] V"
        }
        # A tie output never switches, so no transition table bounds its
        # load, and it keeps the grid's top load
        dict set pins $output [dict create direction output function [dict get $function function] \
            max_capacitance [lindex $grid::loads end]]
    }
    # A tie has no off device between the rails, so its supply current is
    # solver noise of either sign round zero (-3.7e-8 nW at tt). A negative
    # figure within the tie_leakage limit is written as 0.
    lassign [results::take records supply vdd "the supply current"] current
    set leakage [results::check "leakage (nW)" [expr {-$current * $vdd * 1e9}] tie_leakage]
    set leakage [expr {max($leakage, 0.0)}]
    results::leftover $records
    return [dict create cell $name corner $corner_name vdd $vdd temp [dict get $corner temp] \
        pins $pins leakage {} cell_leakage [results::round $leakage] arcs {}]
}

proc results::header {name corner_name corner} {
    return [dict create cell $name corner $corner_name \
        vdd [dict get $corner vdd] temp [dict get $corner temp] \
        index_1 $grid::transitions index_2 $grid::loads]
}

# WRITING

proc results::text {result} {
    set tables {cell_rise rise_transition cell_fall fall_transition rise_power fall_power
        rise_constraint fall_constraint}
    set lines [list "# written by char/char.tcl"]
    dict for {key value} $result {
        if {$value eq {}} {
            lappend lines [list $key {}]
            continue
        }
        switch -- $key {
            pins - min_pulse_width {
                lappend lines "$key \{"
                dict for {pin entry} $value {
                    lappend lines "    [list $pin $entry]"
                }
                lappend lines "\}"
            }
            leakage {
                lappend lines "leakage \{"
                foreach entry $value {
                    lappend lines "    [list $entry]"
                }
                lappend lines "\}"
            }
            arcs - constraints {
                lappend lines "$key \{"
                foreach entry $value {
                    lappend lines "    \{"
                    dict for {name field} $entry {
                        if {$name in $tables} {
                            lappend lines "        $name \{"
                            foreach row $field {
                                lappend lines "            [list $row]"
                            }
                            lappend lines "        \}"
                        } else {
                            lappend lines "        [list $name $field]"
                        }
                    }
                    lappend lines "    \}"
                }
                lappend lines "\}"
            }
            default {
                lappend lines [list $key $value]
            }
        }
    }
    return [join $lines \n]\n
}

# Reads a result file back as a dict
proc results::load {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {^#[^\n]*\n(.*)$} $text -> body] || [catch {dict size $body}]} {
        error "$path does not hold a comment line and a dict"
    }
    return $body
}
