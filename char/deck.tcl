namespace eval deck {
    # EDGE TIMING (s, F)
    variable start 2e-11                    ;# every measured ramp begins here
    variable settle 3e-10                   ;# window after the ramp, plus settle_per_farad * load
    variable settle_per_farad 12.5e3
    variable step 5e-13                     ;# largest time step, plus step_per_farad * load + slew / step_share
    variable step_per_farad 40
    # The ramp's share is small because a cell of two stages turns a slow
    # ramp into a sharp output edge. char/step_check.tcl checks the rule.
    variable step_share 1000
}

proc deck::number {value} {
    return [format %.6g $value]
}

proc deck::node {pin} {
    return [string tolower $pin]
}

proc deck::source {pin} {
    return v[string tolower $pin]
}

proc deck::load {pin} {
    return c[string tolower $pin]
}

# A PULSE source holds its first level through the operating point, so a
# constant is a pulse between equal levels. Its edges last 1 s to keep their
# breakpoints out of the run: with 1 ns edges, ngspice aborted the runs that
# stop at 2.07 ns with a time step of 5e-24 s at the stop time.
proc deck::hold {pin level vdd} {
    set volts [deck::number [expr {$level * $vdd}]]
    return "alter @[deck::source $pin]\[pulse\] = \[ $volts $volts 0 1 1 1 4 \]"
}

proc deck::ramp {pin edge vdd start slew} {
    set from [expr {$edge eq "rise" ? 0 : $vdd}]
    set to [expr {$edge eq "rise" ? $vdd : 0}]
    return "alter @[deck::source $pin]\[pulse\] = \[ $from $to $start $slew $slew 1 2 \]"
}

# Window and largest step, as nutmeg lines, from vectors slew and load. The
# measures end at tend, just short of the last time point, because a find at
# exactly the stop time can fall outside the run by rounding.
proc deck::window {{settle {}}} {
    variable start
    variable settle_per_farad
    variable step
    variable step_per_farad
    variable step_share
    if {$settle eq {}} {
        set settle $deck::settle
    }
    return [list \
        "let tstop = $start + slew + $settle + $settle_per_farad * load" \
        "let tmax = $step + $step_per_farad * load + slew / $step_share" \
        "let tend = tstop - 1e-13"]
}

proc deck::crossing {name node level edge} {
    return "meas tran $name when v($node)=[deck::number $level] $edge=1"
}

# Indents the .control section by its blocks, for the reader of deck.sp
proc deck::indent {lines} {
    set depth 0
    set inside 0
    set indented {}
    foreach line $lines {
        regexp {^\S*} $line word
        if {$line eq ".endc"} {
            set inside 0
        }
        if {!$inside || $line eq {}} {
            lappend indented $line
            set inside [expr {$inside || $line eq ".control"}]
            continue
        }
        if {$word in {end else}} {
            incr depth -1
        }
        lappend indented [string repeat "  " $depth]$line
        if {$word in {foreach while repeat if else}} {
            incr depth
        }
    }
    return $indented
}

# PREAMBLE

# Instance LABEL of cell NAME with its supplies on vdd and 0 and every other
# pin on the node that the command prefix NODE gives
proc deck::instance {label name cell {node deck::node}} {
    set ports [lmap port [dict get $cell ports] {
        switch -- $port {
            VDD {string cat vdd}
            VSS {string cat 0}
            default {{*}$node $port}
        }
    }]
    return "$label $ports $name"
}

# TITLE, the models, the supply, a resting source on every input and the
# instance XDUT of cell NAME. Gear integration, because a hold step of
# dff_tspc_2 at ss stopped on a timestep too small under the trapezoidal
# rule; gear moved its delays by at most 0.14%.
proc deck::head {title name corner netlist models cell} {
    set lines [list \
        $title \
        {*}$models \
        ".include \"$netlist\"" \
        ".temp [dict get $corner temp]" \
        ".option method=gear" \
        "" \
        "VDD vdd 0 [dict get $corner vdd]"]
    foreach pin [dict get $cell inputs] {
        lappend lines "[deck::source $pin] [deck::node $pin] 0 PULSE(0 0 0 1n 1n 1 2)"
    }
    lappend lines [deck::instance XDUT $name $cell]
    return $lines
}

