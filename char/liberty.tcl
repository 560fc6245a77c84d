namespace eval liberty {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable library sky130_bl_sc_t16
    variable corners {
        tt {process 1 voltage 1.80 temperature 25 conditions tt_025C_1v80}
        ss {process 1 voltage 1.60 temperature 100 conditions ss_100C_1v60}
        ff {process 1 voltage 1.95 temperature -40 conditions ff_n40C_1v95}
        ff_hot {process 1 voltage 1.95 temperature 100 conditions ff_100C_1v95}
    }
    variable delay_points 7         ;# entries of each index of the delay and energy tables
    variable constraint_points 3    ;# entries of each index of the setup and hold tables

    # Printed precision of every figure, so that a rebuilt library compares equal
    variable precision {
        time %.5f capacitance %.6f energy %.6f leakage %.6f area %.6f
        voltage %.2f temperature %.1f process %.1f frequency %.3f
    }

    variable senses {positive_unate negative_unate non_unate}
    variable arc_types {combinational rising_edge}
    variable constraint_types {setup_rising hold_rising}
    variable result_keys {
        required {cell corner vdd temp pins leakage arcs}
        optional {index_1 index_2 cell_leakage ff constraints min_pulse_width lowest_clock_mhz}
    }
}

# NUMBERS

# Accepts plain decimal numbers only, so Inf, NaN and hexadecimal are refused.
proc liberty::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

proc liberty::at_least {value minimum what} {
    if {[number $value $what] < $minimum} {
        error "$what is $value, below $minimum"
    }
    return [expr {double($value)}]
}

proc liberty::positive {value what} {
    if {[number $value $what] <= 0} {
        error "$what is $value, it must be positive"
    }
    return [expr {double($value)}]
}

