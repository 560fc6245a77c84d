namespace eval worst {
    variable scripts [file dirname [file normalize [info script]]]
    variable root [file dirname $scripts]
    variable tolerance 0.15                 ;# of OpenSTA's CLK to D delay, either way
    variable most_devices 300
    variable cap_slack 2e-4                 ;# pF, wire and pins against the report's Cap
    variable start 1e-10                    ;# s, the clock ramp begins
    variable step 1e-12                     ;# s, largest time step
    variable settle 5e-10                   ;# s, margin added to the stop time
}

source [file join $worst::root char checks.tcl]

# OPTIONS

proc worst::options {arguments} {
    variable root
    set options [dict create \
        -results [file join $root build block flow results sky130_bl_sc_t16 sklansky8 base] \
        -liberty [file join $root lib sky130_bl_sc_t16__tt_025C_1v80.lib] \
        -netlists [file join $root build extracted] \
        -folder {}]
    if {[llength $arguments] % 2} {
        error "options come in pairs: [join [dict keys $options] { VALUE }] VALUE"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option '$name' (known: [join [dict keys $options] {, }])"
        }
        dict set options $name $value
    }
    return $options
}

# Corner of a Liberty file, from its name
proc worst::corner {path} {
    dict for {corner conditions} $liberty::corners {
        if {[file tail $path] eq "${liberty::library}__[dict get $conditions conditions].lib"} {
            return $corner
        }
    }
    error "[file tail $path] is not the Liberty file of any corner"
}