proc deck::preamble {name corner_name corner netlist models cell} {
    set lines [deck::head "* $name at $corner_name, written by char/char.tcl" $name $corner $netlist $models $cell]
    foreach pin [dict keys [dict get $cell outputs]] {
        lappend lines "[deck::load $pin] [deck::node $pin] 0 [deck::number [expr {$grid::pin_load * 1e-12}]]"
    }
    set saved [list i(vdd)]
    foreach pin [dict get $cell inputs] {
        lappend saved v([deck::node $pin]) i([deck::source $pin])
    }
    foreach pin [dict keys [dict get $cell outputs]] {
        lappend saved v([deck::node $pin])
    }
    lappend lines ".save [join $saved]" ""
    return $lines
}

# A nutmeg vector of one entry is a scalar and cannot be indexed, so every
# table needs two entries or more
proc deck::compose {name values scale} {
    if {[llength $values] < 2} {
        error "the $name table has [llength $values] entries, and needs at least 2"
    }
    return "compose $name values [join [lmap value $values {deck::number [expr {$value * $scale}]}]]"
}

proc deck::tables {} {
    return [list [deck::compose slews $grid::transitions 1e-9] [deck::compose loads $grid::loads 1e-12]]
}

proc deck::outputs_at_rest {cell} {
    set load [deck::number [expr {$grid::pin_load * 1e-12}]]
    return [lmap pin [dict keys [dict get $cell outputs]] {string cat "alter [deck::load $pin] $load"}]
}

# One arc over the whole grid: INPUT ramps by INPUT_EDGE into every slew
# while OUTPUT, loaded by every load, moves by OUTPUT_EDGE. Each run prints a
# CHAR arc record under ID. The outputs in LOADED carry the same load, as in
# signoff's own runs, which matters where one output drives a stage on the
# way to another (PN into H of pg_2), and each of them but OUTPUT prints its
# level at the window's end in a CHAR rest record.
proc deck::arc_sweep {id input input_edge output output_edge vdd {settle {}} {loaded {}}} {
    if {$loaded eq {}} {
        set loaded [list $output]
    }
    variable start
    set half [expr {$vdd / 2}]
    set in [deck::node $input]
    set out [deck::node $output]
    return [list \
        "foreach i [join [lsearch -all $grid::transitions *]]" \
        "foreach j [join [lsearch -all $grid::loads *]]" \
        "let slew = slews\[\$i\]" \
        "let load = loads\[\$j\]" \
        {*}[deck::window $settle] \
        [deck::ramp $input $input_edge $vdd $start {$&slew}] \
        {*}[lmap pin $loaded {string cat "alter [deck::load $pin] \$&load"}] \
        "tran \$&tmax \$&tstop 0 \$&tmax" \
        [deck::crossing tin $in $half $input_edge] \
        [deck::crossing tout $out $half $output_edge] \
        [deck::crossing t20 $out [expr {0.2 * $vdd}] $output_edge] \
        [deck::crossing t80 $out [expr {0.8 * $vdd}] $output_edge] \
        "meas tran charge integ i(vdd) from=$start to=\$&tend" \
        "meas tran vend find v($out) at=\$&tend" \
        "echo CHAR arc $id $output_edge \$i \$j \$&tin \$&tout \$&t20 \$&t80 \$&charge \$&vend \$&tend" \
        {*}[concat {*}[lmap pin $loaded {
            if {$pin eq $output} continue
            list "meas tran vrest find v([deck::node $pin]) at=\$&tend" \
                "echo CHAR rest $id $output_edge \$i \$j $pin \$&vrest"
        }]] \
        "destroy all" \
        "end" \
        "end"]
}

