namespace eval flipflop {
    # CLOCKED START (s). Every CLK-to-Q, setup and hold run reaches its state
    # through clock edges, all with the transition of the measured one, as on
    # a clock net: a storing cycle rises at deck::start and stays high for
    # HIGH, D takes its level for the measured edge halfway through that high
    # phase, and a low phase of LOW comes before the measured edge.
    variable high 1e-09
    variable low 2e-09
    variable data_ramp 1e-11                ;# D's move in the high phase

    # SEARCHES (s)
    variable latest 5e-10                   ;# offsets searched from -latest to +latest
    variable steps 11                       ;# bisection steps after the two bracket runs
    variable first_window 1e-09             ;# first run of a search, before its window is known
    variable window_share 2                 ;# capture window, in nominal CLK-to-Q delays
    variable settle 3e-09                   ;# after the window, Q must still hold its new level
    variable capture_share 0.1              ;# of the supply, from the new rail
    variable widest 1e-09                   ;# widest clock pulse searched
    # Clock ramp of the pulse searches, the sharpest transition of the grid.
    # With 25 ps ramps the narrowest pulse they form (26 ps) already captured
    # a 0 at ff_hot, so that search could not be bracketed.
    variable pulse_slew 1e-11
    variable pushout 0.1                    ;# CLK to Q may grow by this share over a wide pulse
    variable pulse_settle 4e-09             ;# run after the capturing edge
    variable high_flat 1e-09                ;# high phase of the storing cycle
    variable low_flat 1e-09                 ;# low phase before a high pulse
    variable pause 2e-06                    ;# retention window after the clock stops

    # The four searches: stored level of Q, D before and after its edge, and
    # whether D moves before (setup) or after (hold) the clock edge
    variable searches {
        setup_rise {stored 0 from 0 to 1 type setup_rising}
        hold_fall  {stored 0 from 1 to 0 type hold_rising}
        setup_fall {stored 1 from 1 to 0 type setup_rising}
        hold_rise  {stored 1 from 0 to 1 type hold_rising}
    }
}

# DECK

proc deck::flipflop {name corner_name corner netlist models cell} {
    set vdd [dict get $corner vdd]
    set nodes [dict keys [dict get $cell storage]]
    set lines [deck::preamble $name $corner_name $corner $netlist $models $cell]

    # A second source in series under the clock forms the storing cycle of
    # the pulse searches and rests at 0 V otherwise
    set clock [dict get $cell clock]
    set at [lsearch -glob $lines "[deck::source $clock] [deck::node $clock] 0 *"]
    if {$at < 0} {
        error "the deck has no source on $clock"
    }
    lset lines $at [string map [list " 0 PULSE" " [deck::node $clock]_store PULSE"] [lindex $lines $at]]
    set lines [linsert $lines $at+1 "vstore [deck::node $clock]_store 0 PULSE(0 0 0 1 1 1 4)"]

    set lines [linsert $lines 4 \
        ".param [join [lmap node $nodes {string cat ic_$node=0}]]" \
        ".ic [join [lmap node $nodes {string cat "v(xdut.$node)=\{ic_$node\}"}]]"]
    lappend lines ".control" "set num_threads=1" {*}[deck::tables] \
        [deck::compose clock_slews $grid::clock_transitions 1e-9] \
        [deck::compose data_slews $grid::data_transitions 1e-9] \
        "let window = 0" "let pass = 0" "let fail = 0" "let offset = 0" "let k = 0"

    foreach stored {0 1} {
        lappend lines {*}[deck::clock_to_q $cell $stored $vdd]
        dict for {search entry} $flipflop::searches {
            if {[dict get $entry stored] == $stored} {
                lappend lines {*}[deck::constraint_search $cell $search $entry $vdd]
            }
        }
        lappend lines {*}[deck::pulse_search $cell high $stored $vdd] \
            {*}[deck::pulse_search $cell low $stored $vdd] \
            {*}[deck::retention $cell $stored $vdd]
    }
    lappend lines {*}[deck::flipflop_capacitance $cell $vdd] \
        {*}[deck::flipflop_leakage $cell $vdd] "" "echo CHAR done" ".endc" ".end"
    return [join [deck::indent $lines] \n]\n
}

