namespace eval balance {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable prefix sky130_bl_sc_t16__
    variable cells {inv_1 inv_2 inv_4 buf_4 buf_8 gray_aoi_2 gray_oai_2 black_aoi_2 black_oai_2 pg_2 xor2_2 xnor2_2 dff_tspc_2}
    variable writer study/balance.tcl
}

source [file join $balance::root study common.tcl]

proc balance::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
    return $path
}

proc balance::check_cell {cell} {
    variable cells
    if {$cell ni $cells} {
        error "no FO4 bench for '$cell' (benches: [join $cells {, }])"
    }
}

# Every FO4 bench must have its place in the report, and every listed cell
# its bench
proc balance::check_benches {folder cells} {
    set found [lmap path [glob -nocomplain -directory $folder fo4_*.sp] {
        string range [file rootname [file tail $path]] 4 end
    }]
    foreach cell [lsort $found] {
        if {$cell ni $cells} {
            error "[file join $folder fo4_$cell.sp] is not in the bench list"
        }
    }
    foreach cell $cells {
        if {$cell ni $found} {
            error "[file join $folder fo4_$cell.sp] is missing"
        }
    }
}

# DECK

# The benches hold neither models, cells nor a supply value, so the deck adds
# them between the title line and the bench's own body
proc balance::deck {bench_text corner_name netlists models} {
    set corner [corners::lookup $corner_name]
    set lines [split $bench_text \n]
    set title [lindex $lines 0]
    if {![string match {\**} $title]} {
        error "the bench has no title line"
    }
    set body [lrange $lines 1 end]

    set defined {}
    set used {}
    foreach line $body {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            lappend defined [string tolower $name]
        }
        if {[regexp -nocase {^x\S*\s} $line]} {
            set words [lmap word [regexp -all -inline {\S+} $line] {
                if {[string first = $word] >= 0} continue
                set word
            }]
            set name [lindex $words end]
            if {[llength $words] < 2} {
                error "instance line '$line' names no subcircuit"
            }
            if {$name ni $used} {
                lappend used $name
            }
        }
    }
    if {$used eq {}} {
        error "the bench instantiates no cell"
    }

    set includes {}
    foreach name $used {
        if {[string tolower $name] in $defined} continue
        set path [file normalize [file join $netlists $name.spice]]
        if {![file isfile $path]} {
            error "the netlist $path is missing (make extract writes it)"
        }
        if {![regexp -line -nocase "^\\.subckt\\s+[string map {. \\.} $name]\\s" [study::read $path]]} {
            error "$path holds no subcircuit $name"
        }
        lappend includes ".include \"$path\""
    }

    return [join [list $title {*}$models {*}$includes \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        {*}$body] \n]
}

# PRINTOUT

# A single-arc bench prints bare rise_ps and fall_ps lines, which are filed
# under DEFAULT_ARC
proc balance::parse_printout {output {default_arc {}}} {
    set edges {}
    set skew_printed {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^skew_pct\s*=\s*(.*)$} $line -> value]} {
            if {![results::is_number $value]} {
                error "skew_pct is '$value', not a number"
            }
            if {$skew_printed ne {}} {
                error "skew_pct is printed twice"
            }
            set skew_printed $value
            continue
        }
        if {![regexp {^(\w+)_ps\s*=\s*(.*)$} $line -> name value]} continue
        if {$name in {rise fall}} {
            if {$default_arc eq {}} {
                error "'$line' names no arc"
            }
            set arc $default_arc
            set edge $name
        } elseif {![regexp {^(\w+)_(rise|fall)$} $name -> arc edge]} {
            error "'$line' names no edge"
        }
        if {![results::is_number $value]} {
            error "$arc $edge delay is '$value', not a number"
        }
        if {$value <= 0} {
            error "$arc $edge delay is $value ps"
        }
        if {[dict exists $edges $arc $edge]} {
            error "$arc $edge delay is printed twice"
        }
        dict set edges $arc $edge $value
    }

    if {$edges eq {}} {
        error "the printout holds no arc delay"
    }
    if {$default_arc ne {} && [dict exists $edges $default_arc] && [dict size $edges] > 1} {
        error "the printout mixes bare and named arcs"
    }
    set arcs {}
    dict for {arc found} $edges {
        foreach edge {rise fall} {
            if {![dict exists $found $edge]} {
                error "arc $arc has no $edge delay"
            }
        }
        dict set arcs $arc [dict create rise [dict get $found rise] fall [dict get $found fall]]
    }

    # the bench's own skew_pct must agree with ours
    if {$skew_printed eq {}} {
        error "the printout holds no skew_pct"
    }
    set worst [lindex [worst $arcs] 1]
    if {abs($worst - $skew_printed) > 0.01 + 1e-4 * $worst} {
        error "the bench printed skew_pct = $skew_printed, the arcs give [format %.3f $worst]"
    }
    return $arcs
}