proc worst::read_text {path what} {
    if {![file isfile $path]} {
        error "$what $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# OPENSTA

proc worst::run_sta {results liberty} {
    variable scripts
    set script [file join $scripts path_sta.tcl]
    foreach path [list $results/6_final.odb $results/6_final.sdc $results/6_final.spef] {
        if {![file isfile $path]} {
            error "$path is missing (make block writes it)"
        }
    }
    if {[catch {exec env STA_RESULTS=[file normalize $results] STA_LIBERTY=[file normalize $liberty] \
            openroad -no_splash -no_init -exit $script 2>@1} output options]} {
        error "OpenSTA failed: [string trim $output]"
    }
    return $output
}

# Lines of each section of path_sta.tcl's printout
proc worst::sections {text} {
    set names {report nets end}
    set sections {}
    set current {}
    foreach line [split $text \n] {
        if {[regexp {^== (\S+)$} $line -> name]} {
            set expected [lindex $names [dict size $sections]]
            if {$name ne $expected} {
                error "the OpenSTA printout has section '$name' where '$expected' was due"
            }
            dict set sections $name {}
            set current $name
            continue
        }
        if {[string match {\[ERROR*} $line]} {
            error "OpenSTA: $line"
        }
        if {$current ne {}} {
            dict lappend sections $current $line
        }
    }
    foreach name $names {
        if {![dict exists $sections $name]} {
            error "the OpenSTA printout has no '$name' section"
        }
    }
    foreach line [dict get $sections end] {
        if {[string trim $line] ne {}} {
            error "the OpenSTA printout goes on after its end: '$line'"
        }
    }
    return $sections
}

# The launching clock and data arrival of a report_checks path, and every
# pin from the startpoint's clock pin to the endpoint's data pin, each a dict
# of pin, instance, port, cell, edge, slew, delay and time, and for an output
# also cap and net
proc worst::parse_report {lines} {
    set number {-?[0-9]+\.[0-9]+}
    set header {}
    set rows {}
    set arrival {}
    set state head
    foreach line $lines {
        set trimmed [string trim $line]
        switch -- $state {
            head {
                if {[regexp {^(Startpoint|Endpoint): (\S+) \((.*)\)$} $trimmed -> key name kind]} {
                    if {![string match "*edge-triggered flip-flop*" $kind]} {
                        error "the worst path's [string tolower $key] $name is '$kind', not a flip-flop"
                    }
                    dict set header [string tolower $key] $name
                } elseif {[regexp {^Path Type: (\S+)$} $trimmed -> type]} {
                    dict set header type $type
                } elseif {[regexp -all -inline {\S+} $trimmed] eq {Fanout Cap Slew Delay Time Description}} {
                    set state rule
                }
            }
            rule {
                if {![regexp {^-+$} $trimmed]} {
                    error "unparsed report line '$line' under the column header"
                }
                set state rows
            }
            rows {
                if {[regexp "^($number)\\s+data arrival time\$" $trimmed -> arrival]} {
                    set state done
                } elseif {[regexp "^$number\\s+$number\\s+clock \\S+ \\((rise|fall) edge\\)\$" $trimmed]
                        || [regexp "^$number\\s+$number\\s+clock source latency\$" $trimmed]} {
                    continue
                } elseif {[regexp "^\[0-9\]+\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+(\[v^\])\\s+(\\S+)\\s+\\((\\S+)\\)\$" \
                        $trimmed -> cap slew delay time edge pin cell]} {
                    lappend rows [worst::point $pin $cell $edge $slew $delay $time \
                        [dict create direction output cap $cap]]
                } elseif {[regexp "^($number)\\s+($number)\\s+($number)\\s+(\[v^\])\\s+(\\S+)\\s+\\((\\S+)\\)\$" \
                        $trimmed -> slew delay time edge pin cell]} {
                    lappend rows [worst::point $pin $cell $edge $slew $delay $time {direction input}]
                } elseif {[regexp {^(\S+) \(net\)$} $trimmed -> net]} {
                    if {$rows eq {} || [dict get [lindex $rows end] direction] ne "output"
                            || [dict exists [lindex $rows end] net]} {
                        error "report line '$line' follows no output pin"
                    }
                    lset rows end [dict replace [lindex $rows end] net $net]
                } else {
                    error "unparsed report line '$line'"
                }
            }
        }
    }
    foreach key {startpoint endpoint type} {
        if {![dict exists $header $key]} {
            error "the report names no $key"
        }
    }
    if {[dict get $header type] ne "max"} {
        error "the report is of a [dict get $header type] path, not a setup (max) path"
    }
    if {$state ne "done"} {
        error "the report has no [expr {$state eq "rows" ? {data arrival time} : {column header}}]"
    }

    set startpoint [dict get $header startpoint]
    set endpoint [dict get $header endpoint]
    set first [lsearch -exact [lmap row $rows {dict get $row instance}] $startpoint]
    if {$first < 0} {
        error "the report lists no pin of the startpoint $startpoint"
    }
    set points [lrange $rows $first end]
    foreach point $points {
        if {[dict get $point direction] eq "output" && ![dict exists $point net]} {
            error "the report names no net on [dict get $point pin]"
        }
    }
    set launch [lindex $points 0]
    set last [lindex $points end]
    if {[dict get $launch direction] ne "input" || [llength $points] < 3} {
        error "the path does not start at an input pin of $startpoint"
    }
    if {[dict get $last instance] ne $endpoint || [dict get $last direction] ne "input"} {
        error "the path ends at [dict get $last pin], not at an input of $endpoint"
    }
    if {abs([dict get $last time] - $arrival) > 1e-6} {
        error "the data arrival time $arrival is not the time of [dict get $last pin] ([dict get $last time])"
    }
    return [dict create startpoint $startpoint endpoint $endpoint \
        clock_arrival [dict get $launch time] arrival $arrival points $points]
}

proc worst::point {pin cell edge slew delay time extra} {
    if {![regexp {^(.+)/([^/]+)$} $pin -> instance port]} {
        set instance {}
        set port $pin
    }
    return [dict merge [dict create pin $pin instance $instance port $port cell $cell \
        edge [expr {$edge eq "^" ? "rise" : "fall"}] slew $slew delay $delay time $time] $extra]
}

# Driver, loads ({pin cell} each) and ports of each net that path_sta.tcl listed
proc worst::parse_nets {lines} {
    set nets {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {$words eq {}} {
            continue
        }
        lassign $words kind net first second
        if {$kind eq "net" && [llength $words] == 3} {
            if {[dict exists $nets $net]} {
                error "OpenSTA listed the net $net twice"
            }
            dict set nets $net [dict create driver $first loads {} ports {}]
        } elseif {$kind in {load port} && [llength $words] == ($kind eq "load" ? 4 : 3)} {
            if {![dict exists $nets $net]} {
                error "OpenSTA listed a $kind of $net before the net"
            }
            dict with nets $net {
                if {$kind eq "load"} {
                    lappend loads [list $first $second]
                } else {
                    lappend ports $first
                }
            }
        } else {
            error "unparsed net line '$line'"
        }
    }
    return $nets
}

# SPEF

# Wire capacitance (pF) of every net, the total on its *D_NET line, which
# must be the sum of its *CAP entries, coupling entries included
proc worst::spef_wires {path} {
    set text [worst::read_text $path "the SPEF file"]
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line {^\*C_UNIT\s+(\S+)\s+(PF|FF)\s*$} $text -> size unit] || ![results::is_number $size]} {
        error "[file tail $path] states no *C_UNIT in PF or FF"
    }
    set scale [expr {$size * ($unit eq "PF" ? 1.0 : 1e-3)}]
    set names {}
    set wires {}
    set state outside
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "*NAME_MAP"} {
            set state map
            continue
        }
        if {[regexp {^\*D_NET\s+(\S+)\s+(\S+)$} $line -> name total]} {
            if {![regexp "^$number\$" $total]} {
                error "[file tail $path]: unparsed line '$line'"
            }
            if {$state in {net cap}} {
                error "[file tail $path]: the net $net has no *END"
            }
            if {[dict exists $names $name]} {
                set name [dict get $names $name]
            } elseif {[string match {\**} $name]} {
                error "[file tail $path]: $name is not in the name map"
            }
            set net [regsub -all {\\(.)} $name {\1}]
            set sum 0.0
            set state net
            continue
        }
        switch -- $state {
            map {
                if {[regexp {^(\*[0-9]+)\s+(\S+)$} $line -> index name]} {
                    dict set names $index $name
                } elseif {$line ne {}} {
                    set state outside
                }
            }
            net {
                if {$line eq "*CAP"} {
                    set state cap
                } elseif {$line eq "*END"} {
                    set state outside
                }
            }
            cap {
                if {$line eq {}} {
                    continue
                } elseif {[regexp {^\*(RES|END)} $line -> word]} {
                    if {abs($sum - $total) > 1e-4 * abs($total) + 1e-9} {
                        error "[file tail $path]: the *CAP entries of $net add up to $sum, its *D_NET line says $total"
                    }
                    dict set wires $net [expr {$total * $scale}]
                    set state [expr {$word eq "END" ? "outside" : "net"}]
                } elseif {[regexp "^\[0-9\]+\\s+\\S+(?:\\s+\\S+)?\\s+($number)\$" $line -> value]} {
                    set sum [expr {$sum + $value}]
                } else {
                    error "[file tail $path]: unparsed *CAP line '$line' of $net"
                }
            }
        }
    }
    if {$state ne "outside"} {
        error "[file tail $path] ends inside a net"
    }
    return $wires
}