# The floating nodes start each run at their levels for pins D, CLK and Q
# (all 0 or 1), held through the operating point and let go at time 0
proc deck::state {cell levels vdd} {
    set lines {}
    dict for {node logic} [dict get $cell storage] {
        lappend lines "alterparam ic_$node=[deck::number [expr {[cells::evaluate $logic $levels] * $vdd}]]"
    }
    lappend lines "reset"
    return $lines
}

# Nutmeg lines that set the vectors edge_start (the measured clock edge
# begins) and data_move (D takes its level) for clock edges of the vector
# SLEW, and the storing cycle on vstore
proc deck::clocked_start {slew vdd} {
    variable start
    return [list \
        "let edge_start = [deck::number $start] + 2 * $slew + [deck::number $flipflop::high] + [deck::number $flipflop::low]" \
        "let data_move = [deck::number $start] + $slew + [deck::number [expr {$flipflop::high / 2}]]" \
        "alter @vstore\[pulse\] = \[ 0 $vdd [deck::number $start] \$&$slew \$&$slew [deck::number $flipflop::high] 1 \]"]
}

proc deck::clock_rest {} {
    return "alter @vstore\[pulse\] = \[ 0 0 0 1 1 1 4 \]"
}

# CLK to Q over the whole grid, from a clocked start: Q stores STORED, D
# moves to the other level in the storing high phase, and the measured edge
# captures it. Crossings and the window's end are printed as if the measured
# edge began at deck::start, so the arc records read as a combinational
# cell's. The charge is drawn from the measured edge on.
proc deck::clock_to_q {cell stored vdd} {
    variable start
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set output [lindex [dict keys [dict get $cell outputs]] 0]
    set edge [expr {$stored ? "fall" : "rise"}]
    set half [expr {$vdd / 2}]
    set clk [deck::node $clock]
    set out [deck::node $output]
    set crossings {}
    foreach {name node level direction} [list tin $clk $half rise tout $out $half $edge \
            t20 $out [expr {0.2 * $vdd}] $edge t80 $out [expr {0.8 * $vdd}] $edge] {
        lappend crossings "meas tran $name when v($node)=[deck::number $level] $direction=1 td=\$&edge_start" \
            "let ${name}_shifted = $name - shift"
    }
    return [list "" "* CLK TO Q, Q ${edge}s" \
        {*}[deck::state $cell [dict create $data $stored $clock 0 $output $stored] $vdd] \
        "foreach i [join [lsearch -all $grid::transitions *]]" \
        "foreach j [join [lsearch -all $grid::loads *]]" \
        "let slew = slews\[\$i\]" \
        "let load = loads\[\$j\]" \
        {*}[deck::clocked_start slew $vdd] \
        "let shift = edge_start - [deck::number $start]" \
        "let tstop = edge_start + slew + $deck::settle + $deck::settle_per_farad * load" \
        {*}[deck::step_limit] \
        "let tend = tstop - 1e-13" \
        "alter @[deck::source $clock]\[pulse\] = \[ 0 $vdd \$&edge_start \$&slew \$&slew 1 2 \]" \
        "alter @[deck::source $data]\[pulse\] = \[ [expr {$stored * $vdd}] [expr {(1 - $stored) * $vdd}] \$&data_move [deck::number $flipflop::data_ramp] [deck::number $flipflop::data_ramp] 1 2 \]" \
        "alter [deck::load $output] \$&load" \
        "tran \$&tmax \$&tstop 0 \$&tmax" \
        {*}$crossings \
        "meas tran charge integ i(vdd) from=\$&edge_start to=\$&tend" \
        "meas tran vend find v($out) at=\$&tend" \
        "let tend_shifted = tend - shift" \
        "echo CHAR arc 1 $edge \$i \$j \$&tin_shifted \$&tout_shifted \$&t20_shifted \$&t80_shifted \$&charge \$&vend \$&tend_shifted" \
        "destroy all" \
        "end" \
        "end" \
        [deck::clock_rest]]
}

