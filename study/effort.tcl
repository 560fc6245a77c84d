source [file join [file dirname [file normalize [info script]]] hand.tcl]

namespace eval effort {
    variable folder [file dirname [file normalize [info script]]]
    variable root [file dirname $folder]
    variable prefix sky130_bl_sc_t16__
    variable cells {inv_1 inv_2 inv_4 buf_4 buf_8 gray_aoi_2 gray_oai_2 black_aoi_2 black_oai_2 pg_2 xor2_2 xnor2_2}
    variable earlier_cells {inv_1 inv_2 inv_4 buf_4 buf_8 gray_aoi_2 gray_oai_2 black_aoi_2 black_oai_2}
    variable result_keys {cell corner vdd temp transition_ns fanouts arcs}
    variable arc_keys {input output edge state delays_ps slope_ps intercept_ps worst_residual_ps}
    variable probe 4                    ;# fanout at which side states are ranked
    variable pmos_unit 2                ;# PMOS width of a unit path, NMOS = 1

    # Paper-method circuits, one static CMOS gate each, named by the cell's
    # own pins. The first element of a series stack is not necessarily the
    # one at the output (see effort::size).
    variable circuits {
        inverter {pins {A} pulldown A pullup A}
        NAND2 {pins {PU PL} pulldown {series PU PL} pullup {parallel PU PL}}
        NOR2 {pins {PUN PLN} pulldown {parallel PUN PLN} pullup {series PUN PLN}}
        AOI21 {pins {GU PU GL} pulldown {parallel GU {series PU GL}} pullup {series GU {parallel PU GL}}}
        OAI21 {pins {GUN PUN GLN} pulldown {series GUN {parallel PUN GLN}} pullup {parallel GUN {series PUN GLN}}}
    }

    # Gate that drives each output, with the cell pin of each gate pin where
    # they differ. A gate pin left out of the map is an internal node, so
    # that output is one and two stages at once. The sum cells have no
    # single-stage output at all.
    variable gates {
        inv_1 {Y inverter}
        inv_2 {Y inverter}
        inv_4 {Y inverter}
        gray_aoi_2 {GN AOI21}
        gray_oai_2 {G OAI21}
        black_aoi_2 {GN AOI21 PN NAND2}
        black_oai_2 {G OAI21 P NOR2}
        pg_2 {GN {NAND2 {PU A PL B}} PN {NOR2 {PUN A PLN B}} H {AOI21 {PU A GL B}}}
    }

    # Pins of the OAI cells that take the place of the AOI cells' pins
    variable partners {
        gray_aoi_2 gray_oai_2
        black_aoi_2 black_oai_2
    }
    variable partner_pins {GU GUN PU PUN GL GLN PL PLN GN G PN P}
}

foreach part {cells plan libread} {
    source [file join $effort::root char $part.tcl]
}

# READING THE SWEEP

