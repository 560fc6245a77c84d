namespace eval prefix {
    variable library sky130_bl_sc_t16
    variable least_width 2
    variable most_width 64
}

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
    if {[regexp {^in([0-9]+)$} $operand -> column]} {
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

proc prefix::net {source kind polarity carry} {
    if {[regexp {^in([0-9]+)$} $source -> column]} {
        set stored [expr {$carry && $column == 0 && $kind eq "g" ? "inverted" : "true"}]
        if {$polarity eq "true" && $stored eq "true"} {
            return "$kind\[$column\]"
        }
    }
    return [expr {$polarity eq "true" ? "${source}_$kind" : "${source}_${kind}_n"}]
}

# Builds the cells of the network. Every signal keeps the polarity of the cell
# that drives it, and an inverter gives the other polarity where a cell or an
# output needs it.
proc prefix::build {graph} {
    variable library

    set graph [check_graph $graph]
    set nodes [dict get $graph nodes]
    set order [dict get $graph order]
    set carry [dict get $graph carry]

    # INPUTS
    set sources {}
    for {set column 0} {$column < [dict get $graph width]} {incr column} {
        dict set sources in$column [dict create level 0 polarity true]
    }
    # The carry-in is merged into column 0 ahead of level 1 and counts as
    # level 0, so the graph's own levels and polarities stay as drawn.
    set cells {}
    if {$carry} {
        dict set sources in0 polarity inverted
        lappend cells [dict create instance u_carry cell ${library}__gray_aoi_2 \
            pins [list GU {g[0]} PU {p[0]} GL cin GN in0_g_n]]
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
            if {$role eq $invert} {
                set polarity [expr {$polarity eq "true" ? "inverted" : "true"}]
                dict incr uses [list $source $signal $polarity]
            }
            lappend pins [expr {$shape eq "oai" ? "${port}N" : $port}] [net $source $signal $polarity $carry]
        }
        if {$invert ne {}} {
            lappend inverted_operands [list $name $invert]
        }
        set polarity [expr {$shape eq "aoi" ? "inverted" : "true"}]
        foreach signal [expr {$kind eq "black" ? {g p} : {g}}] {
            set port [string toupper $signal][expr {$shape eq "aoi" ? "N" : ""}]
            lappend pins $port [net $name $signal $polarity $carry]
        }
        lappend cells [dict create instance u_$name cell ${library}__${kind}_${shape}_2 pins $pins \
            node $name level $level]
        dict set sources $name [dict create level $level polarity $polarity]
    }

    # OUTPUTS
    # An output takes the true group generate only where an operand already
    # needs it. The others are registered inverted and the block's port driver
    # is then inv_4, so no inverter is added to the end of the network.
    set outputs {}
    foreach end [dict get $graph ends] {
        set polarity [dict get $sources $end polarity]
        if {[dict exists $uses [list $end g true]]} {
            set polarity true
            dict incr uses [list $end g true]
        }
        lappend outputs [dict create net [net $end g $polarity $carry] polarity $polarity]
    }

    # INVERTERS
    # An inverter that drives more than one pin is inv_2.
    set inverters {}
    dict for {use fanout} $uses {
        lassign $use source signal polarity
        set other [expr {$polarity eq "true" ? "inverted" : "true"}]
        set drive [expr {$fanout > 1 ? 2 : 1}]
        set output [net $source $signal $polarity $carry]
        lappend cells [dict create instance inv_$output cell ${library}__inv_$drive \
            pins [list A [net $source $signal $other $carry] Y $output]]
        lappend inverters [dict create net $output fanout $fanout drive $drive]
    }

    return [dict merge $graph [dict create cells $cells outputs $outputs kinds $kinds \
        inverted_operands $inverted_operands inverters $inverters]]
}

proc prefix::count {cells} {
    set counts {}
    foreach cell $cells {
        dict incr counts [dict get $cell cell]
    }
    return [lsort -stride 2 -index 0 $counts]
}

# VERILOG

proc prefix::instance {cell} {
    set connections [lmap {port net} [dict get $cell pins] {string cat . $port ( $net )}]
    return [join [list \
        "    [dict get $cell cell] [dict get $cell instance] ([join $connections {, }]" \
        "`ifdef USE_POWER_PINS" \
        "        , .VDD(VDD), .VSS(VSS)" \
        "`endif" \
        "    );"] \n]
}

proc prefix::port {direction range name} {
    return [format "    %-6s %-6s %s" $direction $range $name]
}

proc prefix::power_ports {} {
    return [list "`ifdef USE_POWER_PINS" "    ," "[port inout {} VDD]," [port inout {} VSS] "`endif"]
}

