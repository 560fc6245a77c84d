namespace eval simulate {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable library sky130_bl_sc_t16
    variable samples 4096
    variable seed 1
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

# MODELS

proc simulate::cell_types {netlists} {
    variable library
    set types {}
    foreach path $netlists {
        # Instance names may be escaped identifiers, as the flow writes them
        foreach {match type} [regexp -all -line -inline "^\\s*(${library}__\\w+)\\s+\\S+\\s*\\(" [text $path]] {
            dict set types $type 1
        }
    }
    return [lsort [dict keys $types]]
}

proc simulate::models {types} {
    variable root
    set files {}
    foreach type $types {
        set found [glob -nocomplain -directory [file join $root cells] */$type.v]
        if {[llength $found] != 1} {
            error "[expr {$found eq {} ? "no model" : "more than one model"}] for $type in cells/"
        }
        lappend files {*}$found
    }
    return $files
}

proc simulate::header {path} {
    set text [text $path]
    if {![regexp {\mmodule\s+([A-Za-z_][A-Za-z0-9_]*)\s*\(} $text -> module]} {
        error "[file tail $path] holds no module"
    }
    if {![regexp {\minput\s+\[([0-9]+):0\]\s+g\M} $text -> top]} {
        error "[file tail $path] has no input g\[N:0\]"
    }
    return [dict create module $module width [expr {$top + 1}] carry [regexp {\minput\s+cin\M} $text]]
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
    set reference [file join $root block prefix_reference.v]
    set command [list $iverilog -g2005 -DUSE_POWER_PINS {*}$defines -s testbench -o $program \
        $testbench $reference {*}$sources]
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
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option '$name'"
        }
        dict set options $name $value
    }
    return $options
}

# Runs TESTBENCH (a file of block/) on NETLISTS and the models of their cells
# in the -folder of ARGUMENTS, or build/block/sim/FOLDER, and fails unless
# EXPECTED vectors ran without a mismatch
proc simulate::check {module folder testbench defines netlists expected arguments} {
    variable root
    set options [options $arguments]
    set models [models [cell_types $netlists]]
    if {[dict get $options -folder] ne {}} {
        set folder [dict get $options -folder]
    } else {
        set folder [file join $root build block sim $folder]
    }
    set result [run $folder [file join $root block $testbench] $defines [concat $netlists $models]]
    judge $module $result $expected
    return [dict merge $result [dict create module $module]]
}

# Every input vector of a prefix network, carry-in included
proc simulate::network {netlist args} {
    set header [header $netlist]
    set module [dict get $header module]
    set width [dict get $header width]
    set carry [dict get $header carry]
    if {![regexp -line "^\\s*// inverted outputs ${width}'b(\[01\]{$width}) " [text $netlist] -> mask]} {
        error "[file tail $netlist] states no $width-bit mask of inverted outputs"
    }
    set defines [list -DDUT=$module -DWIDTH=$width -DINVERTED=${width}'b$mask]
    if {$carry} {
        lappend defines -DCARRY
    }
    return [check $module $module prefix_testbench.v $defines [list $netlist] \
        [expr {1 << (2 * $width + $carry)}] $args]
}

# A fixed-seed sample of vectors through the registered block
proc simulate::block {block_netlist network_netlist args} {
    variable samples
    variable seed
    set header [header $block_netlist]
    set module [dict get $header module]
    set defines [list -DDUT=$module -DWIDTH=[dict get $header width] -DSAMPLES=$samples -DSEED=$seed]
    return [check $module $module block_testbench.v $defines \
        [list $block_netlist $network_netlist] $samples $args]
}

# Every vector through a routed netlist of the registered block, which the
# flow writes flat, without power pins and without the generator's header,
# so the module and width are given
proc simulate::routed {netlist module width args} {
    if {![string is integer -strict $width] || $width < 2 || $width > 8} {
        error "width '$width' must be a whole number from 2 to 8 for every vector to run"
    }
    set count [expr {1 << (2 * $width)}]
    set defines [list -DDUT=$module -DWIDTH=$width -DSAMPLES=$count -DSEED=1 -DEXHAUSTIVE -DNO_BLOCK_POWER]
    return [check $module routed_$module block_testbench.v $defines [list $netlist] $count $args]
}

proc simulate::main {arguments} {
    switch -- "[lindex $arguments 0] [llength $arguments]" {
        "network 2" - "block 3" - "routed 4" {
        }
        default {
            puts stderr "usage: tclsh block/simulate.tcl network NETLIST | block BLOCK NETWORK | routed NETLIST MODULE WIDTH"
            exit 2
        }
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
