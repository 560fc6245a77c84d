namespace eval checks {
    variable folder [file dirname [file normalize [info script]]]
    variable share 0.05                     ;# tolerance: this share of the reference
    variable floor 0.002                    ;# or this many ns, whichever is larger
}

foreach part {char libread liberty} {
    source [file join $checks::folder $part.tcl]
}

# LIBERTY

# Corner of a Liberty file, from its name
proc checks::corner {path} {
    dict for {corner conditions} $liberty::corners {
        if {[file tail $path] eq "${liberty::library}__[dict get $conditions conditions].lib"} {
            return $corner
        }
    }
    error "[file tail $path] is not the Liberty file of any corner"
}

# Values of the one table NAME in the group TIMING, whose template must give
# the index variables VARIABLES in that order
proc checks::table {library timing name variables what} {
    set tables [libread::groups $timing $name]
    if {[llength $tables] != 1} {
        error "$what: [llength $tables] tables, not 1"
    }
    set table [lindex $tables 0]
    set template [lindex $table 2 0]
    if {[catch {libread::named $library lu_table_template $template} found]} {
        error "$what: no lu_table_template '$template'"
    }
    set given [lmap key {variable_1 variable_2} {libread::attribute $found $key}]
    if {$given ne $variables} {
        error "$what: template '$template' has variables [join $given {, }], not [join $variables {, }]"
    }
    return [libread::table $library $table $what]
}

# Entry of a table at one index point, which must lie on the index
proc checks::entry {table x y what} {
    foreach key {index_1 index_2} value [list $x $y] {
        set at -1
        foreach index [dict get $table $key] k [lsearch -all [dict get $table $key] *] {
            if {abs($index - $value) <= 1e-9} {
                set at $k
            }
        }
        if {$at < 0} {
            error "$what: $value is not on $key ([join [dict get $table $key] {, }])"
        }
        lappend position $at
    }
    lassign $position i j
    return [lindex [dict get $table values] $i $j]
}

# JUDGING

proc checks::tolerance {value} {
    variable share
    variable floor
    return [expr {max($share * abs($value), $floor)}]
}

# 1 where a line of VERDICT, each {what reference figure held}, misses
proc checks::failed {verdict} {
    if {$verdict eq {}} {
        error "no figure was compared"
    }
    foreach line $verdict {
        if {![lindex $line 3]} {
            return 1
        }
    }
    return 0
}

# RUN

# Command-line ARGUMENTS must be as many as the words of USAGE after the
# script's name, or the check stops with status 2
proc checks::arguments {arguments usage} {
    if {[llength $arguments] != [llength $usage] - 2} {
        puts stderr "usage: $usage"
        exit 2
    }
}

# Exit status of a check whose BODY, run in the caller, returns 1 where the
# check fails. An error in BODY is printed on CHANNEL after NAME and fails the
# check.
proc checks::exit_status {name body {channel stderr}} {
    if {[catch {uplevel 1 $body} failed]} {
        puts $channel "$name: $failed"
        return 1
    }
    if {$failed ni {0 1}} {
        puts $channel "$name: the check ended with '$failed', not 0 or 1"
        return 1
    }
    return $failed
}

# ngspice's output on the deck that the command DECK, called in the caller's
# namespace with the netlist's full path added, writes
proc checks::simulate {corner netlist folder deck} {
    if {![file isfile $netlist]} {
        error "the netlist $netlist is missing (make extract writes it)"
    }
    set text [uplevel 1 [list {*}$deck [file normalize $netlist]]]
    if {[catch {char::run_ngspice $folder $text} output]} {
        error "ngspice failed at $corner: $output"
    }
    return $output
}

# Lines of the output that start with TAG, up to the line "TAG done", which
# must come last of them
proc checks::records {text tag} {
    set lines {}
    set done 0
    foreach line [split $text \n] {
        if {![string match "$tag*" $line]} {
            continue
        }
        if {$done} {
            error "ngspice printed after its last record: '$line'"
        }
        if {$line eq "$tag done"} {
            set done 1
            continue
        }
        lappend lines $line
    }
    if {!$done} {
        error "ngspice output ends before its last record"
    }
    return $lines
}
