namespace eval simulate {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable library sky130_bl_sc_t16
    variable kit sky130_fd_sc_hd
    variable most_width 8
}

proc simulate::text {path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc simulate::find_program {name} {
    set path [auto_execok $name]
    if {$path eq {}} {
        error "$name is not on the PATH, so the simulation cannot run"
    }
    return [lindex $path 0]
}

# PORTS

# Modules of a generated netlist and their ports, from the port lists that
# block/prefix.tcl writes
proc simulate::modules {path} {
    set modules {}
    foreach {match name header} [regexp -all -inline {\mmodule\s+([A-Za-z_]\w*)\s*\(([^;]*)\);} [text $path]] {
        set ports {}
        foreach {match direction top port} [regexp -all -inline {\m(input|output|inout)\s+(?:(?:reg|wire)\s+)?(?:\[([0-9]+):0\]\s+)?([A-Za-z_]\w*)} $header] {
            dict set ports $port [dict create direction $direction width [expr {$top eq {} ? 1 : $top + 1}]]
        }
        dict set modules $name $ports
    }
    if {$modules eq {}} {
        error "[file tail $path] holds no module"
    }
    return $modules
}

proc simulate::has {ports port direction} {
    return [expr {[dict exists $ports $port] && [dict get $ports $port direction] eq $direction}]
}

# The one adder module of NETLISTS with a clock (the registered block) or
# without one (the network), with its width and the polarity of its sums and
# carries
proc simulate::adder {netlists clocked} {
    set found {}
    foreach path $netlists {
        dict for {name ports} [modules $path] {
            if {[has $ports clk input] == $clocked} {
                lappend found $name $ports [file tail $path]
            }
        }
    }
    set what [expr {$clocked ? "registered module (with clk)" : "network module (without clk)"}]
    if {[llength $found] != 3} {
        error "[expr {$found eq {} ? "no" : "more than one"}] $what in [join [lmap path $netlists {file tail $path}] {, }]"
    }
    lassign $found module ports file

    foreach port {a b} {
        if {![has $ports $port input]} {
            error "$file: $module has no input $port"
        }
    }
    if {[has $ports sum output]} {
        set sum sum
    } elseif {!$clocked && [has $ports sum_n output]} {
        set sum sum_n
    } else {
        error "$file: $module has no output [expr {$clocked ? "sum" : "sum or sum_n"}]"
    }
    set width [dict get $ports a width]
    if {[dict get $ports b width] != $width || [dict get $ports $sum width] != $width} {
        error "$file: $module does not have a, b and $sum of one width"
    }
    set carry_port [expr {$clocked ? "cin" : "cin_n"}]
    set carry [has $ports $carry_port input]
    if {[has $ports cout output]} {
        set cout_inverted 0
    } elseif {!$clocked && [has $ports cout_n output]} {
        set cout_inverted 1
    } else {
        error "$file: $module has no output [expr {$clocked ? "cout" : "cout or cout_n"}]"
    }
    if {![has $ports VDD inout] || ![has $ports VSS inout]} {
        error "$file: $module has no power ports"
    }
    return [dict create module $module width $width carry $carry sum_inverted [expr {$sum eq "sum_n"}] \
        cout_inverted $cout_inverted]
}

# Every input vector, so the width is bounded
proc simulate::vector_count {width carry} {
    variable most_width
    if {![string is integer -strict $width] || $width < 2 || $width > $most_width} {
        error "width '$width' must be a whole number from 2 to $most_width for every vector to run"
    }
    return [expr {1 << (2 * $width + $carry)}]
}

# MODELS

proc simulate::cell_types {netlists} {
    variable library
    variable kit
    set types {}
    foreach path $netlists {
        # Instance names may be escaped identifiers, as the flow writes them
        foreach {match type} [regexp -all -line -inline "^\\s*((?:${library}|${kit})__\\w+)\\s+\\S+\\s*\\(" [text $path]] {
            dict set types $type 1
        }
    }
    return [lsort [dict keys $types]]
}

proc simulate::kit_folder {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the models of $kit cannot be found"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref $kit verilog]
}

# Our models from cells/ and, for the kit's cells, the kit's own functional
# models. Those need FUNCTIONAL, and UNIT_DELAY for their flops.
proc simulate::models {types} {
    variable root
    variable kit
    set files {}
    set defines {}
    set kit_types {}
    foreach type $types {
        if {[string match ${kit}__* $type]} {
            lappend kit_types $type
            continue
        }
        set found [glob -nocomplain -directory [file join $root cells] */$type.v]
        if {[llength $found] != 1} {
            error "[expr {$found eq {} ? "no model" : "more than one model"}] for $type in cells/"
        }
        lappend files {*}$found
    }
    if {$kit_types ne {}} {
        set folder [kit_folder]
        set library [file join $folder $kit.v]
        set text [text $library]
        foreach type $kit_types {
            if {![regexp "\\mmodule\\s+$type\\s*\\(" $text]} {
                error "no model for $type in [file tail $library]"
            }
        }
        lappend files [file join $folder primitives.v] $library
        set defines {-DFUNCTIONAL -DUNIT_DELAY=#1}
    }
    return [dict create files $files defines $defines]
}

# RUN

# Compiles and runs one testbench in FOLDER and returns the vectors and
# mismatches that it printed. Any iverilog message fails the run.
proc simulate::run {folder testbench defines sources} {
    variable root
    set iverilog [find_program iverilog]
    set vvp [find_program vvp]

    file delete -force $folder
    file mkdir $folder
    set program [file join $folder testbench.vvp]
    set reference [file join $root block adder_reference.v]
    set command [list $iverilog -g2005 {*}$defines -s testbench -o $program $testbench $reference {*}$sources]
    if {[catch {exec {*}$command 2>@1} output] || [string trim $output] ne {}} {
        error "iverilog: [string trim $output]"
    }

    if {[catch {exec $vvp -n $program 2>@1} output]} {
        error "vvp: [string trim $output]"
    }
    set results [regexp -all -line -inline {^VECTORS ([0-9]+) MISMATCHES ([0-9]+)$} $output]
    if {[llength $results] != 3} {
        error "the testbench printed no single result line: [string trim $output]"
    }
    lassign $results - vectors mismatches
    set first [lindex [regexp -all -line -inline {^MISMATCH .*$} $output] 0]
    return [dict create vectors $vectors mismatches $mismatches first $first]
}

proc simulate::judge {module result expected} {
    set vectors [dict get $result vectors]
    set mismatches [dict get $result mismatches]
    if {$vectors != $expected} {
        error "$module: $vectors vectors ran, expected $expected"
    }
    if {$mismatches > 0} {
        error "$module: $mismatches of $vectors vectors mismatch ([dict get $result first])"
    }
}

proc simulate::options {arguments} {
    set options [dict create -folder {}]
    if {[llength $arguments] % 2} {
        error "option '[lindex $arguments end]' has no value"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option '$name'"
        }
        dict set options $name $value
    }
    return $options
}

# Runs TESTBENCH (a file of block/) on NETLISTS and the models of their cells
# in the -folder of OPTIONS, or build/block/sim/FOLDER, and fails unless
# EXPECTED vectors ran without a mismatch
proc simulate::check {module folder testbench defines netlists expected options} {
    variable root
    set models [models [cell_types $netlists]]
    if {[dict get $options -folder] ne {}} {
        set folder [dict get $options -folder]
    } else {
        set folder [file join $root build block sim $folder]
    }
    set result [run $folder [file join $root block $testbench] \
        [concat $defines [dict get $models defines]] [concat $netlists [dict get $models files]]]
    judge $module $result $expected
    return [dict merge $result [dict create module $module]]
}

proc simulate::defines {adder} {
    set defines [list -DUSE_POWER_PINS -DDUT=[dict get $adder module] -DWIDTH=[dict get $adder width]]
    if {[dict get $adder carry]} {
        lappend defines -DCARRY
    }
    if {[dict get $adder sum_inverted]} {
        lappend defines -DSUM_INVERTED
    }
    if {[dict get $adder cout_inverted]} {
        lappend defines -DCOUT_INVERTED
    }
    return $defines
}

# Splits the trailing options from the netlists
proc simulate::split_options {arguments} {
    set first [lsearch -glob $arguments -*]
    if {$first < 0} {
        return [list $arguments [options {}]]
    }
    return [list [lrange $arguments 0 $first-1] [options [lrange $arguments $first end]]]
}

# Every input vector through the adder network of a generated netlist
proc simulate::network {args} {
    lassign [split_options $args] netlists options
    set adder [adder $netlists 0]
    set module [dict get $adder module]
    set count [vector_count [dict get $adder width] [dict get $adder carry]]
    return [check $module $module network_testbench.v [defines $adder] $netlists $count $options]
}

# Every input vector through the registered block of generated netlists on a
# running clock
proc simulate::block {args} {
    lassign [split_options $args] netlists options
    set adder [adder $netlists 1]
    set module [dict get $adder module]
    set count [vector_count [dict get $adder width] [dict get $adder carry]]
    return [check $module $module block_testbench.v [defines $adder] $netlists $count $options]
}

# Every input vector through a routed netlist of the registered block, which
# the flow writes flat, without power pins and without the generator's port
# list, so the module and width are given and the carry-in is taken as a
# port
proc simulate::routed {netlist module width args} {
    set count [vector_count $width 1]
    set defines [list -DDUT=$module -DWIDTH=$width -DCARRY]
    return [check $module routed_$module block_testbench.v $defines [list $netlist] $count [options $args]]
}

proc simulate::main {arguments} {
    set command [lindex $arguments 0]
    set count [llength $arguments]
    if {!($command in {network block} && $count >= 2) && !($command eq "routed" && $count >= 4)} {
        puts stderr "usage: tclsh block/simulate.tcl network NETLIST... | block NETLIST... | routed NETLIST MODULE WIDTH, each with an optional -folder FOLDER"
        exit 2
    }
    if {[catch {{*}$arguments} result]} {
        puts stderr "simulate.tcl: $result"
        exit 1
    }
    puts "[dict get $result module]: [dict get $result vectors] vectors, [dict get $result mismatches] mismatches"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    simulate::main $argv
}