# SKEW

proc balance::skew {rise fall} {
    if {![results::is_number $rise] || ![results::is_number $fall] || $rise <= 0 || $fall <= 0} {
        error "delays '$rise' and '$fall' give no skew"
    }
    return [expr {100.0 * abs($rise - $fall) / min($rise, $fall)}]
}

# Returns the arc of greatest skew and its skew, the first one on a tie
proc balance::worst {arcs} {
    set worst_arc {}
    set worst_skew -1
    dict for {arc delays} $arcs {
        set value [skew [dict get $delays rise] [dict get $delays fall]]
        if {$value > $worst_skew} {
            set worst_arc $arc
            set worst_skew $value
        }
    }
    if {$worst_arc eq {}} {
        error "no arc to judge"
    }
    return [list $worst_arc $worst_skew]
}

proc balance::misses {skew limit} {
    return [expr {$skew > $limit}]
}

# LIMITS

# Reads a TOML array of corner names. A row without one binds at every
# corner of the table.
proc balance::row_corners {value what} {
    set known [dict keys $::corners::table]
    if {$value eq {}} {
        return $known
    }
    if {![regexp {^\[(.*)\]$} $value -> items]} {
        error "$what has corners = $value, not an array of names"
    }
    set names {}
    foreach item [split $items ,] {
        set item [string trim $item]
        if {![regexp {^"([^"]+)"$} $item -> name]} {
            error "$what has corners = $value, not an array of names"
        }
        if {$name ni $known} {
            error "$what names the corner '$name', which is not one of [join $known {, }]"
        }
        lappend names $name
    }
    if {$names eq {}} {
        error "$what has an empty corners array"
    }
    return [lmap name $known {expr {$name in $names ? $name : [continue]}}]
}

# Reads the CELL_fo4_skew row of every cell from the [[spec]] tables of the
# limits file: its max, the corners where it binds and its reason
proc balance::limits {path cells} {
    set rows {}
    set table {}
    set row {}
    set number 0
    foreach line [split [study::read $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string match #* $line]} continue
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> header]} {
            if {$table eq "spec"} {
                lappend rows $row
            }
            set table [string trim $header]
            set row {}
            continue
        }
        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.*)$} $line -> key value]} {
            error "$path line $number is not understood: $line"
        }
        if {$table ne "spec"} continue
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        }
        dict set row $key $value
    }
    if {$table eq "spec"} {
        lappend rows $row
    }

    set limits {}
    foreach cell $cells {
        set name ${cell}_fo4_skew
        set found [lmap row $rows {
            if {![dict exists $row name] || [dict get $row name] ne $name} continue
            set row
        }]
        if {[llength $found] == 0} {
            error "$path has no row $name"
        }
        if {[llength $found] > 1} {
            error "$path has [llength $found] rows $name"
        }
        set row [lindex $found 0]
        if {![dict exists $row max]} {
            error "row $name in $path has no max"
        }
        if {![results::is_number [dict get $row max]]} {
            error "row $name in $path has max = [dict get $row max], not a number"
        }
        set binding [row_corners [expr {[dict exists $row corners] ? [dict get $row corners] : {}}] \
            "row $name in $path"]
        set reason [expr {[dict exists $row reason] ? [dict get $row reason] : {}}]
        dict set limits $cell [dict create max [dict get $row max] corners $binding reason $reason]
    }
    return $limits
}

# RESULTS

proc balance::result_path {folder cell corner_name} {
    return [file join $folder ${cell}_$corner_name.tcl]
}