# COMBINATIONAL CELLS

proc deck::combinational {name corner_name corner netlist models cell} {
    set vdd [dict get $corner vdd]
    set lines [deck::preamble $name $corner_name $corner $netlist $models $cell]
    lappend lines ".control" "set num_threads=1" {*}[deck::tables]
    set arcs [plan::arcs $cell]
    set settle [expr {[dict exists $cell settle] ? [dict get $cell settle] : {}}]

    foreach arc $arcs {
        set id [dict get $arc id]
        set input [dict get $arc input]
        set output [dict get $arc output]
        foreach input_edge {rise fall} {
            set output_edge [plan::output_edge $arc $input_edge]
            set settings [join [lmap {pin level} [dict merge [dict get $arc side] [dict get $arc held]] {
                string cat $pin=$level
            }]]
            lappend lines "" "* ARC $id, $input $input_edge to $output $output_edge[expr {$settings eq {} ? {} : ", $settings"}]"
            dict for {pin level} [dict merge [dict get $arc side] [dict get $arc held]] {
                lappend lines [deck::hold $pin $level $vdd]
            }
            lappend lines {*}[deck::arc_sweep $id $input $input_edge $output $output_edge $vdd $settle \
                    [dict keys [dict get $cell outputs]]]
        }
    }

    lappend lines {*}[deck::pin_capacitance $cell $arcs $vdd $settle]
    lappend lines {*}[deck::leakage $cell $vdd] "" "echo CHAR done" ".endc" ".end"
    return [join [deck::indent $lines] \n]\n
}

# Each input is ramped with the side and held levels of its first arc, so its
# output switches and the Miller charge is counted
proc deck::pin_capacitance {cell arcs vdd {settle {}}} {
    variable start
    set lines {}
    foreach input [dict get $cell inputs] {
        set arc [plan::first_arc $arcs $input]
        set output [dict get $arc output]
        lappend lines "" "* CAPACITANCE OF $input"
        dict for {pin level} [dict merge [dict get $arc side] [dict get $arc held]] {
            lappend lines [deck::hold $pin $level $vdd]
        }
        lappend lines {*}[deck::outputs_at_rest $cell] \
            "let slew = [deck::number [expr {$grid::pin_transition * 1e-9}]]" \
            "let load = [deck::number [expr {$grid::pin_load * 1e-12}]]" \
            {*}[deck::window $settle]
        foreach edge {rise fall} {
            lappend lines [deck::ramp $input $edge $vdd $start {$&slew}] \
                "tran \$&tmax \$&tstop 0 \$&tmax" \
                "meas tran charge integ i([deck::source $input]) from=0 to=\$&tend" \
                "meas tran vend find v([deck::node $output]) at=\$&tend" \
                "echo CHAR cap $input $edge \$&charge \$&vend" \
                "destroy all"
        }
    }
    return $lines
}

proc deck::leakage {cell vdd} {
    set lines [list "" "* LEAKAGE"]
    foreach state [plan::states [dict get $cell inputs]] {
        dict for {pin level} $state {
            lappend lines [deck::hold $pin $level $vdd]
        }
        lappend lines "op" "let ileak = i(vdd)" \
            "echo CHAR leak [join [dict values $state]] \$&ileak" \
            "destroy all"
    }
    return $lines
}

# TIE CELLS

# One operating point gives the level of every output and the supply current
proc deck::constant {name corner_name corner netlist models cell} {
    set lines [deck::preamble $name $corner_name $corner $netlist $models $cell]
    lappend lines ".control" "set num_threads=1" "" "* LEVELS AND LEAKAGE" "op"
    foreach pin [dict keys [dict get $cell outputs]] {
        lappend lines "let level = v([deck::node $pin])" "echo CHAR level $pin \$&level"
    }
    lappend lines "let ileak = i(vdd)" "echo CHAR supply vdd \$&ileak" "" "echo CHAR done" ".endc" ".end"
    return [join [deck::indent $lines] \n]\n
}