# LIBERTY

proc worst::library_cell {library name} {
    if {[catch {libread::named $library cell $name} cell]} {
        error "the Liberty file has no cell $name"
    }
    return $cell
}

proc worst::pin_capacitance {library name pin edge} {
    set cell [worst::library_cell $library $name]
    if {[catch {libread::named $cell pin $pin} group]} {
        error "the Liberty cell $name has no pin $pin"
    }
    set value [libread::attribute $group ${edge}_capacitance [libread::attribute $group capacitance {}]]
    if {![results::is_number $value] || $value < 0} {
        error "the Liberty pin $name/$pin has no capacitance"
    }
    return $value
}

proc worst::supply {library corner_name corner} {
    set voltage [libread::attribute $library nom_voltage {}]
    if {![results::is_number $voltage] || abs($voltage - [dict get $corner vdd]) > 1e-6} {
        error "the Liberty file's nom_voltage '$voltage' is not the $corner_name supply [dict get $corner vdd]"
    }
}

# The header's delay and slew thresholds (fractions of VDD) and slew derate.
# One node is both an output and the next input, so all four delay thresholds
# must agree.
proc worst::thresholds {library} {
    set values {}
    foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
            output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        set value [libread::attribute $library $name {}]
        if {![results::is_number $value]} {
            error "the Liberty header has no $name"
        }
        dict set values $name $value
    }
    set delay [lsort -unique -real [lrange [dict values $values] 0 3]]
    if {[llength $delay] != 1} {
        error "the Liberty header's delay thresholds differ ([join $delay {, }] %)"
    }
    foreach edge {rise fall} {
        lappend lower [dict get $values slew_lower_threshold_pct_$edge]
        lappend upper [dict get $values slew_upper_threshold_pct_$edge]
    }
    if {[llength [lsort -unique -real $lower]] != 1 || [llength [lsort -unique -real $upper]] != 1} {
        error "the Liberty header's slew thresholds differ between rise and fall"
    }
    set derate [libread::attribute $library slew_derate_from_library 1.0]
    if {![results::is_number $derate] || $derate <= 0} {
        error "the Liberty header's slew_derate_from_library '$derate' is not a positive number"
    }
    return [dict create delay [expr {$delay / 100.0}] lower [expr {[lindex $lower 0] / 100.0}] \
        upper [expr {[lindex $upper 0] / 100.0}] derate $derate]
}

