namespace eval compare {
    variable header_keys {design corner liberty activity}
    variable sections {units clocks {worst setup slack} core masters {dangling drivers} annotation power}
    variable table_corners {tt ss}
    variable corner_liberty {tt tt_025C_1v80 ss ss_100C_1v60}
    variable power_groups {Sequential Combinational Clock Macro Pad}
    variable power_tolerance 1e-5  ;# relative, for six-digit rounding of each column
    variable number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
}

# REPORT FILE

proc compare::read_report {path} {
    if {![file isfile $path]} {
        error "report $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [parse $text [file tail $path]]
}

proc compare::parse {text what} {
    variable header_keys
    variable sections

    set header {}
    set found {}
    set section {}
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$ended && [string trim $line] ne {}} {
            error "$what line $number: text after the end marker"
        }
        if {[string match "#*" $line]} {
            continue
        }
        if {[regexp {^== (.+)$} $line -> name]} {
            if {$name eq "end"} {
                set ended 1
                continue
            }
            if {$name ni $sections} {
                error "$what line $number: unknown section '$name'"
            }
            if {[dict exists $found $name]} {
                error "$what line $number: section '$name' appears twice"
            }
            dict set found $name {}
            set section $name
            continue
        }
        if {$section eq {}} {
            if {[string trim $line] eq {}} {
                continue
            }
            if {![regexp {^(\S+) (\S+)$} $line -> key value] || $key ni $header_keys} {
                error "$what line $number: unparsed header line '$line'"
            }
            if {[dict exists $header $key]} {
                error "$what line $number: '$key' is given twice"
            }
            dict set header $key $value
            continue
        }
        if {[string trim $line] ne {}} {
            dict lappend found $section $line
        }
    }

    if {!$ended} {
        error "$what: no end marker, the report is incomplete"
    }
    foreach key $header_keys {
        if {![dict exists $header $key]} {
            error "$what: header '$key' is missing"
        }
    }
    foreach name $sections {
        if {![dict exists $found $name]} {
            error "$what: section '$name' is missing"
        }
    }

    set activity [dict get $header activity]
    if {![string is double -strict $activity] || $activity <= 0} {
        error "$what: activity '$activity' is not a positive number"
    }
    set result $header
    dict set result units [units [dict get $found units] $what]
    dict set result period [clock_period [dict get $found clocks] $what]
    dict set result slack [worst_slack [dict get $found {worst setup slack}] $what]
    dict set result core_area [core_area [dict get $found core] $what]
    set result [dict merge $result [cells [dict get $found masters] $what]]
    annotation [dict get $found annotation] [dict get $found {dangling drivers}] $what
    dict set result power [total_power [dict get $found power] $what]

    if {[dict get $result cell_area] > [dict get $result core_area]} {
        error "$what: [dict get $result cell_area] um2 of cells exceed the [dict get $result core_area] um2 core"
    }
    dict set result least_period [expr {[dict get $result period] - [dict get $result slack]}]
    if {[dict get $result least_period] <= 0} {
        error "$what: least clock period [dict get $result least_period] ns is not positive"
    }
    # pJ, from W times ns
    dict set result energy [expr {[dict get $result power] * [dict get $result period] * 1e3}]
    return $result
}

# SECTIONS

proc compare::units {lines what} {
    set units {}
    foreach line $lines {
        if {![regexp {^\s*(\w+) 1(\w+)$} $line -> quantity unit]} {
            error "$what: unparsed unit line '$line'"
        }
        dict set units $quantity $unit
    }
    foreach {quantity unit} {time ns distance um} {
        if {![dict exists $units $quantity] || [dict get $units $quantity] ne $unit} {
            error "$what: $quantity must be in $unit"
        }
    }
    return $units
}