# One run of a search. SOURCES sets the sources and the vectors clock_mid
# (the capturing edge at 50%) and tstop from offset and window. The first run
# of a search finds its window from its own CLK-to-Q delay.
proc deck::probe {cell search target vdd sources first} {
    set output [lindex [dict keys [dict get $cell outputs]] 0]
    set out [deck::node $output]
    set edge [expr {$target ? "rise" : "fall"}]
    set rail [expr {$target ? "gt [deck::number [expr {(1 - $flipflop::capture_share) * $vdd}]]"
        : "lt [deck::number [expr {$flipflop::capture_share * $vdd}]]"}]
    set lines $sources
    lappend lines "tran \$&tmax \$&tstop 0 \$&tmax"
    if {$first} {
        lappend lines "meas tran tq when v($out)=[deck::number [expr {$vdd / 2}]] $edge=1 td=\$&clock_mid" \
            "let window = $flipflop::window_share * (tq - clock_mid)"
    }
    lappend lines \
        "let tcheck = clock_mid + window" \
        "let tlast = tstop - 1e-13" \
        "meas tran qwindow find v($out) at=\$&tcheck" \
        "meas tran qend find v($out) at=\$&tlast" \
        "echo CHAR step $search \$ci \$dj \$&k \$&offset \$&qwindow \$&qend \$&window" \
        {*}[deck::tally "(qwindow $rail) & (qend $rail)"]
    return $lines
}

# Moves the bracket of a bisection by the outcome of its last run
proc deck::tally {condition} {
    return [list "if $condition" "let pass = offset" "else" "let fail = offset" "end" \
        "let k = k + 1" "destroy all"]
}

# Bisection from the two bracket runs, a fixed number of steps. PROBE is a
# command prefix that takes whether the run is the first of the search and
# returns its lines. SETUP lines run once before the first.
proc deck::bisect {probe low high setup} {
    return [list "let pass = [deck::number $high]" "let fail = [deck::number $low]" "let k = 0" \
        {*}$setup "let offset = pass" \
        {*}[{*}$probe 1] \
        "let offset = [deck::number $low]" \
        {*}[{*}$probe 0] \
        "repeat $flipflop::steps" \
        "let offset = (pass + fail) / 2" \
        {*}[{*}$probe 0] \
        "end"]
}

proc deck::search {cell search target vdd sources low high} {
    return [deck::bisect [list deck::probe $cell $search $target $vdd $sources] $low $high \
        [list "let window = $flipflop::first_window"]]
}

proc deck::step_limit {} {
    return [list "let tmax = $deck::step + $deck::step_per_farad * load + slew / $deck::step_share"]
}

# Sets the vector tstop to the end EARLIEST, moved on to a whole number of
# largest steps after the later of D's and the clock's last breakpoints.
# ngspice stopped on a time step of about 1e-24 s where the stop fell half a
# step past the whole steps from the breakpoint before it (hold of D rising
# at ff, 0.1 ns ramps: 3249.75 ps after D's edge at 3.5 ps steps).
proc deck::whole_steps {earliest} {
    return [list \
        "let last = data_start + dslew" \
        "if edge_start + cslew gt last" \
        "let last = edge_start + cslew" \
        "end" \
        "let tstop = last + ceil(($earliest - last) / tmax) * tmax"]
}

