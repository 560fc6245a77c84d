namespace eval prefix {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable library sky130_bl_sc_t16
    variable least_width 2
    variable most_width 64
    variable default_liberty [file join $root lib ${library}__tt_025C_1v80.lib]
    variable inverter_drives {1 2 4}
    variable stage_effort 4                 ;# at most, as in FO4

    # KIT CELL MAP
    # Each of our cells becomes one or more kit cells, each given as an
    # instance suffix, the kit cell and its pins against ours.
    variable kits {
        sky130_fd_sc_hd {
            suffix hd
            ports  {VDD VSS}
            power  {VPWR VDD VGND VSS VPB VDD VNB VSS}
            cells {
                pg_2        {{_g nand2_2 {A A B B Y GN}} {_p nor2_2 {A A B B Y PN}} {_h xor2_2 {A A B B X H}}}
                gray_aoi_2  {{{} a21oi_2 {A1 PU A2 GL B1 GU Y GN}}}
                gray_oai_2  {{{} o21ai_2 {A1 PUN A2 GLN B1 GUN Y G}}}
                black_aoi_2 {{_g a21oi_2 {A1 PU A2 GL B1 GU Y GN}} {_p nand2_2 {A PU B PL Y PN}}}
                black_oai_2 {{_g o21ai_2 {A1 PUN A2 GLN B1 GUN Y G}} {_p nor2_2 {A PUN B PLN Y P}}}
                xor2_2      {{{} xor2_2 {A H B C X S}}}
                xnor2_2     {{{} xnor2_2 {A H B C Y S}}}
                inv_1       {{{} inv_1 {A A Y Y}}}
                inv_2       {{{} inv_2 {A A Y Y}}}
                inv_4       {{{} inv_4 {A A Y Y}}}
                buf_4       {{{} buf_4 {A A X X}}}
                buf_8       {{{} buf_8 {A A X X}}}
                dff_tspc_2  {{{} dfxtp_1 {D D CLK CLK Q Q}}}
            }
        }
    }
}

source [file join $prefix::root char libread.tcl]

# GRAPH FILE

proc prefix::read_graph {path} {
    variable least_width
    variable most_width

    if {![file isfile $path]} {
        error "graph $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set what [file tail $path]
    set width {}
    set carry 0
    set nodes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} [regsub {#.*} $line {}]]
        if {$fields eq {}} {
            continue
        }
        set where "$what line $number"
        switch -- [lindex $fields 0] {
            width {
                if {[llength $fields] != 2 || ![string is integer -strict [lindex $fields 1]]} {
                    error "$where: width takes one integer"
                }
                if {$width ne {}} {
                    error "$where: the width is given twice"
                }
                set width [lindex $fields 1]
                if {$width < $least_width || $width > $most_width} {
                    error "$where: width $width is outside $least_width to $most_width"
                }
            }
            carry_in {
                if {[llength $fields] != 1} {
                    error "$where: carry_in takes no value"
                }
                set carry 1
            }
            node {
                if {[llength $fields] != 5} {
                    error "$where: a node takes NAME COLUMN UPPER LOWER"
                }
                lassign $fields - name column upper lower
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name] || [regexp {^in[0-9]+$} $name]} {
                    error "$where: '$name' cannot name a node"
                }
                if {[dict exists $nodes $name]} {
                    error "$where: node $name is defined twice"
                }
                if {![string is integer -strict $column]} {
                    error "$where: column '$column' is not an integer"
                }
                dict set nodes $name [dict create column $column upper $upper lower $lower where $where]
            }
            default {
                error "$where: unknown keyword '[lindex $fields 0]'"
            }
        }
    }
    if {$width eq {}} {
        error "$what has no width line"
    }
    if {[dict size $nodes] == 0} {
        error "$what has no node"
    }
    return [dict create name [file rootname $what] what $what width $width carry $carry nodes $nodes]
}