# Value of a table at SLEW and LOAD, bilinear between the neighbouring index
# entries and linear beyond either end
proc worst::lookup {table slew load} {
    lassign [worst::bracket [dict get $table index_1] $slew] i fraction_i
    lassign [worst::bracket [dict get $table index_2] $load] j fraction_j
    set rows [dict get $table values]
    set corners {}
    foreach row [list $i [expr {$i + 1}]] {
        foreach column [list $j [expr {$j + 1}]] {
            lappend corners [lindex $rows $row $column]
        }
    }
    lassign $corners low_low low_high high_low high_high
    set low [expr {$low_low + $fraction_j * ($low_high - $low_low)}]
    set high [expr {$high_low + $fraction_j * ($high_high - $high_low)}]
    return [expr {$low + $fraction_i * ($high - $low)}]
}

proc worst::bracket {index value} {
    set count [llength $index]
    if {$count < 2} {
        error "a table index of $count entries cannot be interpolated"
    }
    set k 0
    while {$k < $count - 2 && $value > [lindex $index [expr {$k + 1}]]} {
        incr k
    }
    set low [lindex $index $k]
    set high [lindex $index [expr {$k + 1}]]
    return [list $k [expr {double($value - $low) / ($high - $low)}]]
}

# SIDE INPUTS

# Arcs of CELL from INPUT to OUTPUT whose side state turns INPUT_EDGE into
# OUTPUT_EDGE
proc worst::sensitising {cell input output input_edge output_edge} {
    set found {}
    foreach arc [plan::arcs $cell] {
        if {[dict get $arc input] eq $input && [dict get $arc output] eq $output
                && [plan::output_edge $arc $input_edge] eq $output_edge} {
            lappend found $arc
        }
    }
    return $found
}

# The candidate with the greatest delay, the first of equal ones
proc worst::slowest {candidates} {
    if {$candidates eq {}} {
        error "no side state to choose from"
    }
    set chosen [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        if {[dict get $candidate delay] > [dict get $chosen delay]} {
            set chosen $candidate
        }
    }
    return $chosen
}

# Each sensitising arc with the delay (ns) of its Liberty table at the
# path's input slew and output load. OpenSTA times the arc with an empty
# `when`, which holds the slowest state of its sense entry by entry, so the
# deck sets the side state of the slowest one.
proc worst::side_state {library name input output input_edge output_edge slew load} {
    set arcs [worst::sensitising [cells::lookup $name] $input $output $input_edge $output_edge]
    if {$arcs eq {}} {
        error "no side state of $name turns $input $input_edge into $output $output_edge"
    }
    set cell [worst::library_cell $library $name]
    if {[catch {libread::named $cell pin $output} pin]} {
        error "the Liberty cell $name has no pin $output"
    }
    set candidates {}
    foreach arc $arcs {
        set when [string map {{ } {}} [dict get $arc when]]
        set table {}
        foreach timing [libread::groups $pin timing] {
            if {[libread::attribute $timing related_pin {}] eq $input
                    && [string map {{ } {}} [libread::attribute $timing when {}]] eq $when} {
                set table [libread::groups $timing cell_$output_edge]
                break
            }
        }
        set what "$name $input to $output[expr {$when eq {} ? {} : " when [dict get $arc when]"}]"
        if {[llength $table] != 1} {
            error "the Liberty file has no cell_$output_edge table of $what"
        }
        set values [libread::table $library [lindex $table 0] "$what cell_$output_edge"]
        lappend candidates [dict create arc $arc delay [worst::lookup $values $slew $load]]
    }
    return [dict create chosen [worst::slowest $candidates] candidates $candidates]
}