# A setup search moves D once, from its stored level. A hold search first
# takes D to the level that Q is to capture, halfway through the storing high
# phase, and moves it back at the searched time.
proc deck::constraint_search {cell search entry vdd} {
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set target [dict get $entry to]
    if {[dict get $entry type] eq "hold_rising"} {
        set target [dict get $entry from]
        set data_mid "clock_mid + offset"
    } else {
        set data_mid "clock_mid - offset"
    }
    set stored [expr {[dict get $entry stored] * $vdd}]
    set from [expr {[dict get $entry from] * $vdd}]
    set to [expr {[dict get $entry to] * $vdd}]
    set sources [list \
        "let clock_mid = edge_start + cslew / 2" \
        "let data_start = $data_mid - dslew / 2" \
        {*}[deck::whole_steps "clock_mid + window + $flipflop::settle"]]
    if {$from == $stored} {
        lappend sources "alter @[deck::source $data]\[pulse\] = \[ $from $to \$&data_start \$&dslew \$&dslew 1 2 \]"
    } else {
        lappend sources "let flat = data_start - data_move - [deck::number $flipflop::data_ramp]" \
            "alter @[deck::source $data]\[pulse\] = \[ $stored $from \$&data_move [deck::number $flipflop::data_ramp] \$&dslew \$&flat 1 \]"
    }
    set output [lindex [dict keys [dict get $cell outputs]] 0]
    set initial [dict create $data [dict get $entry stored] $clock 0 $output [dict get $entry stored]]
    set lines [list "" "* [string toupper [string map {_ { D }} $search]], Q captures $target" \
        {*}[deck::state $cell $initial $vdd] \
        "alter [deck::load $output] [deck::number [expr {$grid::constraint_load * 1e-12}]]" \
        "let load = [deck::number [expr {$grid::constraint_load * 1e-12}]]" \
        "foreach ci [join [lsearch -all $grid::clock_transitions *]]" \
        "foreach dj [join [lsearch -all $grid::data_transitions *]]" \
        "let cslew = clock_slews\[\$ci\]" \
        "let dslew = data_slews\[\$dj\]" \
        {*}[deck::clocked_start cslew $vdd] \
        "alter @[deck::source $clock]\[pulse\] = \[ 0 $vdd \$&edge_start \$&cslew \$&cslew 1 2 \]" \
        "let slew = cslew" \
        "if dslew lt cslew" \
        "let slew = dslew" \
        "end" \
        {*}[deck::step_limit]]
    lappend lines {*}[deck::search $cell $search $target $vdd $sources \
        [expr {-$flipflop::latest}] $flipflop::latest] "end" "end" [deck::clock_rest]
    return $lines
}

# One run of a pulse search at width offset, from the vectors clock_mid and
# tstop that SOURCES sets. Q must cross half the supply for the last time
# within the push-out of the first run's CLK to Q, the widest pulse's, and
# end near its new rail. The last crossing is measured only where Q ends past
# half the supply, so the measure always finds one.
proc deck::pulse_probe {cell search target vdd sources first} {
    set output [lindex [dict keys [dict get $cell outputs]] 0]
    set out [deck::node $output]
    set half [deck::number [expr {$vdd / 2}]]
    set edge [expr {$target ? "rise" : "fall"}]
    set past [expr {$target ? "gt $half" : "lt $half"}]
    set near [expr {$target ? "gt [deck::number [expr {(1 - $flipflop::capture_share) * $vdd}]]"
        : "lt [deck::number [expr {$flipflop::capture_share * $vdd}]]"}]
    set lines $sources
    lappend lines "tran \$&tmax \$&tstop 0 \$&tmax" \
        "let tlast = tstop - 1e-13" \
        "meas tran qend find v($out) at=\$&tlast" \
        "let delay = -1" \
        "if qend $past" \
        "meas tran tq when v($out)=$half $edge=last" \
        "let delay = tq - clock_mid" \
        "end"
    if {$first} {
        lappend lines "let reference = delay"
    }
    lappend lines \
        "echo CHAR pulse $search \$&k \$&offset \$&delay \$&qend" \
        {*}[deck::tally "(delay gt 0) & (delay le [expr {1 + $flipflop::pushout}] * reference) & (qend $near)"]
    return $lines
}