# Column of an operand, which is an input inN or a node
proc prefix::operand_column {graph operand role where} {
    set width [dict get $graph width]
    if {[regexp {^in(0|[1-9][0-9]*)$} $operand -> column]} {
        scan $column %d column
        if {$column >= $width} {
            error "$where: $role operand $operand is outside the $width inputs"
        }
        return $column
    }
    if {![dict exists $graph nodes $operand]} {
        error "$where: $role operand '$operand' is not defined"
    }
    return [dict get $graph nodes $operand column]
}

# Adds level, span and order to the graph. The level of a node is one more
# than its deepest operand, and inputs are at level 0. A span is the pair of
# columns {top bottom} that a signal covers.
proc prefix::check_graph {graph} {
    set what [dict get $graph what]
    set width [dict get $graph width]
    set nodes [dict get $graph nodes]
    set bottom [expr {[dict get $graph carry] ? -1 : 0}]

    # COLUMNS AND OPERANDS
    set taken {}
    dict for {name node} $nodes {
        set where [dict get $node where]
        set column [dict get $node column]
        if {$column < 0 || $column >= $width} {
            error "$where: column $column is outside 0 to [expr {$width - 1}]"
        }
        set upper [dict get $node upper]
        set lower [dict get $node lower]
        set upper_column [operand_column $graph $upper upper $where]
        set lower_column [operand_column $graph $lower lower $where]
        if {$upper_column != $column} {
            error "$where: upper operand $upper is in column $upper_column, not $column"
        }
        if {$lower_column >= $column} {
            error "$where: lower operand $lower is in column $lower_column, not below $column"
        }
        if {[dict exists $taken $upper]} {
            error "$where: $upper is already the upper operand of [dict get $taken $upper]"
        }
        dict set taken $upper $name
    }

    # ORDER AND CYCLES
    set levels {}
    for {set column 0} {$column < $width} {incr column} {
        dict set levels in$column 0
    }
    set order {}
    set waiting [dict keys $nodes]
    while {$waiting ne {}} {
        set still {}
        foreach name $waiting {
            set upper [dict get $nodes $name upper]
            set lower [dict get $nodes $name lower]
            if {[dict exists $levels $upper] && [dict exists $levels $lower]} {
                dict set levels $name [expr {max([dict get $levels $upper], [dict get $levels $lower]) + 1}]
                lappend order $name
            } else {
                lappend still $name
            }
        }
        if {[llength $still] == [llength $waiting]} {
            error "$what: [cycle $nodes $levels [lindex $still 0]]"
        }
        set waiting $still
    }

    # SPANS
    set spans {}
    for {set column 0} {$column < $width} {incr column} {
        dict set spans in$column [list $column [expr {$column == 0 ? $bottom : $column}]]
    }
    foreach name $order {
        set where [dict get $nodes $name where]
        lassign [dict get $spans [dict get $nodes $name upper]] top upper_bottom
        lassign [dict get $spans [dict get $nodes $name lower]] lower_top lower_bottom
        if {$lower_top < $upper_bottom - 1} {
            set first [expr {$lower_top + 1}]
            set last [expr {$upper_bottom - 1}]
            set gap [expr {$first == $last ? "column $first is" : "columns $first to $last are"}]
            error "$where: $gap missing between the operands"
        }
        if {$lower_bottom >= $upper_bottom} {
            error "$where: the lower operand adds no column to $top:$upper_bottom"
        }
        dict set spans $name [list $top $lower_bottom]
    }

    # COLUMN ENDS
    set ends {}
    for {set column 0} {$column < $width} {incr column} {
        set end in$column
        while {[dict exists $taken $end]} {
            set end [dict get $taken $end]
        }
        lassign [dict get $spans $end] top reach
        if {$reach != $bottom} {
            error "$what: column $column ends at $end, which covers $top:$reach, not $top:$bottom"
        }
        lappend ends $end
    }

    set order [lsort -command [list prefix::by_level $levels $nodes] $order]
    return [dict merge $graph [dict create levels $levels spans $spans order $order ends $ends]]
}

proc prefix::by_level {levels nodes first second} {
    set difference [expr {[dict get $levels $first] - [dict get $levels $second]}]
    if {$difference == 0} {
        set difference [expr {[dict get $nodes $first column] - [dict get $nodes $second column]}]
    }
    return $difference
}