proc compare::clock_period {lines what} {
    variable number
    if {[llength $lines] != 1} {
        error "$what: expected one clock, found [llength $lines]"
    }
    set line [lindex $lines 0]
    if {![regexp "^(\\S+) ($number)\$" $line -> name period]} {
        error "$what: unparsed clock line '$line'"
    }
    if {$period <= 0} {
        error "$what: clock $name has period $period"
    }
    return $period
}

proc compare::worst_slack {lines what} {
    variable number
    if {[llength $lines] != 1} {
        error "$what: expected one worst slack line, found [llength $lines]"
    }
    set line [lindex $lines 0]
    if {![regexp "^worst slack max ($number)\$" $line -> slack]} {
        error "$what: unparsed worst slack line '$line'"
    }
    return $slack
}

proc compare::core_area {lines what} {
    variable number
    if {[llength $lines] != 1 || ![regexp "^($number) ($number)\$" [lindex $lines 0] -> width height]} {
        error "$what: unparsed core size '[join $lines {; }]'"
    }
    if {$width <= 0 || $height <= 0} {
        error "$what: core is $width by $height um"
    }
    return [expr {$width * $height}]
}

# A cell is counted when its master has a signal pin, which leaves out fill,
# taps and decaps in both libraries
proc compare::cells {lines what} {
    variable number
    set seen {}
    set count 0
    set area 0.0
    foreach line $lines {
        if {![regexp "^(\\S+) ($number) ($number) (\\d+) (\[01\]) (\\d+)\$" $line -> name width height signals modelled instances]} {
            error "$what: unparsed master line '$line'"
        }
        if {$name in $seen} {
            error "$what: master $name is listed twice"
        }
        lappend seen $name
        if {$width <= 0 || $height <= 0 || $instances < 1} {
            error "$what: master $name has size $width by $height and $instances instances"
        }
        if {$signals == 0} {
            continue
        }
        if {!$modelled} {
            error "$what: $name has no Liberty cell"
        }
        incr count $instances
        set area [expr {$area + $width * $height * $instances}]
    }
    if {$count == 0} {
        error "$what: no cell with a signal pin"
    }
    return [list cells $count cell_area $area]
}

# Every unannotated driver must drive nothing, and no driver may be partly
# annotated
proc compare::annotation {lines dangling what} {
    set free {}
    foreach line $dangling {
        if {[llength $line] != 1} {
            error "$what: unparsed dangling driver '$line'"
        }
        lappend free [string map {\\ {}} [string trim $line]]
    }

    set index 0
    set listed {}
    foreach kind {unannotated {partially unannotated}} {
        set line [lindex $lines $index]
        if {![regexp "^Found (\\d+) $kind drivers\\.\$" $line -> found]} {
            error "$what: unparsed annotation line '$line'"
        }
        incr index
        set pins [lrange $lines $index [expr {$index + $found - 1}]]
        foreach pin $pins {
            if {![regexp {^ (\S+)$} $pin -> name]} {
                error "$what: $found $kind drivers announced, '$pin' is not one"
            }
            dict lappend listed $kind [string map {\\ {}} $name]
        }
        if {[llength $pins] != $found} {
            error "$what: $found $kind drivers announced, [llength $pins] listed"
        }
        incr index $found
    }
    if {$index != [llength $lines]} {
        error "$what: unparsed annotation line '[lindex $lines $index]'"
    }

    if {[dict exists $listed {partially unannotated}]} {
        error "$what: [lindex [dict get $listed {partially unannotated}] 0] is partially annotated"
    }
    if {[dict exists $listed unannotated]} {
        foreach pin [dict get $listed unannotated] {
            if {$pin ni $free} {
                error "$what: $pin drives a load and has no parasitics"
            }
        }
    }
}