proc prefix::network_verilog {network} {
    set width [dict get $network width]
    set top [expr {$width - 1}]
    set module [dict get $network name]_network
    set lines [list "// Written by block/prefix.tcl from [dict get $network what]" "`timescale 1ns / 1ps" "module $module ("]
    lappend lines "[port input \[$top:0\] g]," "[port input \[$top:0\] p],"
    if {[dict get $network carry]} {
        lappend lines "[port input {} cin],"
    }
    lappend lines [port output \[$top:0\] group] {*}[power_ports] ");"
    # The flow's Verilog reader takes no parameter, so the mask is a comment
    lappend lines "    // inverted outputs $width'b[inverted_mask $network] (group\[i\] is the inverted group generate where bit i is 1)"

    set wires {}
    foreach cell [dict get $network cells] {
        foreach {port net} [dict get $cell pins] {
            if {![regexp {^(g|p|cin)(\[|$)} $net]} {
                dict set wires $net 1
            }
        }
    }
    if {$wires ne {}} {
        lappend lines "    wire [join [lsort [dict keys $wires]] {, }];"
    }

    lappend lines "" "    // PREFIX CELLS"
    foreach cell [dict get $network cells] {
        if {![string match *__inv_* [dict get $cell cell]]} {
            lappend lines [instance $cell]
        }
    }
    lappend lines "" "    // POLARITY INVERTERS"
    foreach cell [dict get $network cells] {
        if {[string match *__inv_* [dict get $cell cell]]} {
            lappend lines [instance $cell]
        }
    }
    lappend lines "" "    // GROUP GENERATES"
    set column 0
    foreach output [dict get $network outputs] {
        lappend lines "    assign group\[$column\] = [dict get $output net];"
        incr column
    }
    lappend lines endmodule
    return [join $lines \n]\n
}

# The INVERTED bits of the network's outputs, column 0 last
proc prefix::inverted_mask {network} {
    return [join [lreverse [lmap output [dict get $network outputs] {
        expr {[dict get $output polarity] eq "true" ? 0 : 1}
    }]] {}]
}

# Registers on both sides of the network, a tied-off carry-in, a buffered
# clock root, and output ports driven by buf_4 or, where the network's output
# is inverted, by inv_4
proc prefix::block_cells {network} {
    variable library
    set width [dict get $network width]
    set dff ${library}__dff_tspc_2
    set cells [list [dict create instance clock_root cell ${library}__buf_8 pins {A clk X clk_root}]]
    if {[dict get $network carry]} {
        lappend cells [dict create instance carry_tie cell ${library}__tie_1 pins {HI {} LO cin_d}]
        lappend cells [dict create instance in_cin cell $dff pins {D cin_d CLK clk_root Q cin_q}]
    }
    foreach signal {g p} {
        for {set column 0} {$column < $width} {incr column} {
            lappend cells [dict create instance in_$signal$column cell $dff \
                pins [list D "$signal\[$column\]" CLK clk_root Q "${signal}_q\[$column\]"]]
        }
    }
    set column 0
    foreach output [dict get $network outputs] {
        lappend cells [dict create instance out_$column cell $dff \
            pins [list D "group_d\[$column\]" CLK clk_root Q "group_q\[$column\]"]]
        if {[dict get $output polarity] eq "true"} {
            set driver [list buf_4 X]
        } else {
            set driver [list inv_4 Y]
        }
        lassign $driver cell output_pin
        lappend cells [dict create instance port_$column cell ${library}__$cell \
            pins [list A "group_q\[$column\]" $output_pin "group_g\[$column\]"]]
        incr column
    }
    return $cells
}

proc prefix::block_verilog {network} {
    set width [dict get $network width]
    set top [expr {$width - 1}]
    set name [dict get $network name]
    set carry [dict get $network carry]
    set lines [list "// Written by block/prefix.tcl from [dict get $network what]" "`timescale 1ns / 1ps" "module $name ("]
    lappend lines "[port input {} clk]," "[port input \[$top:0\] g]," "[port input \[$top:0\] p]," \
        [port output \[$top:0\] group_g] {*}[power_ports] ");"
    lappend lines "    wire clk_root;" "    wire \[$top:0\] g_q, p_q, group_d, group_q;"
    if {$carry} {
        lappend lines "    wire cin_d, cin_q;"
    }

    set cells [block_cells $network]
    lappend lines "" "    // CLOCK ROOT AND CARRY-IN"
    foreach cell $cells {
        if {[dict get $cell instance] in {clock_root carry_tie in_cin}} {
            lappend lines [instance $cell]
        }
    }
    lappend lines "" "    // INPUT REGISTERS"
    foreach cell $cells {
        if {[string match {in_[gp]*} [dict get $cell instance]]} {
            lappend lines [instance $cell]
        }
    }
    lappend lines "" "    // PREFIX NETWORK"
    set pins [list g g_q p p_q]
    if {$carry} {
        lappend pins cin cin_q
    }
    lappend pins group group_d
    lappend lines [instance [dict create instance network cell ${name}_network pins $pins]]
    lappend lines "" "    // OUTPUT REGISTERS AND PORT DRIVERS"
    foreach cell $cells {
        if {[regexp {^(out|port)_} [dict get $cell instance]]} {
            lappend lines [instance $cell]
        }
    }
    lappend lines endmodule
    return [join $lines \n]\n
}

proc prefix::save {path text} {
    set channel [open $path.[pid].part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.[pid].part $path
    return $path
}

# Writes NAME_network.v and the registered block NAME.v into OUT_FOLDER and
# returns the built network with its file paths and the block's cell counts
proc prefix::write {graph_path out_folder} {
    set network [build [read_graph $graph_path]]
    set name [dict get $network name]
    file mkdir $out_folder
    set network_path [save [file join $out_folder ${name}_network.v] [network_verilog $network]]
    set block_path [save [file join $out_folder $name.v] [block_verilog $network]]
    set block_counts [count [concat [dict get $network cells] [block_cells $network]]]
    return [dict merge $network [dict create network_path $network_path block_path $block_path \
        block_counts $block_counts]]
}

proc prefix::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh block/prefix.tcl GRAPH OUT_FOLDER"
        exit 2
    }
    if {[catch {write {*}$arguments} network]} {
        puts stderr "prefix.tcl: $network"
        exit 1
    }
    puts "wrote [dict get $network network_path] and [dict get $network block_path]"
    foreach pair [dict get $network inverted_operands] {
        lassign $pair name role
        set node [dict get $network nodes $name]
        puts "inverted $role operand of $name (level [dict get $network levels $name], column [dict get $node column])"
    }
    dict for {cell number} [dict get $network block_counts] {
        puts [format "%-36s %3d" $cell $number]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    prefix::main $argv
}