# Follows unplaced operands from START until a node repeats
proc prefix::cycle {nodes levels start} {
    set path [list $start]
    set name $start
    while 1 {
        foreach role {upper lower} {
            set next [dict get $nodes $name $role]
            if {[dict exists $nodes $next] && ![dict exists $levels $next]} {
                break
            }
        }
        set seen [lsearch -exact $path $next]
        if {$seen >= 0} {
            return "nodes form a cycle: [join [concat [lrange $path $seen end] $next] { -> }]"
        }
        lappend path $next
        set name $next
    }
}

# POLARITY

# Returns the cell form (aoi or oai) of a node and the operand to invert, if
# any, from each operand's level and polarity. Where the polarities differ the
# operand from the lower level is inverted, because it has time to spare. On
# a tie the lower operand is inverted, because a gray cell takes only its G.
proc prefix::form {upper lower} {
    set upper_polarity [dict get $upper polarity]
    set lower_polarity [dict get $lower polarity]
    if {$upper_polarity eq $lower_polarity} {
        set invert {}
        set kept $lower_polarity
    } elseif {[dict get $upper level] < [dict get $lower level]} {
        set invert upper
        set kept $lower_polarity
    } else {
        set invert lower
        set kept $upper_polarity
    }
    return [list [expr {$kept eq "true" ? "aoi" : "oai"}] $invert]
}

# NETWORK

# The pg cells drive the inverted bit signals gn and pn. With a carry-in,
# column 0's G is the carry cell's G[0:-1] instead.
proc prefix::net {source kind polarity carry} {
    if {[regexp {^in([0-9]+)$} $source -> column] && $polarity eq "inverted"
            && !($carry && $column == 0 && $kind eq "g")} {
        return "${kind}n\[$column\]"
    }
    return [expr {$polarity eq "true" ? "${source}_$kind" : "${source}_${kind}_n"}]
}

# Both cells give the inverted sum, xnor2_2 as !(H ^ C) on a true carry and
# xor2_2 as H ^ !C on an inverted one
proc prefix::sum_cell {polarity} {
    return [expr {$polarity eq "true" ? "xnor2_2" : "xor2_2"}]
}