# A full clock cycle stores the old level from the state that .ic sets,
# which agrees with it, so every node is where a clock edge left it. A high
# pulse follows a low phase in which D moves. For a low pulse D moves during
# the storing high phase, and the rising edge that ends the pulse captures.
proc deck::pulse_search {cell phase stored vdd} {
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set output [lindex [dict keys [dict get $cell outputs]] 0]
    set target [expr {1 - $stored}]
    set search mpw_${phase}_$stored
    set slew $flipflop::pulse_slew
    set start $deck::start
    set high_end [expr {$start + 2 * $slew + $flipflop::high_flat}]
    if {$phase eq "high"} {
        set data_start [expr {$high_end + $flipflop::low_flat / 2}]
        set rise [deck::number [expr {$high_end + $flipflop::low_flat}]]
        set sources [list \
            "let flat = offset - $slew" \
            "let clock_mid = $rise + [deck::number [expr {$slew / 2}]]" \
            "alter @[deck::source $clock]\[pulse\] = \[ 0 $vdd $rise [deck::number $slew] [deck::number $slew] \$&flat 1 \]"]
    } else {
        set data_start [expr {$start + $slew + $flipflop::high_flat / 2}]
        set sources [list \
            "let rise = [deck::number [expr {$start + $slew + $flipflop::high_flat}]] + offset" \
            "let clock_mid = rise + [deck::number [expr {$slew / 2}]]" \
            "alter @[deck::source $clock]\[pulse\] = \[ 0 $vdd \$&rise [deck::number $slew] [deck::number $slew] 1 2 \]"]
    }
    lappend sources "let tstop = clock_mid + [deck::number $flipflop::pulse_settle]"

    set lines [list "" "* CLOCK PULSE $phase, Q captures $target" \
        {*}[deck::state $cell [dict create $data $stored $clock 0 $output $stored] $vdd] \
        "alter [deck::load $output] [deck::number [expr {$grid::constraint_load * 1e-12}]]" \
        "let load = [deck::number [expr {$grid::constraint_load * 1e-12}]]" \
        "let slew = [deck::number $slew]" {*}[deck::step_limit] \
        "alter @vstore\[pulse\] = \[ 0 $vdd [deck::number $start] [deck::number $slew] [deck::number $slew] [deck::number $flipflop::high_flat] 1 \]" \
        "alter @[deck::source $data]\[pulse\] = \[ [expr {$stored * $vdd}] [expr {$target * $vdd}] [deck::number $data_start] [deck::number $slew] [deck::number $slew] 1 2 \]"]
    lappend lines {*}[deck::bisect [list deck::pulse_probe $cell $search $target $vdd $sources] \
        [expr {$slew + 1e-12}] $flipflop::widest [list "let reference = 0"]] \
        [deck::clock_rest]
    return $lines
}

# Supply current at time 0 of a short run, which is the operating point with
# the floating nodes held at their levels
proc deck::flipflop_leakage {cell vdd} {
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set output [lindex [dict keys [dict get $cell outputs]] 0]
    set lines [list "" "* LEAKAGE"]
    foreach state [plan::states [list $data $clock $output]] {
        lappend lines {*}[deck::state $cell $state $vdd] \
            [deck::hold $data [dict get $state $data] $vdd] \
            [deck::hold $clock [dict get $state $clock] $vdd] \
            "tran 1e-12 1e-11" \
            "meas tran ileak find i(vdd) at=0" \
            "echo CHAR leak [join [dict values $state]] \$&ileak" \
            "destroy all"
    }
    return $lines
}