proc compare::total_power {lines what} {
    variable number
    variable power_groups
    variable power_tolerance

    set row "($number) +($number) +($number) +($number)"
    set percent {[0-9.]+%}
    set total {}
    set watts 0
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^Power +Power +Power +Power \(Watts\)$} $line]} {
            incr watts
            continue
        }
        if {[regexp {^Group +Internal +Switching +Leakage +Total$} $line]
            || [regexp {^-+$} $line]
            || [regexp "^$percent +$percent +$percent\$" $line]} {
            continue
        }
        if {[regexp "^(\\w+) +$row +$percent\$" $line -> group internal switching leakage sum]} {
            if {$group eq "Total"} {
                if {$total ne {}} {
                    error "$what: two Total lines in the power report"
                }
                set total [list $internal $switching $leakage $sum]
                continue
            }
            if {$group in $power_groups} {
                continue
            }
        }
        error "$what: unparsed power line '$line'"
    }
    if {$watts != 1} {
        error "$what: the power report does not give its unit as Watts once"
    }
    if {$total eq {}} {
        error "$what: the power report has no Total line"
    }
    lassign $total internal switching leakage sum
    if {$sum <= 0} {
        error "$what: total power is $sum W"
    }
    if {abs($internal + $switching + $leakage - $sum) > $power_tolerance * $sum} {
        error "$what: total power $sum W is not the sum of its parts"
    }
    return $sum
}

# TABLE

proc compare::table {reports} {
    variable table_corners
    variable corner_liberty

    if {$reports eq {}} {
        error "no report to tabulate"
    }
    set designs {}
    set activity [dict get [lindex $reports 0] activity]
    foreach report $reports {
        set design [dict get $report design]
        set corner [dict get $report corner]
        if {$corner ni $table_corners} {
            error "$design: corner $corner is not one of $table_corners"
        }
        if {![string match "*__[dict get $corner_liberty $corner].lib" [dict get $report liberty]]} {
            error "$design: [dict get $report liberty] is not the Liberty file of corner $corner"
        }
        if {[dict exists $designs $design $corner]} {
            error "$design: corner $corner is given twice"
        }
        if {[dict get $report activity] != $activity} {
            error "$design at $corner: activity [dict get $report activity] differs from $activity"
        }
        dict set designs $design $corner $report
    }

    set heading "| design | library |"
    foreach quantity {"least clock period" "energy per addition"} {
        foreach corner $table_corners {
            append heading " $quantity, $corner |"
        }
    }
    append heading " standard-cell area | core area | cells |"
    set lines [list $heading "|[string repeat ---| [expr {2 * [llength $table_corners] + 5}]]"]
    dict for {design by_corner} $designs {
        foreach corner $table_corners {
            if {![dict exists $by_corner $corner]} {
                error "$design: no report at $corner"
            }
        }
        set first [dict get $by_corner [lindex $table_corners 0]]
        foreach corner [lrange $table_corners 1 end] {
            foreach key {cells cell_area core_area} {
                if {[dict get $by_corner $corner $key] != [dict get $first $key]} {
                    error "$design: $key differs between corners"
                }
            }
        }
        set periods {}
        set energies {}
        foreach corner $table_corners {
            lappend periods [format "%.3f ns" [dict get $by_corner $corner least_period]]
            lappend energies [format "%.2f pJ" [dict get $by_corner $corner energy]]
        }
        set library [regsub {__.*$} [dict get $first liberty] {}]
        lappend lines [format "| %s | %s | %s | %s | %.1f um2 | %.1f um2 | %d |" \
            $design $library [join $periods { | }] [join $energies { | }] \
            [dict get $first cell_area] [dict get $first core_area] [dict get $first cells]]
    }
    return [join $lines \n]
}

proc compare::main {arguments} {
    if {[llength $arguments] < 2} {
        puts stderr "usage: tclsh block/compare_table.tcl OUTPUT REPORT..."
        exit 1
    }
    set reports {}
    foreach path [lrange $arguments 1 end] {
        lappend reports [read_report $path]
    }
    set text "<!-- Written by block/compare_table.tcl at activity [dict get [lindex $reports 0] activity] -->\n[table $reports]\n"
    set channel [open [lindex $arguments 0] w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} message]} {
        puts stderr "compare_table.tcl: $message"
        exit 1
    }
}