# Side state of every stage but the launching flop
proc worst::choose_states {chain library} {
    set stages [lrange [dict get $chain stages] 0 0]
    foreach stage [lrange [dict get $chain stages] 1 end] {
        set choice [worst::side_state $library [dict get $stage cell] [dict get $stage input] \
            [dict get $stage output] [dict get $stage input_edge] [dict get $stage output_edge] \
            [dict get $stage slew] [dict get $stage load]]
        lappend stages [dict merge $stage [dict create arc [dict get $choice chosen arc] \
            candidates [dict get $choice candidates]]]
    }
    dict set chain stages $stages
    return $chain
}

# PATH

# One stage per cell from its input pin to the next cell's input pin. The
# first is the launching flop from its clock pin. The capturing flop's data
# pin ends the last.
proc worst::stages {path} {
    set points [dict get $path points]
    set stages {}
    set k 0
    while {$k < [llength $points] - 1} {
        set in [lindex $points $k]
        set out [lindex $points [expr {$k + 1}]]
        set next [lindex $points [expr {$k + 2}]]
        if {[dict get $in direction] ne "input" || [dict get $out direction] ne "output"
                || [dict get $out instance] ne [dict get $in instance] || $next eq {}
                || [dict get $next direction] ne "input"} {
            error "the path does not go input, output, input at [dict get $in pin]"
        }
        lappend stages [dict create instance [dict get $in instance] cell [dict get $in cell] \
            input [dict get $in port] output [dict get $out port] \
            input_edge [dict get $in edge] output_edge [dict get $out edge] \
            slew [dict get $in slew] load [dict get $out cap] net [dict get $out net] \
            next [dict get $next pin] next_slew [dict get $next slew] \
            delay [expr {[dict get $next time] - [dict get $in time]}]]
        incr k 2
    }
    set capture [lindex $points end]
    set launch [lindex $stages 0]
    foreach {entry role port} [list $launch launching clock $capture capturing data] {
        set name [dict get $entry cell]
        if {[catch {cells::lookup $name} cell] || ![dict exists $cell ff]} {
            error "the $role cell [dict get $entry instance] is a $name, not a flip-flop of the cell table"
        }
        set pin [expr {$role eq "launching" ? [dict get $entry input] : [dict get $entry port]}]
        if {$pin ne [dict get $cell $port]} {
            error "the path meets the $role flop [dict get $entry instance] at $pin, not at its $port pin"
        }
    }
    if {[dict get $launch input_edge] ne "rise"} {
        error "the launching flop's clock pin falls on the path, and the cell table's flops take the rising edge"
    }
    return [dict create stages $stages capture $capture]
}

# Lumped load of each stage's net: its SPEF wire capacitance and the Liberty
# pin capacitance of every load but the next cell on the path, which the deck
# holds. Wire and every pin together must give the report's Cap.
proc worst::loads {chain nets wires library} {
    variable cap_slack
    set stages {}
    foreach stage [dict get $chain stages] {
        set net [dict get $stage net]
        if {![dict exists $nets $net]} {
            error "OpenSTA listed no loads of the net $net"
        }
        if {[dict get $nets $net ports] ne {}} {
            error "the net $net also drives the port [lindex [dict get $nets $net ports] 0], whose load is not taken"
        }
        if {[dict get $nets $net driver] ne "[dict get $stage instance]/[dict get $stage output]"} {
            error "OpenSTA gives the net $net the driver [dict get $nets $net driver], the report [dict get $stage instance]/[dict get $stage output]"
        }
        if {![dict exists $wires $net]} {
            error "the SPEF file has no net $net"
        }
        set wire [dict get $wires $net]
        set others 0.0
        set pins 0.0
        set found 0
        foreach load [dict get $nets $net loads] {
            lassign $load pin name
            if {![regexp {^(.+)/([^/]+)$} $pin -> - port]} {
                error "OpenSTA's load '$pin' names no instance"
            }
            set value [worst::pin_capacitance $library $name $port [dict get $stage output_edge]]
            set pins [expr {$pins + $value}]
            if {$pin eq [dict get $stage next]} {
                set found 1
            } else {
                set others [expr {$others + $value}]
            }
        }
        if {!$found} {
            error "OpenSTA lists no load [dict get $stage next] on the net $net"
        }
        if {abs($wire + $pins - [dict get $stage load]) > $cap_slack} {
            error [format "the net %s carries %.4f pF of wire and %.4f pF of pins, the report %s pF" \
                $net $wire $pins [dict get $stage load]]
        }
        lappend stages [dict merge $stage [dict create wire $wire others $others \
            lumped [expr {$wire + $others}]]]
    }
    dict set chain stages $stages
    return $chain
}