# As benches/pause_dff_tspc_2.sp: Q stores its level, the clock stops high
# or low, D moves to the other level, and Q is watched over the window. Only
# a case whose margin goes negative measures a crossing, so no measure fails
# on a case that holds.
proc deck::retention {cell stored vdd} {
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set output [lindex [dict keys [dict get $cell outputs]] 0]
    set out [deck::node $output]
    set start $deck::start
    set slew 5e-11
    set half [deck::number [expr {$vdd / 2}]]
    set initial [dict create $data $stored $clock 0 $output $stored]
    set lines {}
    foreach phase {high low} {
        set case hold${stored}_clk_$phase
        lappend lines "" "* RETENTION, Q AT $stored, CLOCK STOPPED [string toupper $phase]" \
            {*}[deck::state $cell $initial $vdd]
        if {$phase eq "high"} {
            set stop [expr {$start + $slew}]
            lappend lines [deck::ramp $clock rise $vdd $start $slew]
        } else {
            set stop [expr {$start + 2 * $slew + 5e-10}]
            lappend lines "alter @[deck::source $clock]\[pulse\] = \[ 0 $vdd $start $slew $slew 5e-10 1 \]"
        }
        set move [deck::number [expr {$stop + 5e-10}]]
        lappend lines \
            "alter @[deck::source $data]\[pulse\] = \[ [expr {$stored * $vdd}] [expr {(1 - $stored) * $vdd}] $move $slew $slew 1 2 \]" \
            "tran 1e-09 [deck::number [expr {$stop + $flipflop::pause + 1e-12}]] 0 1e-09" \
            "let margin = [expr {$stored ? "v($out) - $half" : "$half - v($out)"}] + $vdd * (time lt [deck::number $stop])" \
            "let least = vecmin(margin)" \
            "if least lt 0" \
            "meas tran flip when v($out)=$half cross=1 td=[deck::number $stop]" \
            "let lost = flip - [deck::number $stop]" \
            "echo CHAR lost $case \$&least \$&lost" \
            "else" \
            "echo CHAR held $case \$&least" \
            "end" \
            "destroy all"
    }
    return $lines
}

# D is ramped up and down with the clock low, and the clock with D at the
# stored level, so Q never moves
proc deck::flipflop_capacitance {cell vdd} {
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set output [lindex [dict keys [dict get $cell outputs]] 0]
    set start $deck::start
    set slew [deck::number [expr {$grid::pin_transition * 1e-9}]]
    set flat 1e-09
    set middle [deck::number [expr {$start + $slew + $flat / 2}]]
    set stop [deck::number [expr {$start + 2 * $slew + 2 * $flat}]]
    set lines [list "" "* CAPACITANCE" \
        {*}[deck::state $cell [dict create $data 0 $clock 0 $output 0] $vdd]]
    foreach pin [list $data $clock] other [list $clock $data] {
        lappend lines [deck::hold $other 0 $vdd] \
            "alter @[deck::source $pin]\[pulse\] = \[ 0 $vdd $start $slew $slew $flat 1 \]" \
            "tran 1e-11 $stop" \
            "meas tran charge_rise integ i([deck::source $pin]) from=0 to=$middle" \
            "meas tran charge_fall integ i([deck::source $pin]) from=$middle to=[deck::number [expr {$stop - 1e-13}]]" \
            "meas tran vend find v([deck::node $output]) at=[deck::number [expr {$stop - 1e-13}]]" \
            "echo CHAR cap $pin rise \$&charge_rise \$&vend" \
            "echo CHAR cap $pin fall \$&charge_fall \$&vend" \
            "destroy all"
    }
    return $lines
}

# RESULT