proc effort::number {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# One cell's sweep, checked against the cell table and against itself
proc effort::read_result {path name} {
    variable prefix
    variable result_keys
    variable arc_keys

    set lines [split [study::read $path] \n]
    if {![string match "#*" [lindex $lines 0]]} {
        error "$path does not start with a comment line"
    }
    set result [join [lrange $lines 1 end] \n]
    if {[catch {dict size $result}]} {
        error "$path does not hold a Tcl dict"
    }
    foreach key $result_keys {
        if {![dict exists $result $key]} {
            error "$path has no '$key'"
        }
    }
    if {[dict get $result cell] ni [list $name $prefix$name]} {
        error "$path is for '[dict get $result cell]', expected $prefix$name"
    }
    foreach key {vdd temp transition_ns} {
        if {![number [dict get $result $key]]} {
            error "$path: $key '[dict get $result $key]' is not a number"
        }
    }

    set fanouts [dict get $result fanouts]
    if {[catch {llength $fanouts}] || [llength $fanouts] < 2} {
        error "$path: fanouts '$fanouts' are not a list of at least two"
    }
    foreach fanout $fanouts {
        if {![string is integer -strict $fanout] || $fanout < 1} {
            error "$path: fanout '$fanout' is not a positive whole number"
        }
    }
    if {[llength [lsort -unique $fanouts]] != [llength $fanouts]} {
        error "$path: fanouts '$fanouts' repeat"
    }

    set cell [cells::lookup $prefix$name]
    set arcs [dict get $result arcs]
    if {[catch {llength $arcs}] || [llength $arcs] == 0} {
        error "$path has no arcs"
    }
    set position 0
    foreach arc $arcs {
        incr position
        set where "$path arc $position"
        if {[catch {dict size $arc}]} {
            error "$where is not a dict"
        }
        foreach key $arc_keys {
            if {![dict exists $arc $key]} {
                error "$where has no '$key'"
            }
        }
        check_arc $cell $arc $fanouts $where
    }
    check_complete $cell $arcs $path
    return $result
}

proc effort::check_arc {cell arc fanouts where} {
    dict with arc {}
    if {$input ni [dict get $cell inputs]} {
        error "$where: '$input' is not an input of the cell"
    }
    if {![dict exists $cell outputs $output]} {
        error "$where: '$output' is not an output of the cell"
    }
    if {$edge ni {rise fall}} {
        error "$where: edge '$edge' is neither rise nor fall"
    }
    if {[catch {dict size $state}]} {
        error "$where: state '$state' is not a dict"
    }
    dict for {pin level} $state {
        if {$pin eq $input || $pin ni [dict get $cell inputs] || $level ni {0 1}} {
            error "$where: state '$state' is not a level of the other inputs"
        }
    }
    if {[catch {llength $delays_ps} count] || $count != [llength $fanouts]} {
        error "$where: [expr {[string is integer $count] ? $count : "no"}] delays for [llength $fanouts] fanouts"
    }
    foreach value [list {*}$delays_ps $slope_ps $intercept_ps $worst_residual_ps] {
        if {![number $value]} {
            error "$where: '$value' is not a number"
        }
    }
    if {$slope_ps <= 0} {
        error "$where: slope $slope_ps ps is not positive"
    }
}

# Every sensitising state of every input that affects an output must be
# there, with one rise and one fall. A held pin may be in the state as well.
proc effort::check_complete {cell arcs path} {
    set found {}
    foreach arc $arcs {
        set key [match $cell $arc]
        if {$key eq {}} {
            error "$path: [dict get $arc input] to [dict get $arc output] in state\
                '[dict get $arc state]' does not switch the output"
        }
        lappend key [dict get $arc edge]
        if {[dict exists $found $key]} {
            lassign $key input output side edge
            error "$path: $input to $output $edge in side state '$side' appears twice"
        }
        dict set found $key 1
    }
    foreach planned [plan::arcs $cell] {
        foreach edge {rise fall} {
            set key [list [dict get $planned input] [dict get $planned output] [dict get $planned side] $edge]
            if {![dict exists $found $key]} {
                error "$path has no [dict get $planned input] to [dict get $planned output]\
                    $edge arc in side state '[dict get $planned side]'"
            }
        }
    }
}

# Input, output and side state of the planned arc that ARC measured, or
# empty when no planned arc has those side levels
proc effort::match {cell arc} {
    set state [dict get $arc state]
    foreach planned [plan::arcs $cell] {
        if {[dict get $planned input] ne [dict get $arc input]
                || [dict get $planned output] ne [dict get $arc output]} {
            continue
        }
        set same 1
        dict for {pin level} [dict get $planned side] {
            if {![dict exists $state $pin] || [dict get $state $pin] != $level} {
                set same 0
            }
        }
        if {$same} {
            return [list [dict get $arc input] [dict get $arc output] [dict get $planned side]]
        }
    }
    return {}
}

# Sweep of every cell of CELLS (by default the study's) in FOLDER, by short name
proc effort::load {folder {cells {}}} {
    variable prefix
    if {$cells eq {}} {
        set cells $effort::cells
    }
    set results {}
    foreach name $cells {
        set path [file join $folder $name.tcl]
        if {![file isfile $path]} {
            set path [file join $folder $prefix$name.tcl]
        }
        if {![file isfile $path]} {
            error "no sweep result for $name in $folder"
        }
        dict set results $name [read_result $path $name]
    }

    set first [dict get $results [lindex $cells 0]]
    dict for {name result} $results {
        foreach key {corner vdd temp transition_ns fanouts} {
            if {[dict get $result $key] ne [dict get $first $key]} {
                error "$name was swept with $key '[dict get $result $key]',\
                    [lindex $cells 0] with '[dict get $first $key]'"
            }
        }
    }
    if {$effort::probe ni [dict get $first fanouts]} {
        error "the sweep has no fanout of $effort::probe"
    }
    return $results
}

# FITTED VALUES

# tau and p_inv from the inverter's own sweep
proc effort::unit {result} {
    set slopes {}
    set intercepts {}
    foreach edge {rise fall} {
        set found [lmap arc [dict get $result arcs] {
            expr {[dict get $arc edge] eq $edge ? $arc : [continue]}
        }]
        if {[llength $found] != 1} {
            error "inv_1 has [llength $found] $edge arcs, expected 1"
        }
        lappend slopes [dict get [lindex $found 0] slope_ps]
        lappend intercepts [dict get [lindex $found 0] intercept_ps]
    }
    set tau [expr {([lindex $slopes 0] + [lindex $slopes 1]) / 2.0}]
    if {$tau <= 0} {
        error "tau of $tau ps from inv_1 is not positive"
    }
    set p_inv [expr {([lindex $intercepts 0] + [lindex $intercepts 1]) / 2.0 / $tau}]
    return [dict create tau $tau p_inv $p_inv]
}

proc effort::arc_values {arc tau} {
    return [dict create g [expr {[dict get $arc slope_ps] / $tau}] \
        p [expr {[dict get $arc intercept_ps] / $tau}]]
}

# One row per input, output and side state, with each edge's values, their
# mean and the mean delay at the probe fanout, in the sweep's order.
# The rise and fall of a row are paired by side state, never by input edge.
# An XOR input (the sum cells, H of pg_2) raises its output from a rising
# input in one state and from a falling one in the other, and only within a
# state do both output edges run through the same devices.
proc effort::rows {name result tau} {
    variable prefix
    set cell [cells::lookup $prefix$name]
    set index [lsearch -exact [dict get $result fanouts] $effort::probe]
    set rows {}
    foreach arc [dict get $result arcs] {
        lassign [match $cell $arc] input output side
        set key [list $input $output $side]
        set edge [dict get $arc edge]
        set values [arc_values $arc $tau]
        if {![dict exists $rows $key]} {
            dict set rows $key [dict create cell $name input $input output $output \
                side $side state [dict get $arc state]]
        }
        dict set rows $key g_$edge [dict get $values g]
        dict set rows $key p_$edge [dict get $values p]
        dict set rows $key delay_$edge [lindex [dict get $arc delays_ps] $index]
        dict set rows $key residual_$edge [dict get $arc worst_residual_ps]
    }
    set list {}
    foreach row [dict values $rows] {
        foreach figure {g p delay} {
            dict set row $figure [expr {([dict get $row ${figure}_rise] + [dict get $row ${figure}_fall]) / 2.0}]
        }
        lappend list $row
    }
    return [mark_slowest $list]
}

# Marks the side state with the greatest mean delay at the probe fanout for
# each input and output, the first one listed on a tie
proc effort::mark_slowest {rows} {
    set slowest {}
    foreach row $rows {
        set key [list [dict get $row input] [dict get $row output]]
        if {![dict exists $slowest $key]
                || [dict get $row delay] > [dict get $slowest $key delay]} {
            dict set slowest $key [dict create delay [dict get $row delay] side [dict get $row side]]
        }
    }
    set marked {}
    foreach row $rows {
        set key [list [dict get $row input] [dict get $row output]]
        dict set row slowest [expr {[dict get $slowest $key side] eq [dict get $row side]}]
        lappend marked $row
    }
    return $marked
}

proc effort::fitted {results} {
    set unit [unit [dict get $results inv_1]]
    set rows {}
    dict for {name result} $results {
        lappend rows {*}[rows $name $result [dict get $unit tau]]
    }
    return [dict create {*}$unit rows $rows]
}

# PAPER METHOD

proc effort::is_group {network} {
    return [expr {[lindex $network 0] in {series parallel}}]
}

proc effort::check_network {network} {
    if {[is_group $network]} {
        if {[llength $network] < 3} {
            error "'$network' has fewer than two branches"
        }
        foreach branch [lrange $network 1 end] {
            check_network $branch
        }
    } elseif {[llength $network] != 1} {
        error "'$network' is neither a pin nor a series or parallel group"
    }
}

# Devices in the longest series path through NETWORK
proc effort::depth {network} {
    if {![is_group $network]} {
        return 1
    }
    set depths [lmap branch [lrange $network 1 end] {depth $branch}]
    if {[lindex $network 0] eq "series"} {
        return [tcl::mathop::+ {*}$depths]
    }
    return [tcl::mathfunc::max {*}$depths]
}

# Every device of NETWORK is as wide as UNIT times the length of the longest
# path through it, so each path has the resistance of one unit device.
# Returns the devices as pin and width pairs and the width that touches the
# output. In a series stack the branch with the least width of its own is
# placed at the output, the first listed on a tie.
proc effort::size {network unit {extra 0}} {
    if {![is_group $network]} {
        set width [expr {$unit * ($extra + 1)}]
        return [dict create devices [list $network $width] output $width]
    }
    set kind [lindex $network 0]
    set branches [lrange $network 1 end]
    set total [depth $network]
    set devices {}
    set outputs {}
    foreach branch $branches {
        set inner [expr {$kind eq "series" ? $extra + $total - [depth $branch] : $extra}]
        set sized [size $branch $unit $inner]
        lappend devices {*}[dict get $sized devices]
        lappend outputs [dict get $sized output]
    }
    if {$kind eq "series"} {
        set output [tcl::mathfunc::min {*}$outputs]
    } else {
        set output [tcl::mathop::+ {*}$outputs]
    }
    return [dict create devices $devices output $output]
}

# Widths of one circuit in units of the unit inverter's NMOS
proc effort::derive {name} {
    variable circuits
    variable pmos_unit
    if {![dict exists $circuits $name]} {
        error "no circuit '$name'"
    }
    set circuit [dict get $circuits $name]
    set widths {}
    foreach pin [dict get $circuit pins] {
        dict set widths $pin {nmos 0 pmos 0}
    }
    foreach {side type unit} [list pulldown nmos 1 pullup pmos $pmos_unit] {
        set network [dict get $circuit $side]
        check_network $network
        set sized [size $network $unit]
        foreach {pin width} [dict get $sized devices] {
            if {![dict exists $widths $pin]} {
                error "$name: '$pin' in the $side is not one of its pins"
            }
            dict set widths $pin $type [expr {[dict get $widths $pin $type] + $width}]
        }
        dict set diffusion $type [dict get $sized output]
    }
    return [dict create pins $widths diffusion $diffusion]
}

# Input width of the unit inverter, the denominator of g and p
proc effort::reference {} {
    set inverter [derive inverter]
    dict with inverter pins A {
        return [expr {$nmos + $pmos}]
    }
}

# g and p of one circuit, each input's width over the unit inverter's
proc effort::paper_circuit {name} {
    set reference [reference]
    set derived [derive $name]
    set g {}
    dict for {pin widths} [dict get $derived pins] {
        dict with widths {
            dict set g $pin [expr {double($nmos + $pmos) / $reference}]
        }
    }
    dict with derived diffusion {
        set p [expr {double($nmos + $pmos) / $reference}]
    }
    return [dict create g $g p $p]
}

# Circuit of the gate that drives OUTPUT and its map from gate pin to cell
# pin, which is empty where every gate pin is the cell pin of its name
proc effort::gate {name output} {
    variable gates
    if {![dict exists $gates $name $output]} {
        error "$name has no single-stage paper value"
    }
    set entry [dict get $gates $name $output]
    return [list [lindex $entry 0] [lindex $entry 1]]
}

# Whether every input of the gate that drives OUTPUT is a cell input
proc effort::single_stage {name output} {
    variable gates
    variable circuits
    if {![dict exists $gates $name $output]} {
        return 0
    }
    lassign [gate $name $output] circuit map
    if {$map eq {}} {
        return 1
    }
    foreach pin [dict get $circuits $circuit pins] {
        if {![dict exists $map $pin]} {
            return 0
        }
    }
    return 1
}

# Gate pin of cell input INPUT on the gate that drives OUTPUT
proc effort::gate_pin {name output input} {
    lassign [gate $name $output] circuit map
    if {$map eq {}} {
        return $input
    }
    dict for {pin cell_pin} $map {
        if {$cell_pin eq $input} {
            return $pin
        }
    }
    error "$input of $name does not drive the gate of $output"
}

# g of every input and p of every output of a cell. An input that drives
# two gates counts the widths of both, and a gate input on an internal node
# adds to no input.
proc effort::paper_cell {name} {
    variable gates
    if {![dict exists $gates $name]} {
        error "$name has no single-stage paper value"
    }
    set g {}
    set p {}
    foreach output [dict keys [dict get $gates $name]] {
        lassign [gate $name $output] circuit map
        set values [paper_circuit $circuit]
        dict for {pin value} [dict get $values g] {
            if {$map ne {}} {
                if {![dict exists $map $pin]} {
                    continue
                }
                set pin [dict get $map $pin]
            }
            if {[dict exists $g $pin]} {
                set value [expr {[dict get $g $pin] + $value}]
            }
            dict set g $pin $value
        }
        dict set p $output [dict get $values p]
    }
    return [dict create g $g p $p]
}

# EXTRACTED WIDTHS AND WIRING

# Devices as drain, gate, source, width and model, and capacitors as two nodes and
# fF, from one extracted subcircuit as hand::netlist reads it (in lower case)
proc effort::netlist {path name} {
    set netlist [hand::netlist $path]
    if {[dict get $netlist name] ne [string tolower $name]} {
        error "$path holds [dict get $netlist name], not $name"
    }
    set devices [lmap device [dict get $netlist devices] {
        list [dict get $device d] [dict get $device g] [dict get $device s] \
            [dict get $device size w] [dict get $device model]
    }]
    set capacitors [lmap wire [dict get $netlist wires] {
        lassign $wire - one other value
        list $one $other [expr {$value * 1e15}]
    }]
    return [dict create devices $devices capacitors $capacitors]
}

proc effort::gate_width {netlist pin {model *}} {
    set total 0.0
    foreach device [dict get $netlist devices] {
        lassign $device drain gate source width type
        if {[string equal -nocase $gate $pin] && [string match $model $type]} {
            set total [expr {$total + $width}]
        }
    }
    return $total
}

proc effort::drain_width {netlist node} {
    set total 0.0
    foreach device [dict get $netlist devices] {
        lassign $device drain gate source width
        if {[string equal -nocase $drain $node] || [string equal -nocase $source $node]} {
            set total [expr {$total + $width}]
        }
    }
    return $total
}

proc effort::wiring {netlist node} {
    set total 0.0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor one other value
        if {[string tolower $node] in [list $one $other] && $one ne $other} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

proc effort::drive {name} {
    if {![regexp {_([0-9]+)$} $name -> drive] || $drive < 1} {
        error "no drive in the name $name"
    }
    return $drive
}

proc effort::pin_capacitance {library name pin} {
    variable prefix
    set value [libread::attribute [libread::named [libread::named $library cell $prefix$name] pin $pin] capacitance]
    if {![number $value] || $value <= 0} {
        error "the Liberty file gives $name $pin the capacitance '$value'"
    }
    return [expr {$value * 1000.0}]
}

# The paper's width counts for every single-stage cell on its extracted
# netlist, its wiring and its Liberty input capacitance, each scaled to inv_1
# at the cell's drive. Inputs are keyed by cell and pin, outputs by cell and
# output.
proc effort::layout {netlists lib} {
    variable prefix
    variable gates
    set library [libread::read $lib]
    set unit_capacitance [pin_capacitance $library inv_1 A]
    set unit [netlist [file join $netlists ${prefix}inv_1.spice] ${prefix}inv_1]
    set unit_width [gate_width $unit A]
    set nmos [gate_width $unit A *nfet*]
    if {$nmos <= 0 || $unit_width <= $nmos} {
        error "inv_1 has no NMOS and PMOS gate on A"
    }

    set inputs {}
    set outputs {}
    foreach name [dict keys $gates] {
        set cell [cells::lookup $prefix$name]
        set netlist [netlist [file join $netlists $prefix$name.spice] $prefix$name]
        set width_scale [expr {[drive $name] * $unit_width}]
        set capacitance_scale [expr {[drive $name] * $unit_capacitance}]
        foreach pin [dict get $cell inputs] {
            set width [gate_width $netlist $pin]
            if {$width <= 0} {
                error "$name has no gate on $pin"
            }
            set wire [wiring $netlist $pin]
            set capacitance [pin_capacitance $library $name $pin]
            dict set inputs [list $name $pin] [dict create width $width g [expr {$width / $width_scale}] \
                wire $wire wire_g [expr {$wire / $capacitance_scale}] \
                capacitance $capacitance liberty_g [expr {$capacitance / $capacitance_scale}]]
        }
        foreach pin [dict keys [dict get $cell outputs]] {
            set width [drain_width $netlist $pin]
            if {$width <= 0} {
                error "$name has no drain on $pin"
            }
            set wire [wiring $netlist $pin]
            dict set outputs [list $name $pin] [dict create width $width p [expr {$width / $width_scale}] \
                wire $wire wire_p [expr {$wire / $capacitance_scale}]]
        }
    }
    return [dict create unit_width $unit_width unit_capacitance $unit_capacitance \
        unit_ratio [expr {($unit_width - $nmos) / $nmos}] \
        inputs $inputs outputs $outputs]
}

# FORMATTING

# Names joined as in a sentence (a, b and c)
proc effort::sentence {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

proc effort::fixed {value {places 2}} {
    return [format %.${places}f $value]
}

# A multiple of one third as a fraction, with its decimal value
proc effort::thirds {value} {
    set count [expr {round($value * 3)}]
    if {abs($count - $value * 3) > 1e-9} {
        return [fixed $value]
    }
    if {$count % 3 == 0} {
        return [expr {$count / 3}]
    }
    return "$count/3 ([fixed $value])"
}

proc effort::network_text {network} {
    if {![is_group $network]} {
        return $network
    }
    set branches [lmap branch [lrange $network 1 end] {network_text $branch}]
    return "[lindex $network 0]([join $branches {, }])"
}

proc effort::state_text {state} {
    if {[dict size $state] == 0} {
        return -
    }
    set terms {}
    dict for {pin level} $state {
        lappend terms "$pin=$level"
    }
    return [join $terms " "]
}

proc effort::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

# REVISION

# DOCUMENT

# OPTIONS may give netlists (folder of extracted netlists), lib (Liberty file
# of the sweep's corner), hand (a hand check, in place of its run) and before
# (folder of an earlier sweep to set p against)
proc effort::document {results run {options {}}} {
    variable root
    if {[dict exists $options before]} {
        set earlier [load_earlier [dict get $options before]]
        check_conditions $results [dict get $earlier results]
    }
    set fitted [fitted $results]
    set corner [dict get $results inv_1 corner]
    set netlists [option $options netlists [file join $root build extracted]]
    set lib [option $options lib {}]
    if {$lib eq {}} {
        set lib [liberty [file join $root build lib] $corner]
    }
    set layout [layout $netlists $lib]
    if {[dict exists $options hand]} {
        set hand [dict get $options hand]
    } else {
        set hand [hand_check $fitted $corner $netlists]
    }

    set lines [list "<!-- Written by study/effort.tcl from $run -->" ""]
    lappend lines {*}[method_section $results $fitted] ""
    lappend lines {*}[values_section $fitted] ""
    lappend lines {*}[derivation_section $fitted] ""
    lappend lines {*}[difference_section $fitted $layout] ""
    if {[info exists earlier]} {
        lappend lines {*}[before_section $fitted $earlier] ""
    }
    lappend lines {*}[hand_section $hand]
    return [join $lines \n]\n
}

proc effort::option {options key fallback} {
    return [expr {[dict exists $options $key] ? [dict get $options $key] : $fallback}]
}

proc effort::liberty {folder corner} {
    variable prefix
    set found [glob -nocomplain -directory $folder ${prefix}${corner}_*.lib]
    if {[llength $found] != 1} {
        error "[llength $found] Liberty files for $corner in $folder, expected 1"
    }
    return [lindex $found 0]
}

proc effort::method_section {results fitted} {
    set first [dict get $results inv_1]
    set tau [dict get $fitted tau]
    set p_inv [dict get $fitted p_inv]
    set fanouts [dict get $first fanouts]
    set lines {
        "# Logical effort"
        ""
    }
    set mirrored [lmap name [dict keys $results] {
        set result [dict get $results $name]
        expr {[dict exists $result load] && [dict get $result load] eq "mirrored" ? $name : [continue]}
    }]
    lappend lines "Each logic cell was swept in ngspice on its extracted netlist at\
        [dict get $first corner] ([dict get $first vdd] V, [dict get $first temp] C).\
        One input is driven by a straight ramp of [format %g [expr {[dict get $first transition_ns] * 1000}]] ps,\
        close to the step that the RC model behind logical effort assumes, while the other inputs\
        hold a sensitising side state. The output is loaded by h copies of the same input of the\
        same cell, for h = [lindex $fanouts 0] to [lindex $fanouts end], whose side inputs sit at\
        the same levels and whose outputs are left open. Delays are taken at 50% of the supply.\
        dff_tspc_2 is left out, because a clocked dynamic cell has no single-stage effort, and its\
        CLK-to-Q delay is in the FO4 balance note. tie_1, tap_1 and the fill cells have no inputs."
    if {$mirrored ne {}} {
        lappend lines "" "[sentence $mirrored] would need more devices than one deck may hold\
            for eight copies, so [expr {[llength $mirrored] > 1 ? "they are" : "it is"}] loaded by\
            one copy and a current-controlled source that draws h - 1 times that copy's input current."
    }
    lappend lines ""
    lappend lines "A least-squares line d = slope h + intercept is fitted to each arc\
        (input, output, edge and side state). Both figures are then divided by tau,\
        so g = slope / tau and p = intercept / tau. tau and p_inv come from the same sweep of inv_1,\
        tau as the mean of its rise and fall slopes and p_inv as the mean of its\
        intercepts over tau." ""
    lappend lines {*}[table {figure value {in units of tau}} [list \
        [list tau "[fixed $tau 2] ps" 1] \
        [list p_inv "[fixed [expr {$p_inv * $tau}] 2] ps" [fixed $p_inv]]]]
    lappend lines "" "As in the paper, g and p of an input are the means over the rise and fall\
        edges of the output. Where an input has several side states, each state is listed,\
        and the one with the greatest mean delay at h = $effort::probe is marked as the slowest."
    lappend lines "" "An input of an XOR (S of the sum cells, H of pg_2) makes its output follow\
        it in one side state and invert it in the other, so the output's rise comes from the\
        rising input in one state and from the falling input in the other. Its rise and fall\
        are paired within each side state, where both edges run through the same devices,\
        and never across states."
    return $lines
}

proc effort::paper_text {name input output} {
    if {[string match buf_* $name]} {
        return {{two stages} {two stages}}
    }
    if {![single_stage $name $output]} {
        return {{one and two stages} {one and two stages}}
    }
    set paper [paper_cell $name]
    return [list [thirds [dict get $paper g $input]] [thirds [dict get $paper p $output]]]
}

proc effort::values_section {fitted} {
    set lines {
        "## Fitted values"
        ""
        "The paper-method columns are the unit-drive values that the method of\
        \"Logical Effort of Carry Propagate Adders\" (Section II) gives for each gate, derived below.\
        They are context for the fitted values and not a limit on them.\
        The buffers are two stages and have no single-stage value in the paper.\
        Nor have the sum cells and H of pg_2, whose inputs drive the output gate both directly\
        and through the NOR2 (the NAND2 in xnor2_2) inside the cell, so each of their arcs is\
        one and two stages at once."
        ""
    }
    set rows {}
    foreach row [dict get $fitted rows] {
        dict with row {
            lassign [paper_text $cell $input $output] paper_g paper_p
            lappend rows [list $cell "$input to $output" [state_text $state] \
                [expr {$slowest ? "yes" : ""}] [fixed $g] [fixed $p] $paper_g $paper_p]
        }
    }
    lappend lines {*}[table {cell arc {side state} {slowest at h = 4} g p {paper g} {paper p}} $rows]

    lappend lines "" "Each edge on its own, with the mean delay at h = $effort::probe\
        and the worst residual of the two fits:" ""
    set rows {}
    foreach row [dict get $fitted rows] {
        dict with row {
            lappend rows [list $cell "$input to $output" [state_text $state] \
                [fixed $g_rise] [fixed $g_fall] [fixed $p_rise] [fixed $p_fall] \
                [fixed $delay 1] [fixed [expr {max(abs($residual_rise), abs($residual_fall))}] 1]]
        }
    }
    lappend lines {*}[table {cell arc {side state} {g rise} {g fall} {p rise} {p fall} \
        {delay at h = 4 (ps)} {worst residual (ps)}} $rows]
    return $lines
}

proc effort::derivation_section {fitted} {
    variable circuits
    set reference [reference]
    set lines {
        "## Paper-method values"
        ""
    }
    lappend lines "Every transistor is sized so that each pull-up and pull-down path has the\
        resistance of a unit inverter with an NMOS of width 1 and a PMOS of width 2,\
        so a stack of n devices takes n times the width. g of an input is its total gate width\
        over the unit inverter's $reference, and p is the total diffusion width on the output\
        node over $reference, taking diffusion and gate capacitance per width as equal." ""
    lappend lines "Only the devices whose diffusion touches the output count towards p.\
        The paper counts \"the total transistor width on the output node\" without naming\
        the device of a series stack that sits there, so we follow the usual practice of the\
        logical-effort method and place the branch with the least width at the output\
        (the single GU PMOS of AOI21 and the single GUN NMOS of OAI21). Our schematics order\
        their stacks the same way." ""

    set rows {}
    dict for {name circuit} $circuits {
        set derived [derive $name]
        set values [paper_circuit $name]
        foreach pin [dict get $circuit pins] {
            dict with derived pins $pin {}
            lappend rows [list $name $pin $nmos $pmos [expr {$nmos + $pmos}] \
                [thirds [dict get $values g $pin]]]
        }
    }
    lappend lines {*}[table {circuit input {NMOS width} {PMOS width} {gate width} g} $rows] ""

    set rows {}
    dict for {name circuit} $circuits {
        set derived [derive $name]
        dict with derived diffusion {}
        lappend rows [list $name [network_text [dict get $circuit pulldown]] [network_text [dict get $circuit pullup]] \
            $nmos $pmos [thirds [dict get [paper_circuit $name] p]]]
    }
    lappend lines {*}[table {circuit {pull-down} {pull-up} {NMOS on output} {PMOS on output} p} $rows] ""

    lappend lines "The black cells' PU and PUN inputs drive both of their gates, so their g is\
        the sum over the two gates, for example [thirds [dict get [paper_cell black_aoi_2] g PU]]\
        for PU of black_aoi_2. A and B of pg_2 drive its NAND2, its NOR2 and the PU and GL inputs\
        of the AOI21 that gives H, so their g is the sum over all three,\
        [thirds [dict get [paper_cell pg_2] g A]] for A." ""
    lappend lines "For inverting static CMOS the paper quotes the mean of the two polarities,\
        which for our cells is the mean of an AOI cell and its OAI partner. The fitted column\
        uses the slowest side state of each input:" ""
    lappend lines {*}[polarity_table [dict get $fitted rows]]
    return $lines
}

proc effort::polarity_table {rows} {
    variable partners
    variable partner_pins
    set by_arc {}
    foreach row $rows {
        if {[dict get $row slowest]} {
            dict set by_arc [list [dict get $row cell] [dict get $row input] [dict get $row output]] $row
        }
    }
    set lines {}
    dict for {aoi oai} $partners {
        set paper_aoi [paper_cell $aoi]
        set paper_oai [paper_cell $oai]
        foreach row [dict values $by_arc] {
            if {[dict get $row cell] ne $aoi} {
                continue
            }
            dict with row {}
            set other_input [dict get $partner_pins $input]
            set other_output [dict get $partner_pins $output]
            set partner [dict get $by_arc [list $oai $other_input $other_output]]
            set paper_g [expr {([dict get $paper_aoi g $input] + [dict get $paper_oai g $other_input]) / 2.0}]
            set paper_p [expr {([dict get $paper_aoi p $output] + [dict get $paper_oai p $other_output]) / 2.0}]
            lappend lines [list "$aoi and $oai" "$input/$other_input to $output/$other_output" \
                [fixed [expr {($g + [dict get $partner g]) / 2.0}]] \
                [fixed [expr {($p + [dict get $partner p]) / 2.0}]] \
                [fixed $paper_g] [fixed $paper_p]]
        }
    }
    return [table {cells arc {fitted g} {fitted p} {paper g} {paper p}} $lines]
}

# Devices in series with INPUT on the path that switches the output on EDGE
proc effort::stack {name input output edge} {
    variable pmos_unit
    lassign [gate $name $output] circuit
    set derived [derive $circuit]
    set pin [gate_pin $name $output $input]
    if {$edge eq "fall"} {
        return [dict get $derived pins $pin nmos]
    }
    return [expr {[dict get $derived pins $pin pmos] / $pmos_unit}]
}

# Each single-stage arc with the paper's value, the width counts and the
# resistance of each edge's path over that of an inverter of the same drive
proc effort::compared {fitted layout} {
    set unit [lindex [dict get $fitted rows] 0]
    if {[dict get $unit cell] ne "inv_1"} {
        error "the first fitted row is not inv_1"
    }
    set compared {}
    foreach row [dict get $fitted rows] {
        set name [dict get $row cell]
        set input [dict get $row input]
        set output [dict get $row output]
        if {![single_stage $name $output]} {
            continue
        }
        set paper [paper_cell $name]
        dict set row paper_g [dict get $paper g $input]
        dict set row paper_p [dict get $paper p $output]
        set pin [dict get $layout inputs [list $name $input]]
        set node [dict get $layout outputs [list $name $output]]
        dict set row width_g [dict get $pin g]
        dict set row liberty_g [dict get $pin liberty_g]
        dict set row width_p [dict get $node p]
        dict set row wire_p [dict get $node wire_p]
        foreach edge {rise fall} {
            dict set row resistance_$edge [expr {[dict get $row g_$edge]
                / ([dict get $pin liberty_g] * [dict get $unit g_$edge])}]
            dict set row stack_$edge [stack $name $input $output $edge]
        }
        lappend compared $row
    }
    return $compared
}

proc effort::arc_name {row} {
    return "[dict get $row input] to [dict get $row output] of [dict get $row cell]"
}

proc effort::percent {value} {
    return [format %.0f%% [expr {abs($value) * 100}]]
}

# Least and greatest of KEY over ROWS, as {value row} pairs
proc effort::extremes {rows key} {
    set sorted [lsort -real -index 1 [lmap row $rows {list $row [dict get $row $key]}]]
    return [list [lreverse [lindex $sorted 0]] [lreverse [lindex $sorted end]]]
}

proc effort::span {rows key} {
    lassign [extremes $rows $key] least greatest
    set low [fixed [lindex $least 0]]
    set high [fixed [lindex $greatest 0]]
    return [expr {$low eq $high ? $low : "$low to $high"}]
}

proc effort::pick {rows args} {
    set picked {}
    foreach row $rows {
        set keep 1
        foreach {key value} $args {
            if {[dict get $row $key] ne $value} {
                set keep 0
            }
        }
        if {$keep} {
            lappend picked $row
        }
    }
    return $picked
}

proc effort::difference_section {fitted layout} {
    set all [compared $fitted $layout]
    set rows [pick $all slowest 1]
    foreach row $rows {
        lappend ratios [dict merge $row [dict create \
            g_ratio [expr {[dict get $row g] / [dict get $row paper_g] - 1}] \
            p_ratio [expr {[dict get $row p] / [dict get $row paper_p] - 1}]]]
    }
    set lines {
        "## Where the fitted values differ"
        ""
    }

    # SUMMARY
    lassign [extremes $ratios g_ratio] low high
    lassign [extremes $ratios p_ratio] low_p high_p
    lappend lines "Over the single-stage arcs in their slowest side state, fitted g runs from\
        [percent [lindex $low 0]] [expr {[lindex $low 0] < 0 ? "below" : "above"}] the paper-method value\
        ([arc_name [lindex $low 1]]) to [percent [lindex $high 0]]\
        [expr {[lindex $high 0] < 0 ? "below" : "above"}] it ([arc_name [lindex $high 1]]).\
        Fitted p spreads much further, from [percent [lindex $low_p 0]]\
        [expr {[lindex $low_p 0] < 0 ? "below" : "above"}] ([arc_name [lindex $low_p 1]]) to\
        [percent [lindex $high_p 0]] [expr {[lindex $high_p 0] < 0 ? "below" : "above"}]\
        ([arc_name [lindex $high_p 1]]). The tables below split each figure into the parts\
        that the extracted netlists and the Liberty file can account for." ""

    set table {}
    foreach row $rows {
        dict with row {
            lappend table [list $cell "$input to $output" [fixed $g] [fixed $paper_g] [fixed $width_g] \
                [fixed $liberty_g] [fixed $resistance_rise] [fixed $resistance_fall]]
        }
    }
    lappend lines {*}[table {cell arc {fitted g} {paper g} {g by width} {g by Liberty capacitance} \
        {rise resistance} {fall resistance}} $table] ""
    lappend lines "The width columns apply the paper's count to the devices of the extracted\
        netlist, scaled to inv_1 at the cell's drive. The Liberty column is the pin capacitance\
        of the tt Liberty file over that of inv_1 at the same drive, so it includes wiring and\
        overlap. Each resistance is that edge's fitted g over the Liberty g and over inv_1's g\
        for the same edge, so 1 is a path that drives exactly like an inverter of the cell's\
        drive, which is what the paper assumes. The Liberty capacitance is measured with\
        50 fF on the outputs while the sweep's load copies have open outputs, so the\
        resistance columns are close estimates rather than exact splits." ""

    set table {}
    foreach row $rows {
        dict with row {
            lappend table [list $cell "$input to $output" [fixed $p] [fixed $paper_p] [fixed $width_p] \
                [fixed $wire_p] [fixed [expr {$width_p + $wire_p}]]]
        }
    }
    lappend lines {*}[table {cell arc {fitted p} {paper p} {p by width} {wiring in p} {width and wiring}} $table] ""

    # SIZING
    set unit_ratio [dict get $layout unit_ratio]
    set sizing [lmap row $rows {dict merge $row [dict create \
        width_ratio [expr {abs([dict get $row width_g] / [dict get $row paper_g] - 1)}]]}]
    lassign [extremes $sizing width_ratio] - widest
    lappend lines "- Sizing. inv_1's PMOS is [fixed $unit_ratio] times as wide as its NMOS, not 2,\
        and the prefix cells' fingers were set by FO4 balance sweeps within the finger heights\
        that the band allows. Where that departs from the unit rule the width g moves off the\
        paper value, most for\
        [arc_name [lindex $widest 1]] ([fixed [dict get [lindex $widest 1] width_g]] against\
        [fixed [dict get [lindex $widest 1] paper_g]])."

    # EDGES
    set unit [lindex [dict get $fitted rows] 0]
    set slower [llength [lmap row $rows {expr {[dict get $row g_rise] > [dict get $row g_fall] ? 1 : [continue]}}]]
    set count [expr {$slower == [llength $rows] ? "every one" : $slower}]
    lappend lines "- Edges. inv_1 has a rise g of [fixed [dict get $unit g_rise]] and a fall g of\
        [fixed [dict get $unit g_fall]], so at tt its pull-up is [expr {[dict get $unit g_rise] > [dict get $unit g_fall]
        ? "still the slower one" : "the faster one"}]. The rise g is the larger in $count of the\
        [llength $rows] arcs. The paper, like our first table, quotes the mean of the two edges,\
        which hides this."

    # STACKS
    set nmos [pick $all cell gray_aoi_2 slowest 1 stack_fall 2]
    set single [pick $all cell gray_aoi_2 slowest 1 stack_fall 1]
    set pmos [pick $all cell gray_aoi_2 slowest 1 stack_rise 2]
    set all_nmos [pick $all slowest 1 stack_fall 2]
    set all_pmos [pick $all slowest 1 stack_rise 2]
    lassign [extremes $all_pmos resistance_rise] - worst
    lappend lines "- Stacks. gray_aoi_2 follows the unit rule closely (its width g is within\
        [percent [tcl::mathfunc::max {*}[lmap row [pick $sizing cell gray_aoi_2] {dict get $row width_ratio}]]]\
        of the paper value). Its two-NMOS stacks fall with a resistance of [span $nmos resistance_fall]\
        against [span $single resistance_fall] for the single GU NMOS, while its two-PMOS stacks\
        rise with [span $pmos resistance_rise]. An NMOS stack that does better than two resistors\
        in series is what velocity saturation predicts, because each device of the stack works at\
        part of the drain voltage. The PMOS stacks show no such gain. Over every cell the\
        two-NMOS stacks lie at [span $all_nmos resistance_fall] and the two-PMOS stacks at\
        [span $all_pmos resistance_rise], the highest being [arc_name [lindex $worst 1]]. Those ranges also\
        carry the departures from the unit rule listed under sizing."

    # SIDE STATES
    set spreads {}
    foreach name {gray_aoi_2 gray_oai_2} {
        set states [pick $all cell $name input [expr {$name eq "gray_aoi_2" ? "GU" : "GUN"}]]
        lassign [extremes $states delay] fastest slowest
        set fast [lindex $fastest 1]
        set slow [lindex $slowest 1]
        set levels [lsort -unique [dict values [dict get $fast side]]]
        set note [expr {[llength $levels] == 1
            ? ", where both devices of the parallel pair conduct" : ""}]
        lappend spreads "[dict get $fast input] of $name is\
            [percent [expr {[lindex $slowest 0] / [lindex $fastest 0] - 1}]] slower at h = $effort::probe\
            in [state_text [dict get $slow side]] than in [state_text [dict get $fast side]]$note\
            (rise and fall resistance [fixed [dict get $fast resistance_rise]] and\
            [fixed [dict get $fast resistance_fall]] against [fixed [dict get $slow resistance_rise]]\
            and [fixed [dict get $slow resistance_fall]])"
    }
    lappend lines "- Side states. [join $spreads {. }]. The paper gives one value per input,\
        and our tables list every state."

    # PARASITICS
    # Inputs in the order of their devices from the output toward the rail,
    # the lower operand's next to the output in each two-device stack
    set orders {
        gray_aoi_2 {GN {GU GL PU}} black_aoi_2 {GN {GU GL PU} PN {PL PU}}
        gray_oai_2 {G {GUN GLN PUN}} black_oai_2 {G {GUN GLN PUN} P {PLN PUN}}
    }
    set held {}
    set broken {}
    dict for {name outputs} $orders {
        dict for {output inputs} $outputs {
            set values [lmap input $inputs {
                dict get [lindex [pick $rows cell $name input $input output $output] 0] p
            }]
            if {$values eq [lsort -real $values] && [llength [lsort -unique $values]] == [llength $values]} {
                lappend held "[join [lreverse $inputs] { over }] on $output of $name"
            } else {
                lappend broken "$output of $name"
            }
        }
    }
    set outer [pick $rows input GU cell gray_aoi_2]
    lappend outer {*}[pick $rows input GUN cell gray_oai_2]
    set outer_text [join [lmap row $outer {
        string cat "[dict get $row input] of [dict get $row cell] has [fixed [dict get $row p]] against\
            [fixed [expr {[dict get $row width_p] + [dict get $row wire_p]}]]"
    }] ", "]
    if {$broken eq {}} {
        set order_text "The order of p follows the devices from the output to the rail on every gate: [join $held {, }]."
    } elseif {$held eq {}} {
        set order_text "The order of p follows the devices from the output to the rail on no gate ([join $broken {, }])."
    } else {
        set order_text "The order of p follows the devices from the output to the rail for [join $held {, }], and not on [join $broken {, }]."
    }
    lappend lines "- Parasitics. The width count plus the output wiring accounts for p of GU and\
        GUN ($outer_text), but the other inputs have a larger p. $order_text\
        An internal node adds to p whenever the arc's side state holds a device on between it\
        and the output. In the PU and GL arcs of an AOI cell GU is low, so the GU PMOS joins\
        node x (between it and the PU-GL pair in the schematic) to GN and x swings with the\
        output. The NMOS stacks hold GL next to GN and PU next to VSS, so in the PU arc GL is\
        high and joins the y nodes of the stacks to GN, while in the GL arc PU ties them to\
        VSS. The OAI, NAND2 and NOR2 gates repeat the pattern with the networks swapped.\
        The paper counts only the output node."

    # WIRING
    set prefix_wiring [lmap row $rows {expr {[string match inv_* [dict get $row cell]] ? [continue] : $row}}]
    set inverter_wiring [pick $rows cell inv_1]
    lappend inverter_wiring {*}[pick $rows cell inv_2] {*}[pick $rows cell inv_4]
    lappend lines "- Wiring. The output wiring of the tall cells adds [span $prefix_wiring wire_p] to p\
        of the multi-input gates and [span $inverter_wiring wire_p] to the inverters, in units of the\
        cell's own drive. The paper's method has no wire term."

    # BUFFERS
    set buffers [lmap row [dict get $fitted rows] {
        expr {[string match buf_* [dict get $row cell]] ? $row : [continue]}
    }]
    lappend lines "- Buffers. [join [lmap row $buffers {
        string cat "[dict get $row cell] fits g = [fixed [dict get $row g]] and p = [fixed [dict get $row p]]"
    }] { and }]. The slope is that of the output stage alone and the intercept holds the whole\
        first stage, so neither compares with a single gate."

    return $lines
}