# Devices of one instance of every cell on the path, the capturing flop too
proc worst::devices {chain netlists} {
    set names [list {*}[lmap stage [dict get $chain stages] {dict get $stage cell}] [dict get $chain capture cell]]
    set counts [lmap name $names {
        char::check_netlist [file join $netlists $name.spice] $name [cells::lookup $name]
    }]
    return [worst::device_total $counts]
}

proc worst::device_total {counts} {
    variable most_devices
    set total [tcl::mathop::+ 0 {*}$counts]
    if {$total > $most_devices} {
        error "the path's deck would hold $total devices, more than the $most_devices that one deck may take"
    }
    return $total
}

# DECK

proc worst::levels_text {levels} {
    return [join [lmap {pin level} $levels {string cat $pin=$level}]]
}

# Floating nodes of a flop at its pin LEVELS, as .ic entries on instance LABEL
proc worst::storage {label cell levels vdd} {
    set entries {}
    dict for {node logic} [dict get $cell storage] {
        lappend entries "v($label.$node)=[deck::number [expr {[cells::evaluate $logic $levels] * $vdd}]]"
    }
    return $entries
}

proc worst::instance {label name cell nodes} {
    set ports [lmap port [dict get $cell ports] {
        switch -- $port {
            VDD {string cat vdd}
            VSS {string cat 0}
            default {
                if {![dict exists $nodes $port]} {
                    error "no node for pin $port of $label"
                }
                dict get $nodes $port
            }
        }
    }]
    return "$label $ports $name"
}

proc worst::tie {level} {
    return [expr {$level ? "vdd" : "0"}]
}

# The deck and the nodes it measures ({node edge} each, the clock first)
proc worst::deck {chain corner_name corner models netlists thresholds tstop} {
    variable start
    variable step
    set vdd [dict get $corner vdd]
    set stages [dict get $chain stages]
    set capture [dict get $chain capture]
    set launch [lindex $stages 0]
    set full [expr {[dict get $launch slew] * 1e-9 * [dict get $thresholds derate]
        / ([dict get $thresholds upper] - [dict get $thresholds lower])}]

    set names [lsort -unique [list {*}[lmap stage $stages {dict get $stage cell}] [dict get $capture cell]]]
    set lines [list "* worst path at $corner_name, written by block/path.tcl" {*}$models]
    foreach name $names {
        lappend lines ".include \"[file normalize [file join $netlists $name.spice]]\""
    }
    lappend lines ".temp [dict get $corner temp]" ".option method=gear" "" \
        "VDD vdd 0 $vdd" \
        "vclk clk 0 PULSE(0 $vdd [deck::number $start] [deck::number $full] [deck::number $full] 1 2)"

    set measured [list [list clk rise]]
    set initial {}
    set node clk
    foreach stage $stages k [lsearch -all $stages *] {
        set label x[expr {$k + 1}]
        set name [dict get $stage cell]
        set cell [cells::lookup $name]
        set out n[expr {$k + 1}]
        set nodes [dict create [dict get $stage input] $node [dict get $stage output] $out]
        lappend lines "" "* [dict get $stage instance] ($name), [dict get $stage input] [dict get $stage input_edge]s, [dict get $stage output] [dict get $stage output_edge]s"
        if {$k == 0} {
            set stored [expr {[dict get $stage output_edge] eq "rise" ? 0 : 1}]
            set data [dict get $cell data]
            dict set nodes $data [worst::tie [expr {1 - $stored}]]
            lappend initial {*}[worst::storage $label $cell \
                [dict create $data [expr {1 - $stored}] [dict get $cell clock] 0 [dict get $stage output] $stored] $vdd]
            lappend lines "* $data held at [expr {1 - $stored}], Q stored at $stored"
        } else {
            set side [dict merge [dict get $stage arc side] [dict get $stage arc held]]
            dict for {pin level} $side {
                dict set nodes $pin [worst::tie $level]
            }
            if {$side ne {}} {
                lappend lines "* [worst::levels_text $side]"
            }
        }
        foreach port [dict get $cell ports] {
            if {$port ni {VDD VSS} && ![dict exists $nodes $port]} {
                dict set nodes $port ${label}_[string tolower $port]
            }
        }
        lappend lines [worst::instance $label $name $cell $nodes] \
            [format "c%s %s 0 %s" $out $out [deck::number [expr {[dict get $stage lumped] * 1e-12}]]]
        lappend measured [list $out [dict get $stage output_edge]]
        set node $out
    }

    # The capturing flop shares the launching clock, because in the block its
    # clock pin rises on the same edge and is high while the path switches
    set name [dict get $capture cell]
    set cell [cells::lookup $name]
    set before [expr {[dict get $capture edge] eq "rise" ? 0 : 1}]
    set output [lindex [dict keys [dict get $cell outputs]] 0]
    set nodes [dict create [dict get $cell data] $node [dict get $cell clock] clk $output xc_[string tolower $output]]
    lappend lines "" "* [dict get $capture instance] ($name), [dict get $capture port] [dict get $capture edge]s, Q stored at $before" \
        [worst::instance xc $name $cell $nodes]
    lappend initial {*}[worst::storage xc $cell \
        [dict create [dict get $cell data] $before [dict get $cell clock] 0 $output $before] $vdd]
    lappend lines "" ".ic [join $initial]" ""

    lappend lines ".control" "set num_threads=1" \
        "tran [deck::number $step] [deck::number $tstop] 0 [deck::number $step]"
    foreach entry $measured k [lsearch -all $measured *] {
        lassign $entry name edge
        set levels [list mid [dict get $thresholds delay] low [dict get $thresholds lower] high [dict get $thresholds upper]]
        foreach {tag share} $levels {
            lappend lines "meas tran ${tag}_$k when v($name)=[deck::number [expr {$share * $vdd}]] $edge=1 td=[deck::number $start]"
        }
        lappend lines "echo WORST node $k \$&mid_$k \$&low_$k \$&high_$k"
    }
    lappend lines "echo WORST done" ".endc" ".end"
    return [dict create text [join [deck::indent $lines] \n]\n measured $measured]
}

