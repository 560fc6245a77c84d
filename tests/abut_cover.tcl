namespace eval abut {
    variable most_cells 15
}

# The cells list of a configuration file, which must stand on one line
proc abut::cells {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [regexp -all -inline -line {^cells\s*=.*$} $text]
    if {[llength $lines] != 1} {
        error "$path has [llength $lines] cells lines, not one"
    }
    if {![regexp {^cells\s*=\s*\[(.*)\]\s*$} [lindex $lines 0] -> body]} {
        error "$path: cells is not a one-line list"
    }
    set cells {}
    foreach item [split $body ,] {
        set item [string trim $item]
        if {![regexp {^"([A-Za-z0-9_]+)"$} $item -> name]} {
            error "$path: '$item' is not a quoted cell name"
        }
        lappend cells $name
    }
    if {$cells eq {}} {
        error "$path lists no cell"
    }
    return $cells
}

# Every pair of the library's cells, each with itself too, must meet in at
# least one configuration of at most most_cells cells. Returns the number of
# pairs covered.
proc abut::check {library configurations} {
    variable most_cells
    set all [abut::cells $library]
    set groups {}
    foreach path $configurations {
        set cells [abut::cells $path]
        if {[llength $cells] > $most_cells} {
            error "$path lists [llength $cells] cells, more than $most_cells"
        }
        foreach cell $cells {
            if {$cell ni $all} {
                error "$path lists $cell, which is not a cell of $library"
            }
        }
        lappend groups $cells
    }
    set pairs 0
    foreach first $all {
        foreach second [lrange $all [lsearch -exact $all $first] end] {
            set met 0
            foreach cells $groups {
                if {$first in $cells && $second in $cells} {
                    set met 1
                    break
                }
            }
            if {!$met} {
                error "$first and $second meet in no configuration"
            }
            incr pairs
        }
    }
    return $pairs
}