# Least offset that captured (s), from the offsets and capture flags of one
# search in run order: the far end HIGH first, then the near end LOW, then
# the bisection steps
proc results::bisection {offsets captures low high what} {
    set passed {}
    set failed {}
    foreach offset $offsets captured $captures k [lsearch -all $offsets *] {
        if {$k == 0 && (abs($offset - $high) > 1e-15 || !$captured)} {
            error "$what does not capture at the far end of its search ([results::round [expr {$high * 1e9}]] ns)"
        }
        if {$k == 1 && (abs($offset - $low) > 1e-15 || $captured)} {
            error "$what still captures at the near end of its search ([results::round [expr {$low * 1e9}]] ns)"
        }
        lappend [expr {$captured ? "passed" : "failed"}] $offset
    }
    set least [tcl::mathfunc::min {*}$passed]
    set latest_failure [tcl::mathfunc::max {*}$failed]
    if {$latest_failure >= $least} {
        error "$what fails at $latest_failure s but captures at $least s, so capture is not monotonic"
    }
    set resolution [expr {($high - $low) / (1 << $flipflop::steps)}]
    if {$least - $latest_failure > 1.01 * $resolution} {
        error "$what ended $least - $latest_failure s apart, wider than its $resolution s steps"
    }
    return $least
}

# Steps of one setup or hold search, checked and reduced to the least offset
# that captures (ns)
proc results::search {recordsVar search ci dj low high target vdd what} {
    upvar 1 $recordsVar records
    set count [expr {$flipflop::steps + 2}]
    set rail [expr {$target ? $vdd : 0.0}]
    set offsets {}
    set captures {}
    set windows {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [results::take records step [list $search $ci $dj $k] "$what, step $k"] offset early late window
        lappend offsets $offset
        lappend captures [expr {abs($early - $rail) < $flipflop::capture_share * $vdd
            && abs($late - $rail) < $flipflop::capture_share * $vdd}]
        lappend windows $window
    }
    set window [lindex $windows 0]
    results::check "$what capture window (ns)" [expr {$window * 1e9}] delay
    foreach other $windows {
        if {$other != $window} {
            error "$what changed its capture window from $window to $other s"
        }
    }
    return [expr {[results::bisection $offsets $captures $low $high $what] * 1e9}]
}

# Steps of one pulse search (ns). A run captures when Q last crosses half the
# supply within the push-out of the widest pulse's CLK to Q and ends near its
# new rail. A delay of -1 marks a run in which Q ended short of half.
proc results::pulse_search {recordsVar search low high target vdd what} {
    upvar 1 $recordsVar records
    set count [expr {$flipflop::steps + 2}]
    set rail [expr {$target ? $vdd : 0.0}]
    set offsets {}
    set captures {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [results::take records pulse [list $search $k] "$what, step $k"] offset delay final
        if {$k == 0} {
            if {$delay <= 0} {
                error "$what: Q does not reach its new level after the widest pulse ([results::round [expr {$high * 1e9}]] ns)"
            }
            set reference [results::check "$what, CLK to Q after the widest pulse (ns)" [expr {$delay * 1e9}] delay]
        } elseif {$delay != -1 && $delay <= 0} {
            error "$what, step $k: Q last crossed half the supply $delay s from the clock edge"
        }
        lappend offsets $offset
        lappend captures [expr {$delay > 0 && $delay * 1e9 <= (1 + $flipflop::pushout) * $reference
            && abs($final - $rail) < $flipflop::capture_share * $vdd}]
    }
    return [expr {[results::bisection $offsets $captures $low $high $what] * 1e9}]
}