# Builds the cells of the adder network. Every signal keeps the polarity of
# the cell that drives it, and an inverter gives the other polarity where a
# prefix cell needs it. The inverters are sized from the pin capacitances in
# LIBERTY_PATH, the tt file by default.
proc prefix::build {graph {liberty_path {}}} {
    variable library
    variable default_liberty
    variable inverter_drives
    if {$liberty_path eq {}} {
        set liberty_path $default_liberty
    }

    set graph [check_graph $graph]
    set width [dict get $graph width]
    set nodes [dict get $graph nodes]
    set order [dict get $graph order]
    set carry [dict get $graph carry]

    # BITWISE PG
    set sources {}
    set cells {}
    for {set column 0} {$column < $width} {incr column} {
        dict set sources in$column [dict create level 0 polarity inverted]
        lappend cells [dict create instance u_pg$column cell ${library}__pg_2 group pg pins [list \
            A "a\[$column\]" B "b\[$column\]" GN "gn\[$column\]" PN "pn\[$column\]" H "h\[$column\]"]]
    }

    # CARRY-IN
    # The carry cell counts as level 0, so the graph's own levels stay as
    # drawn. It takes gn[0] and pn[0], so it is the OAI form, and wants the
    # carry-in inverted, which the block registers as cin_n.
    if {$carry} {
        dict set sources in0 polarity true
        lappend cells [dict create instance u_carry cell ${library}__gray_oai_2 group prefix \
            pins [list GUN {gn[0]} PUN {pn[0]} GLN cin_n G in0_g]]
    }

    # GRAY OR BLACK
    set needs_p {}
    set kinds {}
    foreach name [lreverse $order] {
        set kind [expr {[dict exists $needs_p $name] ? "black" : "gray"}]
        dict set kinds $name $kind
        dict set needs_p [dict get $nodes $name upper] 1
        if {$kind eq "black"} {
            dict set needs_p [dict get $nodes $name lower] 1
        }
    }

    # PREFIX CELLS
    set uses {}
    set inverted_operands {}
    foreach name $order {
        set level [dict get $graph levels $name]
        set operands [dict create upper [dict get $nodes $name upper] lower [dict get $nodes $name lower]]
        lassign [form \
            [dict get $sources [dict get $operands upper]] \
            [dict get $sources [dict get $operands lower]]] shape invert
        set kind [dict get $kinds $name]
        set ports [expr {$kind eq "black" ? {GU PU GL PL} : {GU PU GL}}]
        set pins {}
        foreach port $ports {
            set role [expr {[string index $port 1] eq "U" ? "upper" : "lower"}]
            set source [dict get $operands $role]
            set signal [string tolower [string index $port 0]]
            set polarity [dict get $sources $source polarity]
            set pin [expr {$shape eq "oai" ? "${port}N" : $port}]
            if {$role eq $invert} {
                set polarity [expr {$polarity eq "true" ? "inverted" : "true"}]
                dict lappend uses [list $source $signal $polarity] [list u_$name ${kind}_${shape}_2 $pin]
            }
            lappend pins $pin [net $source $signal $polarity $carry]
        }
        if {$invert ne {}} {
            lappend inverted_operands [list $name $invert]
        }
        set polarity [expr {$shape eq "aoi" ? "inverted" : "true"}]
        foreach signal [expr {$kind eq "black" ? {g p} : {g}}] {
            set port [string toupper $signal][expr {$shape eq "aoi" ? "N" : ""}]
            lappend pins $port [net $name $signal $polarity $carry]
        }
        lappend cells [dict create instance u_$name cell ${library}__${kind}_${shape}_2 group prefix \
            pins $pins node $name level $level]
        dict set sources $name [dict create level $level polarity $polarity]
    }

    # SUM CELLS
    # Bit i takes the end of column i - 1 in the polarity of the cell that
    # drives it, so no inverter lies between a carry and its sum. Every sum
    # leaves inverted, so the block can drive its port through inv_4. Bit 0
    # takes the inverted carry-in, or where there is none its half sum
    # through inv_1.
    set ends [dict get $graph ends]
    set carries [list [expr {$carry ? {net cin_n polarity inverted} : {}}]]
    foreach end [lrange $ends 0 end-1] {
        set polarity [dict get $sources $end polarity]
        lappend carries [dict create net [net $end g $polarity $carry] polarity $polarity]
    }
    set sums {}
    set column 0
    foreach incoming $carries {
        if {$incoming eq {}} {
            lappend cells [dict create instance u_sum$column cell ${library}__inv_1 group sum \
                pins [list A "h\[$column\]" Y "sum_n\[$column\]"]]
            lappend sums [dict create column $column cell inv_1 carry {} polarity {}]
        } else {
            set cell [sum_cell [dict get $incoming polarity]]
            lappend cells [dict create instance u_sum$column cell ${library}__$cell group sum \
                pins [list H "h\[$column\]" C [dict get $incoming net] S "sum_n\[$column\]"]]
            lappend sums [dict create column $column cell $cell carry [dict get $incoming net] \
                polarity [dict get $incoming polarity]]
        }
        incr column
    }

    # CARRY-OUT
    # It leaves in the polarity of the last column's end, and the block
    # drives its port through inv_4 where that is inverted. It is not turned
    # round as the sums are, because an inverter ahead of its register would
    # lengthen the carry path.
    set polarity [dict get $sources [lindex $ends end] polarity]
    set cout [dict create net [net [lindex $ends end] g $polarity $carry] polarity $polarity \
        port [expr {$polarity eq "true" ? "cout" : "cout_n"}]]

    # INVERTERS
    # Each inverter is sized on the input capacitance of the pins it drives.
    # Wire is not known before placement and is left out of the load.
    set liberty [read_liberty $liberty_path]
    set inputs {}
    foreach drive $inverter_drives {
        lappend inputs $drive [pin_capacitance $liberty inv_$drive A]
    }
    set inverters {}
    dict for {use loads} $uses {
        lassign $use source signal polarity
        set other [expr {$polarity eq "true" ? "inverted" : "true"}]
        set load 0.0
        set driven {}
        foreach item $loads {
            lassign $item instance cell pin
            set load [expr {$load + [pin_capacitance $liberty $cell $pin]}]
            lappend driven $instance/$pin
        }
        set drive [inverter_drive $load $inputs]
        set output [net $source $signal $polarity $carry]
        lappend cells [dict create instance inv_$output cell ${library}__inv_$drive group inverter \
            pins [list A [net $source $signal $other $carry] Y $output]]
        lappend inverters [dict create net $output fanout [llength $loads] load $load drive $drive pins $driven]
    }

    return [dict merge $graph [dict create cells $cells sums $sums \
        sum_output {polarity inverted port sum_n} cout $cout kinds $kinds \
        inverted_operands $inverted_operands inverters $inverters]]
}