# EARLIER SWEEP

# Sweep results of an earlier drawing, with the commit that the folder's
# README.md names as the drawing they were run on
proc effort::load_earlier {folder} {
    if {![file isdirectory $folder]} {
        error "the earlier sweep folder $folder does not exist"
    }
    set readme [file join $folder README.md]
    set text [study::read $readme "note on the earlier sweep"]
    if {![regexp {\mcommit ([0-9a-f]{7,40})\M} $text -> commit]} {
        error "$readme names no commit"
    }
    return [dict create folder $folder commit $commit results [load $folder $effort::earlier_cells]]
}

proc effort::check_conditions {results earlier} {
    set now [dict get $results inv_1]
    set then [dict get $earlier inv_1]
    foreach key {corner vdd temp transition_ns fanouts} {
        set same [expr {$key in {corner fanouts}
            ? [dict get $now $key] eq [dict get $then $key]
            : [dict get $now $key] == [dict get $then $key]}]
        if {!$same} {
            error "the earlier sweep was run with $key '[dict get $then $key]',\
                this one with '[dict get $now $key]'"
        }
    }
}

proc effort::row_key {row} {
    return [list [dict get $row cell] [dict get $row input] [dict get $row output] [dict get $row side]]
}

# The later rows, each with p and the slowest mark of the same arc in the
# earlier rows. An arc in only one of the two is an error.
proc effort::p_changes {earlier later} {
    set before {}
    foreach row $earlier {
        dict set before [row_key $row] $row
    }
    set changes {}
    foreach row $later {
        set key [row_key $row]
        if {![dict exists $before $key]} {
            error "[arc_name $row] in side state '[dict get $row side]' is in the sweep\
                but not in the earlier one"
        }
        set old [dict get $before $key]
        dict unset before $key
        lappend changes [dict merge $row [dict create p_before [dict get $old p] \
            slowest_before [dict get $old slowest]]]
    }
    if {[dict size $before] > 0} {
        set row [lindex [dict values $before] 0]
        error "[arc_name $row] in side state '[dict get $row side]' is in the earlier sweep\
            but not in this one"
    }
    return $changes
}