proc balance::result_text {cell corner_name arcs} {
    variable writer
    set lines [list "# Written by $writer" [list cell $cell] [list corner $corner_name] "arcs \{"]
    dict for {arc delays} $arcs {
        lappend lines "    [list $arc $delays]"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc balance::read_result {path cell corner_name} {
    set lines [split [study::read $path] \n]
    if {![string match #* [lindex $lines 0]]} {
        error "$path does not begin with the line naming its writer"
    }
    set text [join [lrange $lines 1 end] \n]
    if {[catch {dict size $text}]} {
        error "$path is not a result"
    }
    foreach key {cell corner arcs} {
        if {![dict exists $text $key]} {
            error "$path has no $key"
        }
    }
    if {[dict get $text cell] ne $cell || [dict get $text corner] ne $corner_name} {
        error "$path holds [dict get $text cell] at [dict get $text corner], expected $cell at $corner_name"
    }
    set arcs [dict get $text arcs]
    if {[catch {dict size $arcs} size] || $size == 0} {
        error "$path holds no arcs"
    }
    dict for {arc delays} $arcs {
        if {[catch {dict size $delays}]} {
            error "$path: arc $arc is garbled"
        }
        foreach edge {rise fall} {
            if {![dict exists $delays $edge]} {
                error "$path: arc $arc has no $edge delay"
            }
            set value [dict get $delays $edge]
            if {![results::is_number $value] || $value <= 0} {
                error "$path: arc $arc has $edge delay '$value'"
            }
        }
    }
    return $arcs
}

# Reads every cell at every corner, which must list the same arcs
proc balance::collect {folder {cells {}}} {
    set corners [dict keys $::corners::table]
    if {$cells eq {}} {
        set cells $balance::cells
    }
    set results {}
    foreach cell $cells {
        foreach corner_name $corners {
            set path [result_path $folder $cell $corner_name]
            if {![file isfile $path]} {
                error "no result for $cell at $corner_name ($path is missing)"
            }
            dict set results $cell $corner_name [read_result $path $cell $corner_name]
        }
        set first [lindex $corners 0]
        set names [dict keys [dict get $results $cell $first]]
        foreach corner_name [lrange $corners 1 end] {
            set other [dict keys [dict get $results $cell $corner_name]]
            if {[lsort $other] ne [lsort $names]} {
                error "$cell has arcs '$names' at $first and '$other' at $corner_name"
            }
        }
    }
    return $results
}

# RUN

# The single arc of an inverter or buffer is named after its pins
proc balance::default_arc {cell} {
    variable prefix
    set entry [cells::lookup $prefix$cell]
    set inputs [dict get $entry inputs]
    set outputs [dict keys [dict get $entry outputs]]
    if {[llength $inputs] != 1 || [llength $outputs] != 1} {
        return {}
    }
    return [string tolower [lindex $inputs 0]_[lindex $outputs 0]]
}

proc balance::run {cell corner_name folder {options {}}} {
    variable root
    check_cell $cell
    set corner [corners::lookup $corner_name]
    set target [result_path $folder $cell $corner_name]
    file delete $target

    set netlists [expr {[dict exists $options netlists]
        ? [dict get $options netlists] : [file join $root build extracted]}]
    set models [expr {[dict exists $options models]
        ? [dict get $options models] : [char::models [dict get $corner process]]}]
    set bench [study::read [file join $root benches fo4_$cell.sp]]
    set deck [deck $bench $corner_name $netlists $models]

    set output [char::run_ngspice [file join $folder ${cell}_$corner_name] $deck]
    set arcs [parse_printout $output [default_arc $cell]]
    return [write_text $target [result_text $cell $corner_name $arcs]]
}

# REPORT

proc balance::provenance {command} {
    variable root
    return "`$command` at commit [study::revision $root]"
}

proc balance::figure {value} {
    return [format %.1f $value]
}

# Names joined as in a sentence (tt, ss and ff)
proc balance::sentence {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

proc balance::markdown {results limits provenance} {
    variable writer
    set corners [dict keys $::corners::table]

    # WORST ARCS
    # A miss binds only at the corners of the cell's row. Elsewhere it is
    # reported with the row's reason and judged by nothing.
    set worst_arcs {}
    set misses {}
    set free_misses {}
    set missing_cells {}
    dict for {cell by_corner} $results {
        set limit [dict get $limits $cell max]
        foreach corner_name $corners {
            lassign [worst [dict get $by_corner $corner_name]] arc value
            dict set worst_arcs $cell $corner_name [list $arc $value]
            if {![misses $value $limit]} continue
            if {$corner_name in [dict get $limits $cell corners]} {
                lappend misses [list $cell $corner_name $arc $value]
                if {$cell ni $missing_cells} {
                    lappend missing_cells $cell
                }
            } else {
                lappend free_misses [list $cell $corner_name $arc $value]
            }
        }
    }
    set count [dict size $results]
    if {$missing_cells eq {}} {
        set outcome "All $count cells meet their limit at every corner where it binds."
    } else {
        set outcome "The skew limit is missed where it binds by [llength $missing_cells] of the $count cells: [join $missing_cells {, }]."
    }

    # Binding corners and reasons shared by every row, or stated per cell
    set bindings [lsort -unique [lmap cell [dict keys $limits] {dict get $limits $cell corners}]]
    set reasons [lsort -unique [lmap cell [dict keys $limits] {dict get $limits $cell reason}]]
    set shared [expr {[llength $bindings] == 1 ? [lindex $bindings 0] : {}}]
    set free [lmap corner_name $corners {expr {$corner_name in $shared ? [continue] : $corner_name}}]

    set lines [list "<!-- Written by $writer from $provenance -->" \
        "# FO4 balance" \
        "" \
        "The specification asks every cell to rise and fall in about the same time when it drives a fanout of four (FO4). This note gives both delays for every arc of every built cell at the [sentence $corners] corners. The figures come from the FO4 benches (benches/fo4_CELL.sp) that the specification's FO4 rows judge, run on the extracted netlists. $outcome" \
        "" \
        "## Benches" \
        "" \
        "Each bench holds one instance of the cell and loads its output with inverters of the library, which stand for a fanout of four of the cell's own drive. Every load inverter drives further inverters in turn, so that its Miller charge is seen. The delays are taken at half the supply, from the cell's input pin to its output pin. Before each run, study/balance.tcl adds the model section of the corner's process, the extracted netlist of every cell that the bench instantiates, the temperature and the supply voltage of char/corners.tcl to the bench, and ngspice runs it with one thread." \
        "" \
        "- inv_1, inv_2 and inv_4 drive four copies of themselves, and their input is shaped by two more copies." \
        "- buf_4 drives four inv_4. buf_8 drives four x8 loads, each made of two inv_4 in parallel. The input of a buffer is shaped by two inverters of its first stage's drive (inv_1 for buf_4, inv_2 for buf_8)." \
        "- The x2 cells (the gray and black cells, pg_2, the sum cells and dff_tspc_2) drive two inv_4 on each output, which have the gate area of four inv_2. Their inputs are shaped by two inv_4." \
        "" \
        "An arc of a prefix, PG or sum cell is named by the input that toggles, the output, and the level of every side input (gu_gn_pu0_gl0 is GU to GN with PU and GL low). The side inputs of the black cells that cannot reach the output are held low. Where the output follows its input, as S of xor2_2 does with C low (h_s_c0), the rise is timed from the rising input and the fall from the falling one, and where it inverts, the other way round. The single arc of an inverter or buffer is named after its pins (a_y, a_x). For dff_tspc_2 the arc clk_q is CLK to Q, with the rise taken on a clock edge that stores 1 and the fall on the next one, which stores 0." \
        "" \
        "## Limit" \
        "" \
        "The skew of an arc is 100 |rise - fall| / min(rise, fall) in percent. A cell misses when the skew of any of its arcs exceeds the limit at a corner where the limit binds, and a skew exactly at the limit passes. The limit of each cell is the max of its CELL_fo4_skew row in signoff/sky130_bl_sc_t16.limits.toml, which holds the specification's FO4 rows, and the row's corners are those where it binds."]

    set values [lsort -unique -real [lmap cell [dict keys $limits] {dict get $limits $cell max}]]
    if {[llength $values] == 1} {
        lappend lines "" "Every cell has a limit of [lindex $values 0] %."
    } else {
        lappend lines "" "The limits differ between cells, so each table states its own."
    }
    if {$shared eq {}} {
        lappend lines "" "The corners where the limit binds differ between cells, so each cell states its own."
    } elseif {$free eq {}} {
        lappend lines "" "Every row binds at every corner."
    } else {
        set text "Every row binds at [sentence $shared] only. The figures at [sentence $free] are reported here but do not bind"
        if {[llength $reasons] == 1 && [lindex $reasons 0] ne {}} {
            append text ", for the specification's reason: [lindex $reasons 0]"
        }
        lappend lines "" "$text."
        if {$free eq {ff ff_hot}} {
            lappend lines "" "At ff the NMOS loses about 16% of its drive between -40 C and 100 C while the PMOS gains about 2%, so no P/N ratio puts both ff corners inside a 10% window (Design review of the library plan, Review of the plan's second round of changes, R1)."
        }
    }

    lappend lines "" "| corner | process | VDD (V) | temperature (C) |" "|---|---|---|---|"
    foreach corner_name $corners {
        set corner [corners::lookup $corner_name]
        lappend lines "| $corner_name | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] |"
    }

    lappend lines "" "## Delays"
    dict for {cell by_corner} $results {
        set limit [dict get $limits $cell max]
        set binding [dict get $limits $cell corners]
        lappend lines "" "### $cell" ""
        set verdicts {}
        set reported {}
        foreach corner_name $corners {
            lassign [dict get $worst_arcs $cell $corner_name] arc value
            if {$corner_name in $binding} {
                set verdict [expr {[misses $value $limit] ? "misses" : "passes"}]
                lappend verdicts "$verdict at $corner_name ([figure $value] % on $arc)"
            } else {
                lappend reported "[figure $value] % on $arc at $corner_name"
            }
        }
        set text "Against its limit of $limit %, the cell [sentence $verdicts]."
        if {$reported ne {}} {
            append text " Where the limit does not bind, its worst skew is [sentence $reported]."
        }
        lappend lines $text ""

        set header "| arc |"
        set rule "|---|"
        foreach corner_name $corners {
            append header " $corner_name rise (ps) | $corner_name fall (ps) | $corner_name skew (%) |"
            append rule "---:|---:|---:|"
        }
        lappend lines $header $rule
        foreach arc [dict keys [dict get $by_corner [lindex $corners 0]]] {
            set row "| $arc |"
            foreach corner_name $corners {
                set delays [dict get $by_corner $corner_name $arc]
                set rise [dict get $delays rise]
                set fall [dict get $delays fall]
                append row " [figure $rise] | [figure $fall] | [figure [skew $rise $fall]] |"
            }
            lappend lines $row
        }
    }

    lappend lines "" "## Misses" ""
    if {$misses eq {}} {
        lappend lines "No cell misses its limit at a corner where it binds."
    } else {
        lappend lines "Each binding miss of the FO4 skew limit, with the cell's worst arc at that corner:" ""
        foreach miss $misses {
            lassign $miss cell corner_name arc value
            lappend lines "- $cell at $corner_name: $arc, skew [figure $value] % against [dict get $limits $cell max] %, binding miss"
        }
    }
    if {$free_misses ne {}} {
        lappend lines "" "Beyond the limit where it does not bind, reported only:" ""
        foreach miss $free_misses {
            lassign $miss cell corner_name arc value
            lappend lines "- $cell at $corner_name: $arc, skew [figure $value] % against [dict get $limits $cell max] %, not binding"
        }
    }
    return [join $lines \n]\n
}

proc balance::report {folder out {options {}}} {
    variable root
    set cells [expr {[dict exists $options cells] ? [dict get $options cells] : $balance::cells}]
    set limits_path [expr {[dict exists $options limits]
        ? [dict get $options limits] : [file join $root signoff sky130_bl_sc_t16.limits.toml]}]
    if {![dict exists $options cells]} {
        check_benches [file join $root benches] $cells
    }
    set limits [limits $limits_path $cells]
    set results [collect $folder $cells]
    set provenance [expr {[dict exists $options provenance]
        ? [dict get $options provenance]
        : [provenance "tclsh study/balance.tcl report $folder $out"]}]
    return [write_text $out [markdown $results $limits $provenance]]
}

# COMMAND LINE

proc balance::main {arguments} {
    set usage "usage: tclsh study/balance.tcl run CELL CORNER FOLDER | report FOLDER OUT.md"
    set mode [lindex $arguments 0]
    if {$mode eq "run" && [llength $arguments] == 4} {
        lassign $arguments - cell corner_name folder
        if {[catch {balance::run $cell $corner_name $folder} message]} {
            puts stderr "balance: $cell at $corner_name: $message"
            exit 1
        }
    } elseif {$mode eq "report" && [llength $arguments] == 3} {
        lassign $arguments - folder out
        if {[catch {balance::report $folder $out} message]} {
            puts stderr "balance: $message"
            exit 1
        }
    } else {
        puts stderr $usage
        exit 2
    }
    puts "balance: $message written"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    balance::main $argv
}