# Crossing times (s) of each measured node, {mid low high} each
proc worst::crossings {text count} {
    set nodes {}
    foreach line [checks::records $text WORST] {
        set words [regexp -all -inline {\S+} $line]
        lassign $words - kind k mid low high
        if {[llength $words] != 6 || $kind ne "node" || ![string is digit -strict $k] || $k >= $count} {
            error "unparsed ngspice line '$line'"
        }
        foreach value [list $mid $low $high] {
            if {![results::is_number $value]} {
                error "ngspice measured no crossing of node $k: '$line'"
            }
        }
        if {[dict exists $nodes $k]} {
            error "ngspice printed node $k twice"
        }
        dict set nodes $k [list $mid $low $high]
    }
    for {set k 0} {$k < $count} {incr k} {
        if {![dict exists $nodes $k]} {
            error "ngspice printed no crossing of node $k"
        }
    }
    return $nodes
}

# JUDGING

proc worst::judge {sta spice tolerance} {
    foreach {what value} [list OpenSTA $sta ngspice $spice] {
        if {![results::is_number $value] || $value <= 0} {
            error "$what's CLK to D delay '$value' is not a positive number"
        }
    }
    set share [expr {($spice - $sta) / $sta}]
    return [dict create difference [expr {$spice - $sta}] share $share pass [expr {abs($share) <= $tolerance}]]
}