proc effort::signed {value} {
    set text [format %+.2f $value]
    if {$text in {+0.00 -0.00}} {
        return 0.00
    }
    return $text
}

proc effort::before_section {fitted earlier} {
    variable earlier_cells
    set then [fitted [dict get $earlier results]]
    set later {}
    set newer {}
    foreach row [dict get $fitted rows] {
        if {[dict get $row cell] in $earlier_cells} {
            lappend later $row
        } elseif {[dict get $row cell] ni $newer} {
            lappend newer [dict get $row cell]
        }
    }
    set rows [p_changes [dict get $then rows] $later]
    set lines {
        "## p before and after the stack reorder"
        ""
    }
    lappend lines "The four prefix cells were redrawn with their two-device series stacks\
        reordered, so that the device of the lower operand sits next to the output.\
        The earlier figures below are not a rerun. They are fitted from the sweep results\
        saved in [dict get $earlier folder], which study/sweep.tcl wrote for the cells as\
        drawn at commit [dict get $earlier commit]. Each sweep is fitted with tau from its own\
        inv_1 ([fixed [dict get $then tau]] ps before and [fixed [dict get $fitted tau]] ps after),\
        and p is the mean over the rise and fall edges. The slowest column marks the side\
        state with the greatest mean delay at h = $effort::probe, with before or after\
        where the two sweeps disagree."
    if {$newer ne {}} {
        lappend lines "" "[sentence $newer] [expr {[llength $newer] > 1 ? "were" : "was"}]\
            not drawn at that commit, so [expr {[llength $newer] > 1 ? "they have" : "it has"}] no rows here."
    }
    lappend lines ""

    set table {}
    foreach row $rows {
        dict with row {
            set mark [lindex {{} after before yes} [expr {2 * $slowest_before + $slowest}]]
            lappend table [list $cell "$input to $output" [state_text $state] $mark \
                [fixed $p_before] [fixed $p] [signed [expr {$p - $p_before}]]]
        }
    }
    lappend lines {*}[table {cell arc {side state} {slowest at h = 4} {p before} {p after} change} $table]
    return $lines
}