# LIBERTY

proc prefix::read_liberty {path} {
    set group [libread::read $path]
    set what [file tail $path]
    set unit [libread::attribute $group capacitive_load_unit {}]
    if {$unit ne {1 pf}} {
        error "$what: capacitive_load_unit is '$unit', not 1 pf"
    }
    return [dict create what $what group $group]
}

# Input capacitance of PIN of our CELL in pF. Loads stay in the file's unit
# to avoid rounding a load of exactly the limit past it.
proc prefix::pin_capacitance {liberty cell pin} {
    variable library
    set what [dict get $liberty what]
    set name ${library}__$cell
    if {[catch {libread::named [dict get $liberty group] cell $name} group]} {
        error "$what has no cell $name"
    }
    if {[catch {libread::named $group pin $pin} group]} {
        error "$what has no pin $pin in $name"
    }
    set value [libread::attribute $group capacitance {}]
    if {$value eq {}} {
        error "$what gives no capacitance for $name/$pin"
    }
    if {![regexp {^\+?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || [scan $value %g] <= 0} {
        error "$what: capacitance '$value' of $name/$pin is not a positive number"
    }
    return [scan $value %g]
}

# Smallest drive in INPUTS (pairs of drive and input capacitance, smallest
# first) whose stage effort on LOAD is within the limit, else the largest
proc prefix::inverter_drive {load inputs} {
    variable stage_effort
    foreach {drive input} $inputs {
        if {$stage_effort * $input >= $load} {
            return $drive
        }
    }
    return $drive
}

proc prefix::count {cells} {
    set counts {}
    foreach cell $cells {
        dict incr counts [dict get $cell cell]
    }
    return [lsort -stride 2 -index 0 $counts]
}

# Row cells of the library that COUNTS does not hold. The flow adds tap_1
# and the fill cells itself, so they are left out.
proc prefix::unused_cells {counts} {
    variable root
    variable library
    set models [lsort [glob -nocomplain -directory [file join $root cells] */${library}__*.v]]
    if {$models eq {}} {
        error "no cell model in [file join $root cells]"
    }
    set unused {}
    foreach path $models {
        set cell [file rootname [file tail $path]]
        if {![dict exists $counts $cell] && ![regexp {__(tap|fill)_} $cell]} {
            lappend unused [string range $cell [string length ${library}__] end]
        }
    }
    return $unused
}

# REGISTERED BLOCK

# Registers on both sides of the network, a buffered clock root, the
# carry-in inverted ahead of its register, and output ports driven by inv_4
# where the registered signal is inverted, as every sum is, or by buf_4
proc prefix::block_cells {network} {
    variable library
    set width [dict get $network width]
    set dff ${library}__dff_tspc_2
    set cells [list [dict create instance clock_root cell ${library}__buf_8 group clock pins {A clk X clk_root}]]

    # The carry cell wants the carry-in inverted. Its inverter sits on the
    # port side of the register, off the register-to-register path.
    if {[dict get $network carry]} {
        lappend cells [dict create instance carry_inverter cell ${library}__inv_1 group carry pins {A cin Y cin_n_d}]
        lappend cells [dict create instance in_cin cell $dff group carry pins {D cin_n_d CLK clk_root Q cin_n_q}]
    }

    foreach signal {a b} {
        for {set column 0} {$column < $width} {incr column} {
            lappend cells [dict create instance in_$signal$column cell $dff group input \
                pins [list D "$signal\[$column\]" CLK clk_root Q "${signal}_q\[$column\]"]]
        }
    }

    set outputs {}
    set sum [dict get $network sum_output port]
    set polarity [dict get $network sum_output polarity]
    for {set column 0} {$column < $width} {incr column} {
        lappend outputs sum$column "${sum}_d\[$column\]" "${sum}_q\[$column\]" "sum\[$column\]" $polarity
    }
    lappend outputs cout cout_d cout_q cout [dict get $network cout polarity]
    foreach {name d q port polarity} $outputs {
        lappend cells [dict create instance out_$name cell $dff group output pins [list D $d CLK clk_root Q $q]]
        if {$polarity eq "true"} {
            lappend cells [dict create instance port_$name cell ${library}__buf_4 group output pins [list A $q X $port]]
        } else {
            lappend cells [dict create instance port_$name cell ${library}__inv_4 group output pins [list A $q Y $port]]
        }
    }
    return $cells
}

# KIT MAP

# Our cells on the kit's, by function. A cell with no entry in the map
# fails, so that no cell is dropped.
proc prefix::kit_cells {cells kit} {
    variable library
    variable kits
    if {![dict exists $kits $kit]} {
        error "no cell map for kit $kit"
    }
    set map [dict get $kits $kit cells]
    set mapped {}
    foreach cell $cells {
        set full [dict get $cell cell]
        if {![regexp "^${library}__(.+)\$" $full -> name] || ![dict exists $map $name]} {
            error "$kit has no cell mapped for $full"
        }
        foreach part [dict get $map $name] {
            lassign $part suffix kit_cell kit_pins
            set pins {}
            foreach {kit_pin pin} $kit_pins {
                if {![dict exists $cell pins $pin]} {
                    error "the $kit map of $name names pin $pin, which [dict get $cell instance] does not have"
                }
                lappend pins $kit_pin [dict get $cell pins $pin]
            }
            lappend mapped [dict merge $cell [dict create instance [dict get $cell instance]$suffix \
                cell ${kit}__$kit_cell pins $pins]]
        }
    }
    return $mapped
}

# Module suffix, power ports and cell power pins of our cells (KIT empty) or
# of a kit's
proc prefix::view {kit} {
    variable kits
    if {$kit eq {}} {
        return [dict create kit {} suffix {} ports {VDD VSS} power {VDD VDD VSS VSS}]
    }
    if {![dict exists $kits $kit]} {
        error "no cell map for kit $kit"
    }
    return [dict create kit $kit suffix _[dict get $kits $kit suffix] \
        ports [dict get $kits $kit ports] power [dict get $kits $kit power]]
}

proc prefix::view_cells {cells view} {
    if {[dict get $view kit] eq {}} {
        return $cells
    }
    return [kit_cells $cells [dict get $view kit]]
}

# VERILOG

proc prefix::instance {cell power} {
    set connections [lmap {port net} [dict get $cell pins] {string cat . $port ( $net )}]
    set supplies [lmap {port net} $power {string cat . $port ( $net )}]
    return [join [list \
        "    [dict get $cell cell] [dict get $cell instance] ([join $connections {, }]" \
        "`ifdef USE_POWER_PINS" \
        "        , [join $supplies {, }]" \
        "`endif" \
        "    );"] \n]
}

proc prefix::port {direction range name} {
    return [format "    %-6s %-6s %s" $direction $range $name]
}

proc prefix::power_ports {view} {
    lassign [dict get $view ports] supply ground
    return [list "`ifdef USE_POWER_PINS" "    ," "[port inout {} $supply]," [port inout {} $ground] "`endif"]
}

proc prefix::section {lines title cells group power} {
    lappend lines "" "    // $title"
    foreach cell $cells {
        if {[dict get $cell group] in $group} {
            lappend lines [instance $cell $power]
        }
    }
    return $lines
}

proc prefix::network_verilog {network view} {
    set width [dict get $network width]
    set top [expr {$width - 1}]
    set carry [dict get $network carry]
    set cout [dict get $network cout]
    set power [dict get $view power]
    set cells [view_cells [dict get $network cells] $view]

    set lines [list "module [dict get $network name][dict get $view suffix]_network ("]
    lappend lines "[port input \[$top:0\] a]," "[port input \[$top:0\] b],"
    if {$carry} {
        lappend lines "[port input {} cin_n],"
    }
    lappend lines "[port output \[$top:0\] [dict get $network sum_output port]]," \
        [port output {} [dict get $cout port]] {*}[power_ports $view] ");"

    lappend lines "    wire \[$top:0\] gn, pn, h;"
    set wires {}
    foreach cell $cells {
        foreach {port net} [dict get $cell pins] {
            if {[string first \[ $net] < 0 && $net ne "cin_n"} {
                dict set wires $net 1
            }
        }
    }
    if {$wires ne {}} {
        lappend lines "    wire [join [lsort [dict keys $wires]] {, }];"
    }

    set lines [section $lines "BITWISE PG" $cells pg $power]
    set lines [section $lines "PREFIX CELLS" $cells prefix $power]
    set lines [section $lines "POLARITY INVERTERS" $cells inverter $power]
    set lines [section $lines "SUM CELLS" $cells sum $power]
    lappend lines "" "    // CARRY-OUT"
    lappend lines "    assign [dict get $cout port] = [dict get $cout net];" endmodule
    return [join $lines \n]\n
}

proc prefix::block_verilog {network view} {
    set width [dict get $network width]
    set top [expr {$width - 1}]
    set name [dict get $network name][dict get $view suffix]
    set carry [dict get $network carry]
    set power [dict get $view power]
    set cells [view_cells [block_cells $network] $view]
    set sum [dict get $network sum_output port]

    set lines [list "module $name ("]
    lappend lines "[port input {} clk]," "[port input \[$top:0\] a]," "[port input \[$top:0\] b],"
    if {$carry} {
        lappend lines "[port input {} cin],"
    }
    lappend lines "[port output \[$top:0\] sum]," [port output {} cout] {*}[power_ports $view] ");"
    lappend lines "    wire clk_root, cout_d, cout_q;" "    wire \[$top:0\] a_q, b_q, ${sum}_d, ${sum}_q;"
    if {$carry} {
        lappend lines "    wire cin_n_d, cin_n_q;"
    }

    set lines [section $lines "CLOCK ROOT AND CARRY-IN" $cells {clock carry} $power]
    set lines [section $lines "INPUT REGISTERS" $cells input $power]
    lappend lines "" "    // ADDER NETWORK"
    set pins [list a a_q b b_q]
    if {$carry} {
        lappend pins cin_n cin_n_q
    }
    lappend pins $sum ${sum}_d [dict get $network cout port] cout_d
    set supplies [concat {*}[lmap port [dict get $view ports] {list $port $port}]]
    lappend lines [instance [dict create instance network cell ${name}_network pins $pins] $supplies]
    set lines [section $lines "OUTPUT REGISTERS AND PORT DRIVERS" $cells output $power]
    lappend lines endmodule
    return [join $lines \n]\n
}

proc prefix::verilog_file {network modules} {
    return [join [list "// Written by block/prefix.tcl from [dict get $network what]" "`timescale 1ns / 1ps" \
        [join $modules \n]] \n]
}

proc prefix::save {path text} {
    set channel [open $path.[pid].part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.[pid].part $path
    return $path
}

# Writes NAME_network.v and the registered block NAME.v into OUT_FOLDER and
# returns the built network with its file paths, the block's cell counts and
# the row cells it does not use
proc prefix::write {graph_path out_folder {liberty {}}} {
    set network [build [read_graph $graph_path] $liberty]
    set name [dict get $network name]
    set view [view {}]
    file mkdir $out_folder
    set network_path [save [file join $out_folder ${name}_network.v] \
        [verilog_file $network [list [network_verilog $network $view]]]]
    set block_path [save [file join $out_folder $name.v] \
        [verilog_file $network [list [block_verilog $network $view]]]]
    set block_counts [count [concat [dict get $network cells] [block_cells $network]]]
    return [dict merge $network [dict create network_path $network_path block_path $block_path \
        block_counts $block_counts unused [unused_cells $block_counts]]]
}

# Writes the same adder on KIT's cells, network and registered block in one
# file, as OUT_FOLDER/kit/NAME_SUFFIX.v
proc prefix::write_kit {graph_path out_folder kit {liberty {}}} {
    set view [view $kit]
    set network [build [read_graph $graph_path] $liberty]
    set folder [file join $out_folder kit]
    file mkdir $folder
    set text [verilog_file $network [list [network_verilog $network $view] [block_verilog $network $view]]]
    set path [save [file join $folder [dict get $network name][dict get $view suffix].v] $text]
    set counts [count [kit_cells [concat [dict get $network cells] [block_cells $network]] $kit]]
    return [dict merge $network [dict create kit_path $path kit_counts $counts]]
}

proc prefix::main {arguments} {
    variable library
    set options [dict create -kit {} -liberty {}]
    while {[llength $arguments] > 2 && [dict exists $options [lindex $arguments 0]]} {
        dict set options [lindex $arguments 0] [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 2 || [string match -* [lindex $arguments 0]]} {
        puts stderr "usage: tclsh block/prefix.tcl \[-kit KIT\] \[-liberty FILE\] GRAPH OUT_FOLDER"
        exit 2
    }
    set kit [dict get $options -kit]
    set liberty [dict get $options -liberty]

    if {$kit ne {}} {
        if {[catch {write_kit {*}$arguments $kit $liberty} network]} {
            puts stderr "prefix.tcl: $network"
            exit 1
        }
        puts "wrote [dict get $network kit_path]"
        dict for {cell number} [dict get $network kit_counts] {
            puts [format "%-36s %3d" $cell $number]
        }
        return
    }

    if {[catch {write {*}$arguments $liberty} network]} {
        puts stderr "prefix.tcl: $network"
        exit 1
    }
    puts "wrote [dict get $network network_path] and [dict get $network block_path]"
    foreach pair [dict get $network inverted_operands] {
        lassign $pair name role
        set node [dict get $network nodes $name]
        puts "inverted $role operand of $name (level [dict get $network levels $name], column [dict get $node column])"
    }
    foreach inverter [dict get $network inverters] {
        puts [format "inv_%s drives %.2f fF (%s): inv_%d" [dict get $inverter net] \
            [expr {[dict get $inverter load] * 1000}] [join [dict get $inverter pins] {, }] [dict get $inverter drive]]
    }
    foreach sum [dict get $network sums] {
        if {[dict get $sum carry] eq {}} {
            puts "sum\[[dict get $sum column]\] [dict get $sum cell] on the half sum alone"
        } else {
            puts "sum\[[dict get $sum column]\] [dict get $sum cell] on the [dict get $sum polarity] carry [dict get $sum carry]"
        }
    }
    set sum_drivers {}
    foreach cell [block_cells $network] {
        set driver [string range [dict get $cell cell] [string length ${library}__] end]
        switch -glob -- [dict get $cell instance] {
            port_sum* {dict set sum_drivers $driver 1}
            port_cout {set cout_driver $driver}
        }
    }
    puts "port drivers: [join [dict keys $sum_drivers] {, }] on the sums, $cout_driver on cout"
    dict for {cell number} [dict get $network block_counts] {
        puts [format "%-36s %3d" $cell $number]
    }
    puts "row cells not used: [join [dict get $network unused] {, }]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    prefix::main $argv
}
