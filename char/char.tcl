namespace eval char {
    variable folder [file dirname [file normalize [info script]]]
    variable root [file dirname $folder]
    variable most_devices 300
}

foreach part {corners grid cells plan deck results flipflop} {
    source [file join $char::folder $part.tcl]
}

proc char::program {name} {
    foreach folder [split $::env(PATH) :] {
        set path [file join $folder $name]
        if {$folder ne {} && [file isfile $path] && [file executable $path]} {
            return $path
        }
    }
    error "$name is not on the PATH"
}

proc char::model_library {} {
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    return [file join $kit sky130A libs.tech combined sky130.lib.spice]
}

proc char::models {process} {
    set library [char::model_library]
    if {![file isfile $library]} {
        error "the model library $library is missing"
    }
    return [list ".lib \"$library\" $process"]
}

# The deck wires the instance by the cell table's port order, so the netlist
# must list the same ports in the same order
proc char::check_netlist {path name cell} {
    if {![file isfile $path]} {
        error "the netlist $path is missing (make extract writes it)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase "^\\.subckt\\s+$name\\s+(.*)\$" $text -> ports]} {
        error "$path holds no subcircuit $name"
    }
    set ports [regexp -all -inline {\S+} $ports]
    if {$ports ne [dict get $cell ports]} {
        error "$path gives $name the ports '$ports', the cell table '[dict get $cell ports]'"
    }
    set devices [llength [regexp -all -line -inline -nocase {^[xm]\S*\s} $text]]
    if {$devices > $char::most_devices} {
        error "$path holds $devices devices, more than the $char::most_devices that one deck may take"
    }
    return $devices
}

# RUNNING NGSPICE

# Runs DECK in FOLDER and returns what ngspice printed
proc char::run_ngspice {folder deck} {
    set ngspice [char::program ngspice]
    set folder [file normalize $folder]
    file mkdir $folder

    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "* written by char/char.tcl\nset ngbehavior=hsa\nset num_threads=1"
    close $channel

    set log [file join $folder ngspice.log]
    set status 0
    set here [pwd]
    cd $folder
    try {
        if {[catch {exec env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$folder \
                $ngspice -b deck.sp >& $log} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "ngspice did not run: $message"
            }
            set status [lindex $code 2]
        }
    } finally {
        cd $here
    }

    set channel [open $log]
    set output [read $channel]
    close $channel
    char::check_log $output $status $log
    return $output
}

# ngspice exits 0 after a failed measure or an aborted run, so its printout
# is searched as well as its exit status
proc char::check_log {output status log} {
    set errors [regexp -all -inline -line -nocase {^.*(?:error|failed!|aborted|too small|singular).*$} $output]
    if {$status != 0 || $errors ne {}} {
        set shown [lrange [lmap line $errors {string trim $line}] 0 4]
        error "ngspice failed (exit $status, log: $log): [join $shown {; }]"
    }
}

# CHARACTERISATION

# OPTIONS may give netlists (a folder) and models (deck lines)
proc char::characterise {name corner_name folder {options {}}} {
    variable root
    set cell [cells::lookup $name]
    set corner [corners::lookup $corner_name]
    set netlists [expr {[dict exists $options netlists]
        ? [dict get $options netlists] : [file join $root build extracted]}]
    set netlist [file normalize [file join $netlists $name.spice]]

    file mkdir $folder
    set target [file join $folder $name.tcl]
    file delete $target
    set devices [char::check_netlist $netlist $name $cell]

    if {[dict get $cell outputs] eq {}} {
        if {$devices > 0} {
            error "$name has no logic in the cell table, but $devices devices in $netlist"
        }
        set result [dict create cell $name corner $corner_name \
            vdd [dict get $corner vdd] temp [dict get $corner temp] pins {} leakage {} arcs {}]
    } else {
        set models [expr {[dict exists $options models]
            ? [dict get $options models] : [char::models [dict get $corner process]]}]
        if {[dict get $cell inputs] eq {}} {
            set kind constant
        } elseif {[dict exists $cell ff]} {
            set kind flipflop
        } else {
            set kind combinational
        }
        set deck [deck::$kind $name $corner_name $corner $netlist $models $cell]
        set records [results::parse [char::run_ngspice $folder $deck]]
        set result [results::$kind $name $corner_name $corner $cell $records]
    }

    set channel [open $target.part w]
    puts -nonewline $channel [results::text $result]
    close $channel
    file rename -force $target.part $target
    return $target
}

proc char::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh char/char.tcl CELL CORNER FOLDER"
        exit 2
    }
    lassign $arguments name corner_name folder
    set started [clock milliseconds]
    if {[catch {char::characterise $name $corner_name $folder} message]} {
        puts stderr "char: $name at $corner_name: $message"
        exit 1
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "char: %s at %s written to %s in %.1f s" $name $corner_name $message $seconds]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    char::main $argv
}