# The hand estimate of inv_1 against its fit, by hand::compare, with the
# least and greatest ratio of fitted over hand that it passes
proc effort::hand_check {fitted corner netlists} {
    variable root
    variable prefix
    set estimate [hand::estimate [file join $netlists ${prefix}inv_1.spice] $corner \
        [dict create folder [file join $root build study effort hand $corner]]]
    set rows [hand::compare $estimate [dict create tau_ps [dict get $fitted tau] p_inv [dict get $fitted p_inv]]]
    foreach key {c_in_ff c_out_ff c_channel_ff} {
        if {![dict exists $estimate $key]} {
            error "hand::estimate gave no $key"
        }
    }
    set without [expr {([dict get $estimate c_out_ff] - [dict get $estimate c_channel_ff]) / [dict get $estimate c_in_ff]}]
    return [dict create rows $rows least $::hand::least_ratio most $::hand::most_ratio \
        p_without_channel $without]
}

proc effort::hand_section {check} {
    foreach key {rows least most p_without_channel} {
        if {![dict exists $check $key]} {
            error "the hand check has no $key"
        }
    }
    set lines [list "## Hand-calculation check" "" \
        "study/hand.tcl estimates tau and p_inv of inv_1 from the gate, overlap, junction\
        and wiring capacitance of its extracted netlist, the channel charge that its devices\
        pass to the output as they switch, and the on-resistance of its devices (one ngspice\
        run). A figure passes when the fitted value over the hand value lies between\
        [dict get $check least] and [dict get $check most], which catches a factor of 2 either way.\
        inv_1's own g is 1 by the definition of tau, so tau (ps per unit of h) is the figure that\
        is checked, and every other g is a multiple of it.\
        Without the channel charge the hand p_inv is [fixed [dict get $check p_without_channel]],\
        so the textbook count of overlap, junction and wiring capacitance alone would fail." ""]
    set table {}
    foreach row [dict get $check rows] {
        if {[llength $row] != 5} {
            error "hand::compare gave the row '$row', expected five fields"
        }
        lassign $row quantity hand fitted ratio verdict
        foreach value [list $hand $fitted $ratio] {
            if {![number $value]} {
                error "hand::compare gave '$value' in the row for $quantity"
            }
        }
        lappend table [list $quantity [fixed $hand] [fixed $fitted] [fixed $ratio] $verdict]
    }
    if {$table eq {}} {
        error "hand::compare gave no rows"
    }
    lappend lines {*}[table {quantity hand fitted {fitted / hand} verdict} $table]
    return $lines
}

# MAIN

proc effort::write {folder out run {options {}}} {
    set results [load $folder]
    set text [document $results $run $options]
    file mkdir [file dirname $out]
    set channel [open $out.[pid].part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.[pid].part $out
    return $out
}

proc effort::main {arguments} {
    variable root
    if {[llength $arguments] ni {2 3}} {
        puts stderr "usage: tclsh study/effort.tcl SWEEP_FOLDER OUT.md ?EARLIER_SWEEP_FOLDER?"
        exit 2
    }
    lassign $arguments folder out before
    set options {}
    if {[llength $arguments] == 3} {
        dict set options before $before
    }
    if {[catch {
        set run "`tclsh study/effort.tcl [join $arguments]` at [study::revision $root]"
        write $folder $out $run $options
    } message]} {
        puts stderr "effort.tcl: $message"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    effort::main $argv
}