proc liberty::figure {kind value} {
    variable precision
    set text [format [dict get $precision $kind] $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# TABLES

proc liberty::index {values points what} {
    if {[catch {llength $values} count] || $count != $points} {
        error "$what must hold $points values"
    }
    set previous {}
    foreach value $values {
        positive $value "$what entry"
        if {$previous ne {} && $value <= $previous} {
            error "$what is not increasing ($previous then $value)"
        }
        set previous $value
    }
}

proc liberty::table {table rows columns minimum what} {
    if {[catch {llength $table} count]} {
        error "$what is not a list of rows"
    }
    if {$count != $rows} {
        error "$what has $count rows, expected $rows"
    }
    set row_number 0
    foreach row $table {
        incr row_number
        if {[catch {llength $row} count]} {
            error "$what row $row_number is not a list"
        }
        if {$count != $columns} {
            error "$what row $row_number has $count columns, expected $columns"
        }
        foreach value $row {
            if {$minimum eq {}} {
                number $value $what
            } else {
                at_least $value $minimum $what
            }
        }
    }
}

# A slow input ramp into a light load can move the output past half the
# supply before the input gets there (inv_4 at ff, 1.2 ns and 2 fF), so a
# delay may be negative. It cannot be earlier than the start of the ramp,
# which is half the ramp before its middle.
proc liberty::causal {table index what} {
    foreach row $table slew $index {
        foreach value $row {
            if {$value <= -$slew / 2.0} {
                error "$what is $value at an input transition of $slew ns, not after the start of the ramp"
            }
        }
    }
}

# EXPRESSIONS

# Returns the pin names of a Liberty boolean expression and refuses anything
# but names, 0, 1, operators and balanced parentheses.
proc liberty::expression_names {expression what} {
    set names {}
    set depth 0
    set rest $expression
    set pattern {^(?:\s+|([A-Za-z_][A-Za-z0-9_]*)|[01!&|^*+']|(\()|(\)))}
    while {$rest ne {}} {
        if {![regexp $pattern $rest match name open close]} {
            error "$what cannot be read: '$expression'"
        }
        if {$name ne {}} {
            lappend names $name
        }
        if {$open ne {}} {
            incr depth
        }
        if {$close ne {} && [incr depth -1] < 0} {
            error "$what has an unmatched ')': '$expression'"
        }
        set rest [string range $rest [string length $match] end]
    }
    if {$depth != 0} {
        error "$what has an unmatched '(': '$expression'"
    }
    if {[string trim $expression] eq {}} {
        error "$what is empty"
    }
    return $names
}

proc liberty::known_names {expression allowed what} {
    foreach name [expression_names $expression $what] {
        if {$name ni $allowed} {
            error "$what names '$name', which is not one of: [join $allowed {, }]"
        }
    }
}

# RESULT FILES

proc liberty::keys {value required optional what} {
    if {[catch {dict size $value} size] || 2 * $size != [llength $value]} {
        error "$what is not a dict"
    }
    foreach key $required {
        if {![dict exists $value $key]} {
            error "$what has no '$key'"
        }
    }
    foreach key [dict keys $value] {
        if {$key ni $required && $key ni $optional} {
            error "$what has an unknown key '$key'"
        }
    }
}

# The body of a result file, after the comment line that names its writer.
# WHAT names the file in errors.
proc liberty::result_body {path what} {
    if {![file isfile $path]} {
        error "$what $path does not exist"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    if {![string match "#*" [lindex $lines 0]]} {
        error "[file tail $path]: the first line is not a comment naming its writer"
    }
    return [join [lrange $lines 1 end] \n]
}

proc liberty::read_result {path corner} {
    return [check_result [result_body $path "result file"] [file tail $path] $corner]
}

proc liberty::check_result {result name corner} {
    variable result_keys
    if {[catch {llength $result}]} {
        error "$name is garbled: it is not a Tcl list"
    }
    keys $result [dict get $result_keys required] [dict get $result_keys optional] $name

    check_identity $result $name $corner
    set pins [check_pins $result $name]

    # A cell without logic has no pins, leakage states, arcs or flip-flop
    if {[dict get $pins outputs] eq {}} {
        check_no_logic $result $name pins
        return $result
    }

    if {[dict get $pins inputs] eq {}} {
        check_constant $result $name
        return $result
    }

    foreach key {index_1 index_2 cell_leakage} {
        if {![dict exists $result $key]} {
            error "$name has no '$key'"
        }
    }
    check_grid $result $name
    check_load_limits $result $pins $name
    check_flip_flop $result $pins $name
    check_leakage $result $pins $name
    check_arcs $result $pins $name
    return $result
}

# A cell with no WHAT (pins or inputs) has no leakage states, arcs or
# flip-flop figures
proc liberty::check_no_logic {result name what} {
    foreach key {leakage arcs} {
        if {[catch {llength [dict get $result $key]} count] || $count > 0} {
            error "$name has no $what, but $key"
        }
    }
    foreach key {ff constraints min_pulse_width lowest_clock_mhz} {
        if {[dict exists $result $key]} {
            error "$name has no $what, but $key"
        }
    }
}

# A tie cell: outputs only, each a constant, and the cell's leakage alone
proc liberty::check_constant {result name} {
    dict for {pin settings} [dict get $result pins] {
        if {[dict get $settings function] ni {0 1}} {
            error "$name has no inputs, so its pin $pin needs the function 0 or 1, not '[dict get $settings function]'"
        }
    }
    check_no_logic $result $name inputs
    if {![dict exists $result cell_leakage]} {
        error "$name has no 'cell_leakage'"
    }
    at_least [dict get $result cell_leakage] 0 "$name cell_leakage"
}

proc liberty::check_identity {result name corner} {
    variable corners
    set cell [dict get $result cell]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "$name: cell name '$cell' is not a Liberty name"
    }
    if {[file rootname $name] ne $cell} {
        error "$name holds cell $cell, but the file is named after another cell"
    }
    if {[dict get $result corner] ne $corner} {
        error "$name is of corner '[dict get $result corner]', not $corner"
    }
    set conditions [dict get $corners $corner]
    set vdd [number [dict get $result vdd] "$name vdd"]
    set temp [number [dict get $result temp] "$name temp"]
    if {abs($vdd - [dict get $conditions voltage]) > 1e-6} {
        error "$name: vdd [dict get $result vdd] V is not the [dict get $conditions voltage] V of corner $corner"
    }
    if {abs($temp - [dict get $conditions temperature]) > 1e-6} {
        error "$name: temp [dict get $result temp] C is not the [dict get $conditions temperature] C of corner $corner"
    }
}

proc liberty::check_grid {result name} {
    variable delay_points
    index [dict get $result index_1] $delay_points "$name index_1"
    index [dict get $result index_2] $delay_points "$name index_2"
}

# An output may not claim a load beyond its own tables
proc liberty::check_load_limits {result pins name} {
    set largest [tcl::mathfunc::max {*}[dict get $result index_2]]
    foreach pin [dict get $pins outputs] {
        set limit [dict get $result pins $pin max_capacitance]
        if {$limit > $largest} {
            error "$name pin $pin max_capacitance is $limit, above the largest load of index_2 ($largest)"
        }
    }
}

# Returns a dict of inputs, clocks and outputs
proc liberty::check_pins {result name} {
    set pins [dict get $result pins]
    if {[catch {dict size $pins} size] || 2 * $size != [llength $pins]} {
        error "$name: pins is not a dict"
    }
    set found [dict create inputs {} clocks {} outputs {}]
    dict for {pin settings} $pins {
        set what "$name pin $pin"
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin] || $pin in {IQ IQN VDD VSS}} {
            error "$what: not a usable pin name"
        }
        if {[catch {dict get $settings direction} direction]} {
            error "$what has no direction"
        }
        switch -- $direction {
            input {
                keys $settings {direction capacitance rise_capacitance fall_capacitance} {clock} $what
                foreach key {capacitance rise_capacitance fall_capacitance} {
                    positive [dict get $settings $key] "$what $key"
                }
                dict lappend found inputs $pin
                if {[dict exists $settings clock]} {
                    set clock [dict get $settings clock]
                    if {$clock ni {0 1}} {
                        error "$what: clock must be 0 or 1, not '$clock'"
                    }
                    if {$clock} {
                        dict lappend found clocks $pin
                    }
                }
            }
            output {
                keys $settings {direction function max_capacitance} {} $what
                positive [dict get $settings max_capacitance] "$what max_capacitance"
                dict lappend found outputs $pin
            }
            default {
                error "$what: direction must be input or output, not '$direction'"
            }
        }
    }
    if {[dict size $pins] > 0 && [dict get $found outputs] eq {}} {
        error "$name has inputs but no outputs"
    }
    return $found
}

proc liberty::check_flip_flop {result pins name} {
    variable constraint_points
    variable constraint_types
    set inputs [dict get $pins inputs]
    set clocks [dict get $pins clocks]
    set state_names $inputs

    if {![dict exists $result ff]} {
        foreach key {constraints min_pulse_width lowest_clock_mhz} {
            if {[dict exists $result $key]} {
                error "$name has $key but no ff"
            }
        }
        if {$clocks ne {}} {
            error "$name has a clock pin but no ff"
        }
    } else {
        set ff [dict get $result ff]
        keys $ff {clocked_on next_state} {} "$name ff"
        set clock [dict get $ff clocked_on]
        if {$clock ni $clocks} {
            error "$name ff: clocked_on '$clock' is not a clock pin"
        }
        known_names [dict get $ff next_state] $inputs "$name ff next_state"
        lappend state_names IQ IQN
        foreach key {constraints min_pulse_width} {
            if {![dict exists $result $key]} {
                error "$name is a flip-flop without $key"
            }
        }

        # Setup and hold
        set seen {}
        foreach constraint [dict get $result constraints] {
            keys $constraint {pin related_pin type index_1 index_2 rise_constraint fall_constraint} {} "$name constraint"
            set pin [dict get $constraint pin]
            set related [dict get $constraint related_pin]
            set type [dict get $constraint type]
            set what "$name $type $related -> $pin"
            if {$type ni $constraint_types} {
                error "$what: unknown constraint type"
            }
            if {$pin ni $inputs || $pin in $clocks} {
                error "$what: $pin is not a data input"
            }
            if {$related ni $clocks} {
                error "$what: $related is not a clock pin"
            }
            if {[list $pin $related $type] in $seen} {
                error "$what is given twice"
            }
            lappend seen [list $pin $related $type]
            index [dict get $constraint index_1] $constraint_points "$what index_1"
            index [dict get $constraint index_2] $constraint_points "$what index_2"
            foreach table {rise_constraint fall_constraint} {
                table [dict get $constraint $table] $constraint_points $constraint_points {} "$what $table"
            }
        }
        foreach data [lsort -unique [expression_names [dict get $ff next_state] "$name ff next_state"]] {
            foreach type $constraint_types {
                if {[list $data $clock $type] ni $seen} {
                    error "$name has no $type constraint of $data against $clock"
                }
            }
        }

        # Pulse widths and lowest frequency
        set widths [dict get $result min_pulse_width]
        keys $widths $clock {} "$name min_pulse_width"
        keys [dict get $widths $clock] {high low} {} "$name min_pulse_width of $clock"
        foreach level {high low} {
            positive [dict get $widths $clock $level] "$name min_pulse_width $level of $clock"
        }
        if {[dict exists $result lowest_clock_mhz]} {
            positive [dict get $result lowest_clock_mhz] "$name lowest_clock_mhz"
        }
    }

    dict for {pin settings} [dict get $result pins] {
        if {$pin in [dict get $pins outputs]} {
            known_names [dict get $settings function] $state_names "$name pin $pin function"
        }
    }
}

# A flip-flop's leakage states may name its output, which holds the state
proc liberty::check_leakage {result pins name} {
    set names [dict get $pins inputs]
    if {[dict exists $result ff]} {
        lappend names {*}[dict get $pins outputs]
    }
    set leakage [dict get $result leakage]
    if {[catch {llength $leakage} count]} {
        error "$name: leakage is not a list"
    }
    if {$count == 0} {
        error "$name has no leakage state"
    }
    set states {}
    foreach state $leakage {
        keys $state {when value} {} "$name leakage state"
        set when [dict get $state when]
        known_names $when $names "$name leakage when"
        if {$when in $states} {
            error "$name: leakage state '$when' is given twice"
        }
        lappend states $when
        at_least [dict get $state value] 0 "$name leakage '$when'"
    }
    at_least [dict get $result cell_leakage] 0 "$name cell_leakage"
}

proc liberty::check_arcs {result pins name} {
    variable delay_points
    variable senses
    variable arc_types
    set inputs [dict get $pins inputs]
    set clocks [dict get $pins clocks]
    set outputs [dict get $pins outputs]

    set arcs [dict get $result arcs]
    if {[catch {llength $arcs}]} {
        error "$name: arcs is not a list"
    }
    set seen {}
    set state_senses {}
    set default_senses {}
    set arc_number 0
    foreach arc $arcs {
        incr arc_number
        keys $arc {pin related_pin sense type when cell_rise rise_transition cell_fall fall_transition rise_power fall_power} {} "$name arc $arc_number"
        set pin [dict get $arc pin]
        set related [dict get $arc related_pin]
        set what "$name arc $related -> $pin"
        if {$pin ni $outputs} {
            error "$what: $pin is not an output"
        }
        if {$related ni $inputs} {
            error "$what: $related is not an input"
        }
        if {[dict get $arc sense] ni $senses} {
            error "$what: unknown sense '[dict get $arc sense]'"
        }
        set type [dict get $arc type]
        if {$type ni $arc_types} {
            error "$what: unknown type '$type'"
        }
        if {$type eq "rising_edge" && $related ni $clocks} {
            error "$what: a rising_edge arc must start at a clock pin"
        }
        # A pair may have one arc with an empty when per sense
        set when [dict get $arc when]
        if {$when ne {}} {
            known_names $when $inputs "$what when"
            append what " when $when"
            set key [list $pin $related $when]
            dict lappend state_senses [list $pin $related] [dict get $arc sense]
        } else {
            set key [list $pin $related {} [dict get $arc sense]]
            dict lappend default_senses [list $pin $related] [dict get $arc sense]
        }
        if {$key in $seen} {
            error "$what[expr {$when eq {} ? " with an empty when, [dict get $arc sense]," : {}}] is given twice"
        }
        lappend seen $key
        foreach table {rise_transition fall_transition} {
            table [dict get $arc $table] $delay_points $delay_points 0 "$what $table"
        }
        foreach table {cell_rise cell_fall} {
            table [dict get $arc $table] $delay_points $delay_points {} "$what $table"
            causal [dict get $arc $table] [dict get $result index_1] "$what $table"
        }
        foreach table {rise_power fall_power} {
            table [dict get $arc $table] $delay_points $delay_points {} "$what $table"
        }
    }
    foreach key $seen {
        lassign $key pin related
        if {![dict exists $default_senses [list $pin $related]]} {
            error "$name arc $related -> $pin has no arc with an empty when"
        }
    }

    # The empty-when arcs stand for the states of their pair, one for each
    # sense that the states have, as a non_unate one would time each output
    # edge with the slowest state of either input edge
    dict for {pair given} $default_senses {
        lassign $pair pin related
        set given [lsort $given]
        if {[dict exists $state_senses $pair]} {
            set found [lsort -unique [dict get $state_senses $pair]]
            if {$given ne $found} {
                error "$name arc $related -> $pin has states of sense [join $found { and }],\
                    so its arcs with an empty when must be [join $found { and }], not [join $given { and }]"
            }
        } elseif {[llength $given] > 1} {
            error "$name arc $related -> $pin has no side-state arcs, so it takes one arc with an empty when,\
                not [join $given { and }]"
        }
    }
    foreach pin $outputs {
        if {[lsearch -exact -index 0 $seen $pin] < 0} {
            error "$name output $pin has no arc"
        }
    }
}

# RETENTION

# Reads the result files that give a dynamic cell's lowest clock frequency,
# one per cell and corner, each checked as a result of its own corner.
# Returns a dict of cell to corner to MHz.
proc liberty::read_retention {paths} {
    set figures {}
    foreach path $paths {
        set name [file tail $path]
        set result [read_any_corner $path retention]
        set corner [dict get $result corner]
        set cell [dict get $result cell]
        if {![dict exists $result lowest_clock_mhz]} {
            error "retention result $name gives no lowest_clock_mhz"
        }
        if {[dict exists $figures $cell $corner]} {
            error "two retention results of $cell at $corner"
        }
        dict set figures $cell $corner [dict get $result lowest_clock_mhz]
    }
    return $figures
}

# Reads a result that names its own corner, checked as a result of that
# corner. KIND names the option in errors.
proc liberty::read_any_corner {path kind} {
    variable corners
    set name [file tail $path]
    set body [result_body $path "$kind result"]
    if {[catch {dict get $body corner} corner]} {
        error "$kind result $name is garbled: it names no corner"
    }
    if {![dict exists $corners $corner]} {
        error "$kind result $name is of unknown corner '$corner'"
    }
    return [check_result $body $name $corner]
}

# The highest of CELL's figures over every corner of the table, with its
# corner. A clock phase may last no longer than the shortest pause at any
# corner, so the fastest required clock governs. The first corner of the
# table wins a tie.
proc liberty::lowest_clock {figures cell} {
    variable corners
    set worst {}
    foreach corner [dict keys $corners] {
        if {![dict exists $figures $cell $corner]} {
            error "no retention result of $cell at $corner, so its lowest clock frequency cannot be taken over every corner"
        }
        set value [dict get $figures $cell $corner]
        if {$worst eq {} || $value > [lindex $worst 0]} {
            set worst [list $value $corner]
        }
    }
    return $worst
}

# LOAD LIMITS

# Reads the result files that give each output's max_capacitance, one per
# cell and corner. Returns a dict of cell to corner to output to pF.
proc liberty::read_limits {paths} {
    set limits {}
    foreach path $paths {
        set result [read_any_corner $path limits]
        set corner [dict get $result corner]
        set cell [dict get $result cell]
        if {[dict exists $limits $cell $corner]} {
            error "two limits results of $cell at $corner"
        }
        dict set limits $cell $corner [output_limits $result]
    }
    return $limits
}

proc liberty::output_limits {result} {
    set outputs {}
    dict for {pin settings} [dict get $result pins] {
        if {[dict get $settings direction] eq "output"} {
            dict set outputs $pin [dict get $settings max_capacitance]
        }
    }
    return $outputs
}

# The least max_capacitance of each of CELL's OUTPUTS over every corner of
# the table, with its corner, as a dict of output to pF and corner. The
# heaviest load that every corner times within its tables governs. The first
# corner of the table wins a tie.
proc liberty::least_capacitance {limits cell outputs} {
    variable corners
    set least {}
    foreach corner [dict keys $corners] {
        if {![dict exists $limits $cell $corner]} {
            error "no limits result of $cell at $corner, so the max_capacitance of its outputs cannot be taken over every corner"
        }
        set given [dict get $limits $cell $corner]
        if {[lsort [dict keys $given]] ne [lsort $outputs]} {
            error "the limits result of $cell at $corner gives the outputs '[dict keys $given]', not '$outputs'"
        }
        foreach pin $outputs {
            set value [dict get $given $pin]
            if {![dict exists $least $pin] || $value < [lindex [dict get $least $pin] 0]} {
                dict set least $pin [list $value $corner]
            }
        }
    }
    return $least
}

# LEF AREA

proc liberty::area {cell lef_folder} {
    set path [file join $lef_folder $cell.lef]
    if {![file isfile $path]} {
        error "no LEF for $cell: $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pattern "\\mMACRO\\s+$cell\\s.*?\\mSIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;"
    if {![regexp $pattern $text -> width height]} {
        error "[file tail $path] gives no SIZE for macro $cell"
    }
    set width [positive $width "[file tail $path] width"]
    set height [positive $height "[file tail $path] height"]
    return [expr {$width * $height}]
}

# WRITING

proc liberty::printed {kind values} {
    return [lmap value $values {figure $kind $value}]
}

proc liberty::quoted_list {kind values} {
    return "\"[join [printed $kind $values] {, }]\""
}

proc liberty::write_table {lines_name indent group template kind index_1 kind_1 index_2 kind_2 table} {
    upvar 1 $lines_name lines
    set pad [string repeat " " $indent]
    lappend lines "$pad$group (\"$template\") \{"
    lappend lines "$pad    index_1 ([quoted_list $kind_1 $index_1]);"
    lappend lines "$pad    index_2 ([quoted_list $kind_2 $index_2]);"
    set rows [lmap row $table {quoted_list $kind $row}]
    set continuation ", \\\n$pad            "
    lappend lines "$pad    values ([join $rows $continuation]);"
    lappend lines "$pad\}"
}

# LOWEST is the cell's lowest clock frequency and the corner that sets it
proc liberty::write_cell {lines_name result area templates {lowest {}}} {
    variable corners
    upvar 1 $lines_name lines
    set pins [dict get $result pins]

    lappend lines "    cell (\"[dict get $result cell]\") \{"
    if {$lowest ne {}} {
        lassign $lowest value corner
        set names [dict keys $corners]
        set over "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
        lappend lines "        /* lowest clock frequency [figure frequency $value] MHz, set by corner $corner as the highest over $over, each corner's being 1 / (2 x the longest clock pause through which every stored state held) */"
    }
    lappend lines "        area : [figure area $area];"

    # Leakage
    if {[dict size $pins] > 0} {
        lappend lines "        cell_leakage_power : [figure leakage [dict get $result cell_leakage]];"
        foreach state [dict get $result leakage] {
            lappend lines "        leakage_power () \{"
            lappend lines "            related_pg_pin : \"VDD\";"
            lappend lines "            when : \"[dict get $state when]\";"
            lappend lines "            value : [figure leakage [dict get $state value]];"
            lappend lines "        \}"
        }
    }

    if {[dict exists $result ff]} {
        lappend lines "        ff (\"IQ\", \"IQN\") \{"
        lappend lines "            clocked_on : \"[dict get $result ff clocked_on]\";"
        lappend lines "            next_state : \"[dict get $result ff next_state]\";"
        lappend lines "        \}"
    }

    foreach {pg type} {VDD primary_power VSS primary_ground} {
        lappend lines "        pg_pin (\"$pg\") \{"
        lappend lines "            pg_type : $type;"
        lappend lines "            voltage_name : \"$pg\";"
        lappend lines "        \}"
    }

    dict for {pin settings} $pins {
        lappend lines "        pin (\"$pin\") \{"
        lappend lines "            direction : [dict get $settings direction];"
        lappend lines "            related_power_pin : \"VDD\";"
        lappend lines "            related_ground_pin : \"VSS\";"
        if {[dict get $settings direction] eq "input"} {
            write_input lines $result $pin $templates
        } else {
            write_output lines $result $pin $templates
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
}

proc liberty::write_input {lines_name result pin templates} {
    upvar 1 $lines_name lines
    set settings [dict get $result pins $pin]
    if {[dict exists $settings clock] && [dict get $settings clock]} {
        lappend lines "            clock : true;"
    }
    foreach key {capacitance rise_capacitance fall_capacitance} {
        lappend lines "            $key : [figure capacitance [dict get $settings $key]];"
    }
    if {[dict exists $result min_pulse_width $pin]} {
        foreach level {high low} {
            lappend lines "            min_pulse_width_$level : [figure time [dict get $result min_pulse_width $pin $level]];"
        }
    }
    if {![dict exists $result constraints]} {
        return
    }
    foreach constraint [dict get $result constraints] {
        if {[dict get $constraint pin] ne $pin} {
            continue
        }
        lappend lines "            timing () \{"
        lappend lines "                related_pin : \"[dict get $constraint related_pin]\";"
        lappend lines "                timing_type : [dict get $constraint type];"
        foreach group {rise_constraint fall_constraint} {
            write_table lines 16 $group [dict get $templates constraint] time \
                [dict get $constraint index_1] time [dict get $constraint index_2] time \
                [dict get $constraint $group]
        }
        lappend lines "            \}"
    }
}

proc liberty::write_output {lines_name result pin templates} {
    upvar 1 $lines_name lines
    set settings [dict get $result pins $pin]
    lappend lines "            function : \"[dict get $settings function]\";"
    lappend lines "            max_capacitance : [figure capacitance [dict get $settings max_capacitance]];"

    set arcs [lmap arc [dict get $result arcs] {
        expr {[dict get $arc pin] eq $pin ? $arc : [continue]}
    }]
    if {$arcs eq {}} {
        return
    }
    set index_1 [dict get $result index_1]
    set index_2 [dict get $result index_2]
    foreach arc $arcs {
        set when [dict get $arc when]
        lappend lines "            timing () \{"
        lappend lines "                related_pin : \"[dict get $arc related_pin]\";"
        lappend lines "                timing_sense : [dict get $arc sense];"
        lappend lines "                timing_type : [dict get $arc type];"
        if {$when ne {}} {
            lappend lines "                when : \"$when\";"
        }
        foreach group {cell_rise rise_transition cell_fall fall_transition} {
            write_table lines 16 $group [dict get $templates delay] time \
                $index_1 time $index_2 capacitance [dict get $arc $group]
        }
        lappend lines "            \}"
    }
    foreach arc $arcs {
        set when [dict get $arc when]
        lappend lines "            internal_power () \{"
        lappend lines "                related_pin : \"[dict get $arc related_pin]\";"
        if {$when ne {}} {
            lappend lines "                when : \"$when\";"
        }
        foreach group {rise_power fall_power} {
            write_table lines 16 $group [dict get $templates energy] energy \
                $index_1 time $index_2 capacitance [dict get $arc $group]
        }
        lappend lines "            \}"
    }
}

# Writes the Liberty library of CORNER to OUT from the given result files.
# LEF_FOLDER holds CELL.lef for the area of every cell. RETENTION lists the
# result files of every dynamic cell at every corner, and LIMITS those of
# every cell at every corner.
proc liberty::write {corner out results {lef_folder {}} {retention {}} {limits {}}} {
    variable root
    variable library
    variable corners
    variable delay_points
    variable constraint_points

    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner', expected one of: [join [dict keys $corners] {, }]"
    }
    set conditions [dict get $corners $corner]
    set name ${library}__[dict get $conditions conditions]
    if {[file tail $out] ne "$name.lib"} {
        error "[file tail $out] does not match corner $corner, whose library is $name.lib"
    }
    if {$results eq {}} {
        error "no result file given"
    }
    if {$lef_folder eq {}} {
        set lef_folder [file join $root lef]
    }

    # Results and areas
    set cells {}
    foreach path $results {
        set result [read_result $path $corner]
        set cell [dict get $result cell]
        if {[dict exists $cells $cell]} {
            error "two results for $cell: [dict get $cells $cell path] and $path"
        }
        dict set cells $cell [dict create path $path result $result area [area $cell $lef_folder]]
    }
    set cells [lsort -stride 2 -index 0 $cells]

    # Lowest clock frequencies over every corner
    set figures [read_retention $retention]
    dict for {cell entry} $cells {
        set result [dict get $entry result]
        if {![dict exists $result lowest_clock_mhz]} {
            continue
        }
        set lowest [lowest_clock $figures $cell]
        set own [dict get $result lowest_clock_mhz]
        set given [dict get $figures $cell $corner]
        if {abs($own - $given) > 1e-9 * max(abs($own), 1.0)} {
            error "$cell gives $own MHz at $corner, but its retention result there $given MHz"
        }
        dict set cells $cell lowest $lowest
    }
    foreach cell [dict keys $figures] {
        if {![dict exists $cells $cell lowest]} {
            error "retention results of $cell, which the library has no lowest clock frequency for"
        }
    }

    # Least load limits over every corner
    set loads [read_limits $limits]
    foreach cell [dict keys $loads] {
        if {![dict exists $cells $cell]} {
            error "limits results of $cell, which the library does not hold"
        }
    }
    dict for {cell entry} $cells {
        set result [dict get $entry result]
        set own [output_limits $result]
        if {$own eq {}} {
            continue
        }
        set least [least_capacitance $loads $cell [dict keys $own]]
        dict for {pin value} $own {
            set given [dict get $loads $cell $corner $pin]
            if {abs($value - $given) > 1e-9} {
                error "$cell gives $pin a max_capacitance of $value pF at $corner, but its limits result there $given pF"
            }
            dict set result pins $pin max_capacitance [lindex [dict get $least $pin] 0]
        }
        dict set cells $cell result $result
    }

    # One grid for the whole library
    set grid {}
    set constraint_grid {}
    dict for {cell entry} $cells {
        set result [dict get $entry result]
        if {[llength [dict get $result arcs]] == 0} {
            continue
        }
        set this [list [printed time [dict get $result index_1]] [printed capacitance [dict get $result index_2]]]
        if {$grid eq {}} {
            set grid $this
            set first $cell
        } elseif {$this ne $grid} {
            error "$cell has another delay grid than $first"
        }
        if {[dict exists $result constraints]} {
            foreach constraint [dict get $result constraints] {
                set this [list [printed time [dict get $constraint index_1]] [printed time [dict get $constraint index_2]]]
                if {$constraint_grid eq {}} {
                    set constraint_grid $this
                    set first_constraint $cell
                } elseif {$this ne $constraint_grid} {
                    error "$cell has another constraint grid than $first_constraint"
                }
            }
        }
    }
    if {$grid eq {}} {
        error "no result has timing tables"
    }
    lassign $grid index_1 index_2
    set templates [dict create \
        delay delay_template_${delay_points}x$delay_points \
        energy energy_template_${delay_points}x$delay_points \
        constraint constraint_template_${constraint_points}x$constraint_points]

    # Header
    set voltage [dict get $conditions voltage]
    set lines {}
    lappend lines "/* Written by char/liberty.tcl from the results of char/char.tcl */"
    lappend lines "library (\"$name\") \{"
    lappend lines "    technology (cmos);"
    lappend lines "    delay_model : table_lookup;"
    lappend lines "    time_unit : \"1ns\";"
    lappend lines "    voltage_unit : \"1V\";"
    lappend lines "    current_unit : \"1mA\";"
    lappend lines "    pulling_resistance_unit : \"1kohm\";"
    lappend lines "    leakage_power_unit : \"1nW\";"
    lappend lines "    capacitive_load_unit (1, pf);"
    lappend lines "    nom_process : [figure process [dict get $conditions process]];"
    lappend lines "    nom_voltage : [figure voltage $voltage];"
    lappend lines "    nom_temperature : [figure temperature [dict get $conditions temperature]];"
    lappend lines "    operating_conditions (\"[dict get $conditions conditions]\") \{"
    lappend lines "        process : [figure process [dict get $conditions process]];"
    lappend lines "        voltage : [figure voltage $voltage];"
    lappend lines "        temperature : [figure temperature [dict get $conditions temperature]];"
    lappend lines "    \}"
    lappend lines "    default_operating_conditions : \"[dict get $conditions conditions]\";"
    lappend lines "    voltage_map (\"VDD\", [figure voltage $voltage]);"
    lappend lines "    voltage_map (\"VSS\", [figure voltage 0]);"
    foreach edge {rise fall} {
        lappend lines "    input_threshold_pct_$edge : 50.0;"
        lappend lines "    output_threshold_pct_$edge : 50.0;"
        lappend lines "    slew_lower_threshold_pct_$edge : 20.0;"
        lappend lines "    slew_upper_threshold_pct_$edge : 80.0;"
    }
    # Table transitions are full ramps, which is 20-80% over 0.6
    lappend lines "    slew_derate_from_library : 0.6;"
    lappend lines "    default_max_transition : [figure time [tcl::mathfunc::max {*}$index_1]];"
    lappend lines "    default_cell_leakage_power : 0.0;"
    lappend lines "    default_fanout_load : 1.0;"

    # Templates
    lappend lines "    lu_table_template (\"[dict get $templates delay]\") \{"
    lappend lines "        variable_1 : input_net_transition;"
    lappend lines "        variable_2 : total_output_net_capacitance;"
    lappend lines "        index_1 ([quoted_list time $index_1]);"
    lappend lines "        index_2 ([quoted_list capacitance $index_2]);"
    lappend lines "    \}"
    lappend lines "    power_lut_template (\"[dict get $templates energy]\") \{"
    lappend lines "        variable_1 : input_transition_time;"
    lappend lines "        variable_2 : total_output_net_capacitance;"
    lappend lines "        index_1 ([quoted_list time $index_1]);"
    lappend lines "        index_2 ([quoted_list capacitance $index_2]);"
    lappend lines "    \}"
    if {$constraint_grid ne {}} {
        lappend lines "    lu_table_template (\"[dict get $templates constraint]\") \{"
        lappend lines "        variable_1 : related_pin_transition;"
        lappend lines "        variable_2 : constrained_pin_transition;"
        lappend lines "        index_1 ([quoted_list time [lindex $constraint_grid 0]]);"
        lappend lines "        index_2 ([quoted_list time [lindex $constraint_grid 1]]);"
        lappend lines "    \}"
    }

    # Cells
    dict for {cell entry} $cells {
        set lowest [expr {[dict exists $entry lowest] ? [dict get $entry lowest] : {}}]
        write_cell lines [dict get $entry result] [dict get $entry area] $templates $lowest
    }
    lappend lines "\}"

    # Written under another name first, so an interrupted run leaves no partial library
    file mkdir [file dirname $out]
    set temporary $out.[pid].part
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $temporary $out
    return $out
}

proc liberty::main {arguments} {
    set lef_folder {}
    set retention {}
    set limits {}
    while {[lindex $arguments 0] in {-lef -retention -limits} && [llength $arguments] >= 2} {
        lassign $arguments option value
        switch -- $option {
            -lef {set lef_folder $value}
            -retention {lappend retention $value}
            -limits {lappend limits $value}
        }
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 3} {
        puts stderr "usage: tclsh char/liberty.tcl ?-lef FOLDER? ?-retention RESULT ...? ?-limits RESULT ...? CORNER OUT.lib RESULT ..."
        exit 2
    }
    set results [lassign $arguments corner out]
    if {[catch {write $corner $out $results $lef_folder $retention $limits} message]} {
        puts stderr "liberty.tcl: $message"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    liberty::main $argv
}
