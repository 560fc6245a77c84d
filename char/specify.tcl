source [file join [file dirname [file normalize [info script]]] libread.tcl]

namespace eval specify {}

# Every delay, setup and hold is the middle entry of its table, row
# floor(N/2) of index_1 and column floor(M/2) of index_2 counted from 0.
proc specify::middle {values} {
    return [expr {[llength $values] / 2}]
}

# VERILOG MODELS

proc specify::read_model {path} {
    if {![file isfile $path]} {
        error "Verilog model $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set what [file tail $path]
    set modules [regexp -all -inline {\mmodule\s+([A-Za-z_][A-Za-z0-9_$]*)} $text]
    if {[llength $modules] != 2} {
        error "$what must hold exactly one module"
    }
    set module [lindex $modules 1]
    if {![regexp {`timescale\s+1\s*ns\s*/} $text]} {
        error "$what has no `timescale of 1ns, the time unit of the Liberty file"
    }
    if {[regexp -line {^\s*specify\M} $text]} {
        error "$what already has a specify block"
    }
    set end [string last endmodule $text]
    if {$end < 0} {
        error "$what has no endmodule"
    }
    set ports {}
    foreach {match direction name} [regexp -all -inline {\m(input|output|inout)\s+(?:(?:reg|wire)\s+)?([A-Za-z_][A-Za-z0-9_]*)} $text] {
        dict set ports $name $direction
    }
    return [dict create module $module text $text end $end ports $ports]
}

# Translates a Liberty boolean expression into a Verilog one over the
# model's inputs. A space between operands is Liberty's AND.
proc specify::expression {expression inputs what} {
    set out {}
    set rest $expression
    set operand_before 0
    while {$rest ne {}} {
        if {[regexp {^\s+} $rest match]} {
            set rest [string range $rest [string length $match] end]
            continue
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*|[01]|\(|!)} $rest match]} {
            if {$operand_before} {
                append out " & "
            }
            if {$match eq "0" || $match eq "1"} {
                append out "1'b$match"
            } elseif {$match eq "(" || $match eq "!"} {
                append out $match
            } else {
                if {$match ni $inputs} {
                    error "$what names '$match', which is no input of the model"
                }
                append out $match
            }
            set operand_before [expr {$match ni {( !}}]
        } elseif {[regexp {^\)} $rest match]} {
            append out $match
            set operand_before 1
        } elseif {[regexp {^[&*|+^]} $rest match]} {
            append out " [string map {* & + |} $match] "
            set operand_before 0
        } else {
            error "$what cannot be written in Verilog: '$expression'"
        }
        set rest [string range $rest [string length $match] end]
    }
    return $out
}

# SPECIFY BLOCK

proc specify::entry {table row column} {
    return [lindex [dict get $table values] $row $column]
}

proc specify::check_grid {grid_name table what} {
    upvar 1 $grid_name grid
    set this [list [dict get $table index_1] [dict get $table index_2]]
    if {$grid eq {}} {
        set grid $this
    } elseif {$this ne $grid} {
        error "$what has another index than the other tables of its cell"
    }
}

# The middle entry of the one GROUP table of TIMING, whose index must match
# the caller's GRID_NAME
proc specify::middle_entry {library timing group grid_name what} {
    upvar 1 $grid_name grid
    set found [libread::groups $timing $group]
    if {[llength $found] != 1} {
        error "$what has [llength $found] $group tables"
    }
    set table [libread::table $library [lindex $found 0] "$what $group"]
    check_grid grid $table "$what $group"
    return [entry $table [middle [dict get $table index_1]] [middle [dict get $table index_2]]]
}

proc specify::block {library cell model} {
    set name [lindex $cell 2 0]
    set ports [dict get $model ports]
    set inputs [dict keys [dict filter $ports value input]]
    set delay_grid {}
    set constraint_grid {}
    set paths {}
    set unconditional {}
    set checks {}

    set data {}
    set ff [libread::groups $cell ff]
    if {[llength $ff] == 1} {
        set data [expression [libread::attribute [lindex $ff 0] next_state] $inputs "$name next_state"]
    }

    foreach pin [libread::groups $cell pin] {
        set pin_name [lindex $pin 2 0]
        if {![dict exists $ports $pin_name]} {
            error "$name pin $pin_name is no port of the Verilog model"
        }

        foreach timing [libread::groups $pin timing] {
            set related [libread::attribute $timing related_pin]
            set type [libread::attribute $timing timing_type combinational]
            set when [libread::attribute $timing when {}]
            set what "$name $related -> $pin_name $type"
            if {![dict exists $ports $related]} {
                error "$what: $related is no port of the Verilog model"
            }
            switch -- $type {
                combinational - rising_edge - falling_edge {
                    set pair {}
                    foreach group {cell_rise cell_fall} {
                        set value [middle_entry $library $timing $group delay_grid $what]
                        if {$value < 0} {
                            error "$what $group has a negative delay ($value) at the chosen entry"
                        }
                        lappend pair $value
                    }
                    set delays "([join $pair {, }])"
                    if {$type eq "combinational"} {
                        # The unconditional path carries the slowest state, and Icarus takes
                        # the least delay of the active paths, so a state's own path wins
                        # where its condition holds. No ifnone, which Yosys cannot read.
                        if {$when ne {}} {
                            set condition [expression $when $inputs "$what when"]
                            lappend paths "if ($condition) ($related => $pin_name) = $delays;"
                        } else {
                            # A non-unate pair has an empty-when arc of each sense. Icarus
                            # ignores polarity (+=> and -=>), and a second path would win in
                            # the states of the other sense, so one path takes the larger
                            # delay of each output edge.
                            set key [list $related $pin_name]
                            if {[dict exists $unconditional $key]} {
                                lassign [dict get $unconditional $key] position other
                                set pair [lmap value $pair before $other {if {$value > $before} {set value} else {set before}}]
                            } else {
                                set position [llength $paths]
                                lappend paths {}
                            }
                            dict set unconditional $key [list $position $pair]
                            lset paths $position "($related => $pin_name) = ([join $pair {, }]);"
                        }
                    } else {
                        if {$when ne {}} {
                            error "$what: a conditional edge arc is not written"
                        }
                        if {$data eq {}} {
                            error "$what: an edge arc needs the next_state of an ff group"
                        }
                        set edge [expr {$type eq "rising_edge" ? "posedge" : "negedge"}]
                        lappend paths "($edge $related => ($pin_name : $data)) = $delays;"
                    }
                }
                setup_rising - setup_falling - hold_rising - hold_falling {
                    if {$when ne {}} {
                        error "$what: a conditional constraint is not written"
                    }
                    set reference [expr {[string match *_rising $type] ? "posedge" : "negedge"}]
                    foreach group {rise_constraint fall_constraint} edge {posedge negedge} {
                        set value [middle_entry $library $timing $group constraint_grid $what]
                        if {[string match setup_* $type]} {
                            lappend checks "\$setup($edge $pin_name, $reference $related, $value);"
                        } else {
                            lappend checks "\$hold($reference $related, $edge $pin_name, $value);"
                        }
                    }
                }
                default {
                    error "$what: timing type $type is not written"
                }
            }
        }
    }

    if {$paths eq {} && $checks eq {}} {
        return {}
    }
    set lines {}
    if {$delay_grid ne {}} {
        lassign $delay_grid index_1 index_2
        set row [middle $index_1]
        set column [middle $index_2]
        lappend lines "    // Path delays: Liberty entries at [lindex $index_1 $row] ns input transition\
            (index_1 entry [expr {$row + 1}] of [llength $index_1])"
        lappend lines "    // and [lindex $index_2 $column] pF load (index_2 entry [expr {$column + 1}] of [llength $index_2])"
    }
    if {$constraint_grid ne {}} {
        lassign $constraint_grid index_1 index_2
        set row [middle $index_1]
        set column [middle $index_2]
        lappend lines "    // Setup and hold: entries at [lindex $index_1 $row] ns clock transition\
            (index_1 entry [expr {$row + 1}] of [llength $index_1])"
        lappend lines "    // and [lindex $index_2 $column] ns data transition (index_2 entry [expr {$column + 1}] of [llength $index_2])"
    }
    lappend lines "    specify"
    foreach line [concat $paths $checks] {
        lappend lines "        $line"
    }
    lappend lines "    endspecify"
    return [join $lines \n]
}

# Writes OUT_FOLDER/CELL.v for every model, with the specify block of its
# cell in the Liberty file LIB.
proc specify::write {lib out_folder models} {
    set library [libread::read $lib]
    if {[libread::attribute $library time_unit] ne "1ns"} {
        error "[file tail $lib] has time_unit [libread::attribute $library time_unit], expected 1ns"
    }
    if {$models eq {}} {
        error "no Verilog model given"
    }
    set written {}
    set outputs {}
    foreach path $models {
        set model [read_model $path]
        set module [dict get $model module]
        if {$module in $written} {
            error "two models of $module"
        }
        lappend written $module
        if {[catch {libread::named $library cell $module} cell]} {
            error "$module is not a cell of [file tail $lib]"
        }
        set block [block $library $cell $model]
        set text [dict get $model text]
        set end [dict get $model end]
        if {$block ne {}} {
            set text [string cat [string range $text 0 [expr {$end - 1}]] $block \n [string range $text $end end]]
        }
        dict set outputs $module "// Written by char/specify.tcl from [file tail $lib]\n$text"
    }

    file mkdir $out_folder
    dict for {module text} $outputs {
        set path [file join $out_folder $module.v]
        set channel [open $path.[pid].part w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $path.[pid].part $path
    }
    return [lmap module $written {file join $out_folder $module.v}]
}

proc specify::main {arguments} {
    if {[llength $arguments] < 3} {
        puts stderr "usage: tclsh char/specify.tcl LIB.lib OUT_FOLDER CELL_VERILOG ..."
        exit 2
    }
    set models [lassign $arguments lib out_folder]
    if {[catch {write $lib $out_folder $models} message]} {
        puts stderr "specify.tcl: $message"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    specify::main $argv
}