proc results::flipflop {name corner_name corner cell records} {
    set vdd [dict get $corner vdd]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set output [lindex [dict keys [dict get $cell outputs]] 0]
    set result [results::header $name $corner_name $corner]

    set pins {}
    foreach pin [list $data $clock] {
        dict set pins $pin [dict merge {direction input} \
            [results::capacitance records $pin $output {rise 0.0 fall 0.0} $vdd] \
            [list clock [expr {$pin eq $clock}]]]
    }
    dict set pins $output [dict create direction output function [dict get $cell outputs $output function]]
    dict set result pins $pins

    lassign [results::leakage records [list $data $clock $output] $vdd] entries mean currents
    dict set result leakage $entries
    dict set result cell_leakage $mean

    # D, CLK and Q before and after each edge of Q
    set static [dict create \
        rise [list [dict get $currents {1 0 0}] [dict get $currents {1 1 1}]] \
        fall [list [dict get $currents {0 0 1}] [dict get $currents {0 1 0}]]]
    set tables [results::arc_tables records 1 $vdd $static "$clock to $output"]
    dict set result arcs [list [dict merge \
        [dict create pin $output related_pin $clock sense non_unate type rising_edge when {}] \
        [results::round_tables $tables]]]
    dict set result pins $output max_capacitance [results::max_capacitance \
        $grid::transitions $grid::loads [dict get $result arcs] "$name output $output"]
    dict set result ff [dict get $cell ff]
    dict set result constraints [results::constraints records $data $clock $vdd]
    dict set result min_pulse_width [dict create $clock [results::pulse_widths records $clock $vdd]]
    dict set result lowest_clock_mhz [results::round [expr {1e3 / (2 * [results::pause records])}]]

    results::leftover $records
    return $result
}

proc results::constraints {recordsVar data clock vdd} {
    upvar 1 $recordsVar records
    set latest $flipflop::latest
    set constraints {}
    foreach type {setup_rising hold_rising} kind {setup hold} {
        set entry [dict create pin $data related_pin $clock type $type \
            index_1 $grid::clock_transitions index_2 $grid::data_transitions]
        foreach edge {rise fall} {
            set rows {}
            foreach clock_slew $grid::clock_transitions ci [lsearch -all $grid::clock_transitions *] {
                set row {}
                foreach data_slew $grid::data_transitions dj [lsearch -all $grid::data_transitions *] {
                    set what "$kind of $data ${edge}ing, $clock_slew ns on $clock and $data_slew ns on $data"
                    set search ${kind}_$edge
                    set levels [dict get $flipflop::searches $search]
                    set target [dict get $levels [expr {$kind eq "setup" ? "to" : "from"}]]
                    set value [results::search records $search $ci $dj [expr {-$latest}] $latest $target $vdd $what]
                    lappend row [results::round [results::check "$what (ns)" $value constraint]]
                }
                lappend rows $row
            }
            dict set entry ${edge}_constraint $rows
        }
        lappend constraints $entry
    }
    return $constraints
}

# Each phase takes the wider of its two searches, one per level captured
proc results::pulse_widths {recordsVar clock vdd} {
    upvar 1 $recordsVar records
    set narrowest [expr {$flipflop::pulse_slew + 1e-12}]
    set widths {}
    foreach phase {high low} {
        set values {}
        foreach stored {0 1} {
            set what "$clock $phase pulse capturing [expr {1 - $stored}]"
            set value [results::pulse_search records mpw_${phase}_$stored \
                $narrowest $flipflop::widest [expr {1 - $stored}] $vdd $what]
            lappend values [results::check "$what (ns)" $value pulse_width]
        }
        dict set widths $phase [results::round [tcl::mathfunc::max {*}$values]]
    }
    return $widths
}

# Shortest pause (ns) over the four retention cases, or the window where
# every case held through it
proc results::pause {recordsVar} {
    upvar 1 $recordsVar records
    set pause [expr {$flipflop::pause * 1e9}]
    foreach stored {0 1} {
        foreach phase {high low} {
            set case hold${stored}_clk_$phase
            set held [dict exists $records held [list $case]]
            set lost [dict exists $records lost [list $case]]
            if {$held == $lost} {
                error "ngspice printed [expr {$held ? {both a hold and a loss} : {no result}}] for retention case $case"
            }
            if {$held} {
                lassign [results::take records held [list $case] $case] least
                if {$least <= 0} {
                    error "retention case $case held with a least margin of $least V"
                }
            } else {
                lassign [results::take records lost [list $case] $case] least time
                if {$least >= 0 || $time <= 0 || $time > $flipflop::pause} {
                    error "retention case $case lost Q after $time s with a least margin of $least V"
                }
                set pause [expr {min($pause, $time * 1e9)}]
            }
        }
    }
    return $pause
}