proc worst::report {corner chain nodes thresholds devices verdict sta spice} {
    variable tolerance
    set stages [dict get $chain stages]
    set lines [list "# written by block/path.tcl" \
        "worst register-to-register path at $corner: [dict get [lindex $stages 0] instance] to [dict get $chain capture instance], $devices devices" \
        [format "%-20s %-11s %-16s %-12s %6s %6s %9s %13s %10s %8s %12s" stage cell arc "side inputs" \
            wire pins "STA delay" "ngspice delay" difference "STA slew" "ngspice slew"] \
        [format "%-20s %-11s %-16s %-12s %6s %6s %9s %13s %10s %8s %12s" {} {} {} {} \
            (fF) (fF) (ps) (ps) (ps) (ps) (ps)]]
    foreach stage $stages k [lsearch -all $stages *] {
        lassign [dict get $nodes $k] from
        lassign [dict get $nodes [expr {$k + 1}]] to low high
        set slew [expr {abs($high - $low) / [dict get $thresholds derate] * 1e12}]
        set side {}
        if {[dict exists $stage arc]} {
            set side [worst::levels_text [dict merge [dict get $stage arc side] [dict get $stage arc held]]]
        }
        set delay [expr {($to - $from) * 1e12}]
        lappend lines [format "%-20s %-11s %-16s %-12s %6.2f %6.2f %9.1f %13.1f %+10.1f %8.1f %12.1f" \
            [dict get $stage instance] [regsub {^sky130_bl_sc_t16__} [dict get $stage cell] {}] \
            "[dict get $stage input] [dict get $stage input_edge] [dict get $stage output] [dict get $stage output_edge]" \
            [expr {$side eq {} ? "-" : $side}] [expr {[dict get $stage wire] * 1e3}] \
            [expr {[dict get $stage others] * 1e3}] [expr {[dict get $stage delay] * 1e3}] $delay \
            [expr {$delay - [dict get $stage delay] * 1e3}] [expr {[dict get $stage next_slew] * 1e3}] $slew]
        if {[dict exists $stage candidates] && [llength [dict get $stage candidates]] > 1} {
            foreach candidate [dict get $stage candidates] {
                lappend lines [format "    when %-16s Liberty %.1f ps%s" [dict get $candidate arc when] \
                    [expr {[dict get $candidate delay] * 1e3}] \
                    [expr {[dict get $candidate arc] eq [dict get $stage arc] ? ", taken" : ""}]]
            }
        }
    }
    lappend lines [format "CLK to D: OpenSTA %.1f ps, ngspice %.1f ps, difference %+.1f ps (%+.1f%%), tolerance %.0f%%: %s" \
        [expr {$sta * 1e3}] [expr {$spice * 1e3}] [expr {[dict get $verdict difference] * 1e3}] \
        [expr {[dict get $verdict share] * 100}] [expr {$tolerance * 100}] \
        [expr {[dict get $verdict pass] ? "pass" : "FAIL"}]]
    return $lines
}

# MAIN

proc worst::compare {options} {
    variable tolerance
    variable settle
    set liberty [dict get $options -liberty]
    set results [dict get $options -results]
    set netlists [dict get $options -netlists]
    set corner_name [worst::corner $liberty]
    set corner [corners::lookup $corner_name]
    set folder [dict get $options -folder]
    if {$folder eq {}} {
        set folder [file join $worst::root build path $corner_name]
    }
    if {![file isfile $liberty]} {
        error "the Liberty file $liberty is missing"
    }
    file mkdir $folder

    set printout [worst::run_sta $results $liberty]
    set channel [open [file join $folder sta.txt] w]
    puts -nonewline $channel $printout
    close $channel
    set sections [worst::sections $printout]
    set path [worst::parse_report [dict get $sections report]]
    set nets [worst::parse_nets [dict get $sections nets]]

    set library [libread::read $liberty]
    worst::supply $library $corner_name $corner
    set thresholds [worst::thresholds $library]
    set chain [worst::loads [worst::stages $path] $nets [worst::spef_wires $results/6_final.spef] $library]

    set chain [worst::choose_states $chain $library]
    set stages [dict get $chain stages]
    set devices [worst::devices $chain $netlists]

    set sta [expr {[dict get $path arrival] - [dict get $path clock_arrival]}]
    set tstop [expr {$worst::start + [dict get [lindex $stages 0] slew] * 1e-9 + 3 * $sta * 1e-9 + $settle}]
    set deck [worst::deck $chain $corner_name $corner [char::models [dict get $corner process]] \
        $netlists $thresholds $tstop]
    set count [llength [dict get $deck measured]]
    set nodes [worst::crossings [char::run_ngspice $folder [dict get $deck text]] $count]
    set spice [expr {([lindex [dict get $nodes [expr {$count - 1}]] 0] - [lindex [dict get $nodes 0] 0]) * 1e9}]
    set verdict [worst::judge $sta $spice $tolerance]
    return [list [dict get $verdict pass] [worst::report $corner_name $chain $nodes $thresholds $devices $verdict $sta $spice]]
}

proc worst::main {arguments} {
    if {[catch {
        lassign [worst::compare [worst::options $arguments]] pass lines
    } message]} {
        puts stderr "path: $message"
        exit 1
    }
    puts [join $lines \n]
    exit [expr {!$pass}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    worst::main $argv
}
