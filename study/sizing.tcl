# Sizing study of the prefix cells on extracted netlists. Each variant is
# drawn by the cell's own draw procedure in a run folder of its own, matched
# to a schematic with the same sizes and extracted by signoff extract there,
# and its FO4 bench is run at every corner. The report picks the sizing of
# each network and writes doc/sizing.md.
#
#   tclsh study/sizing.tcl list STAGE                 variant names, one a line
#   tclsh study/sizing.tcl variant FOLDER CELL NAME   draws, extracts and simulates one
#   tclsh study/sizing.tcl report FOLDER OUT.md

source [file join [file dirname [file normalize [info script]]] balance.tcl]

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable prefix sky130_bl_sc_t16__
    variable writer study/sizing.tcl

    # The FO4 rows bind at these corners; the others are reported
    variable binding {tt ss}

    # Each cell: its draw procedure's arguments after the drive, the value
    # each took when the study began (the first sizing attempt), and the
    # device roles of its schematic
    # (name prefix, then the argument that sets its width, or a fixed width,
    # and the argument whose gate count sets its m, if any).
    variable cells {
        gray_aoi_2 {
            function gray_aoi drive 2
            arguments {wn wp gu_nmos gu_pmos}
            start {wn 0.84 wp 2.16 gu_nmos {1 12} gu_pmos all}
            devices {XNG {wn gu_nmos} XNP {wn {}} XNL {wn {}} XPP {wp {}} XPL {wp {}} XPG {wp gu_pmos}}
        }
        gray_oai_2 {
            function gray_oai drive 2
            arguments {wn wp gun_pmos gun_nmos}
            start {wn 0.76 wp 2.16 gun_pmos {1 12} gun_nmos all}
            devices {XNG {wn gun_nmos} XNP {wn {}} XNL {wn {}} XPP {wp {}} XPL {wp {}} XPG {wp gun_pmos}}
        }
        black_aoi_2 {
            function black_aoi drive 2
            arguments {wn wp wq gu_nmos gu_pmos}
            start {wn 0.84 wp 2.16 wq 1.3 gu_nmos {1 12} gu_pmos all}
            devices {XNG {wn gu_nmos} XNP {wn {}} XNL {wn {}} XPP {wp {}} XPL {wp {}} XPG {wp gu_pmos}
                XMU {wn {}} XML {wn {}} XQU {wq {}} XQL {wq {}}}
        }
        black_oai_2 {
            function black_oai drive 2
            arguments {wn wp wm gun_pmos gun_nmos}
            start {wn 0.76 wp 2.16 wm 0.52 gun_pmos {1 12} gun_nmos all}
            devices {XNG {wn gun_nmos} XNP {wn {}} XNL {wn {}} XPP {wp {}} XPL {wp {}} XPG {wp gun_pmos}
                XMU {wm {}} XML {wm {}} XQU {wp {}} XQL {wp {}}}
        }
    }

    # The upper generate input's gates of a two-unit core: 1, 6, 7 and 12
    variable all_upper {1 6 7 12}

    # Grids. The finger heights stop at each row's height in the band: 0.84
    # um for the NMOS row and 2.16 um for the PMOS row. The pair's own row
    # has one finger height for the pair and the series device, so the
    # pair's width against the series device is set by the series device's
    # finger count: all four upper gates (pair 2:1 over the series device)
    # or gates 1 and 12 alone (4:1). The upper input's branch in the other
    # row takes two or four fingers.
    variable grid {
        gray_aoi_2 {
            wn {0.64 0.74 0.84}
            wp {1.76 1.86 1.96 2.06 2.16}
            fingers {
                u2-4 {gu_nmos {1 12} gu_pmos all}
                u4-4 {gu_nmos all gu_pmos all}
                u4-2 {gu_nmos all gu_pmos {1 12}}
            }
        }
        gray_oai_2 {
            wn {0.60 0.66 0.72 0.76 0.80 0.84}
            wp {1.76 1.96 2.16}
            fingers {
                u2-4 {gun_pmos {1 12} gun_nmos all}
                u4-4 {gun_pmos all gun_nmos all}
                u4-2 {gun_pmos all gun_nmos {1 12}}
            }
        }
    }

    # The black cells take their gray cell's sizing for the shared core, and
    # the second network's free width is swept
    variable second {
        black_aoi_2 {gray gray_aoi_2 width wq values {1.00 1.30 1.60 1.90}}
        black_oai_2 {gray gray_oai_2 width wm values {0.42 0.52 0.62 0.74}}
    }
}

# VARIANTS

proc sizing::cell_entry {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "no sizing entry for '$cell' (known: [join [dict keys $cells] {, }])"
    }
    return [dict get $cells $cell]
}

proc sizing::expand {value} {
    variable all_upper
    return [expr {$value eq "all" ? $all_upper : $value}]
}

# A variant's name spells its sizes, so that the name alone gives them back
proc sizing::name {cell sizes} {
    set entry [cell_entry $cell]
    set words {}
    foreach argument [dict get $entry arguments] {
        set value [dict get $sizes $argument]
        if {[string match w* $argument]} {
            lappend words [string range $argument 1 end][format %.2f $value]
        } else {
            lappend words [string map {gun_ {} gu_ {}} $argument][llength [expand $value]]
        }
    }
    return [join $words _]
}

# The gray grid, and the black sweeps once the gray choice is known
proc sizing::variants {stage {folder {}}} {
    variable grid
    variable second
    variable cells
    set result {}
    switch -- $stage {
        gray {
            dict for {cell axes} $grid {
                set start [dict get $cells $cell start]
                foreach wn [dict get $axes wn] {
                    foreach wp [dict get $axes wp] {
                        dict for {label fingers} [dict get $axes fingers] {
                            set sizes [dict merge $start [dict create wn $wn wp $wp] $fingers]
                            lappend result [list $cell [name $cell $sizes] $sizes]
                        }
                    }
                }
            }
        }
        black {
            dict for {cell sweep} $second {
                set gray [dict get $sweep gray]
                set chosen [dict get [choose $folder $gray] sizes]
                set start [dict get $cells $cell start]
                set names {}
                foreach value [dict get $sweep values] {
                    set sizes [dict merge $start $chosen [dict create [dict get $sweep width] $value]]
                    lappend result [list $cell [name $cell $sizes] $sizes]
                    lappend names [name $cell $sizes]
                }

                # The gray cell's three attempts, with the second network as it began
                foreach {what variant} [attempts $gray [collect $folder $gray]] {
                    set sizes [dict merge $start [dict get $variant sizes]]
                    if {[name $cell $sizes] in $names} continue
                    lappend result [list $cell [name $cell $sizes] $sizes]
                    lappend names [name $cell $sizes]
                }
            }
        }
        default { error "stage must be gray or black, not '$stage'" }
    }
    return $result
}

# Reads the sizes back from a variant's name
proc sizing::sizes_of {cell name} {
    variable all_upper
    set entry [cell_entry $cell]
    set arguments [dict get $entry arguments]
    set words [split $name _]
    if {[llength $words] != [llength $arguments]} {
        error "variant '$name' of $cell does not give [llength $arguments] sizes"
    }
    set sizes {}
    foreach argument $arguments word $words {
        if {[string match w* $argument]} {
            set key [string range $argument 1 end]
            if {![regexp "^${key}(\[0-9\]+\\.\[0-9\]+)\$" $word -> value]} {
                error "variant '$name' of $cell: '$word' is not a width $key"
            }
            dict set sizes $argument $value
        } else {
            set key [string map {gun_ {} gu_ {}} $argument]
            if {![regexp "^${key}(\[24\])\$" $word -> count]} {
                error "variant '$name' of $cell: '$word' is not a finger count $key"
            }
            dict set sizes $argument [expr {$count == 4 ? "all" : {1 12}}]
        }
    }
    return $sizes
}

# SCHEMATIC

# The drawn cell's schematic with each device's width and m set from sizes.
# Every device line must match a role.
proc sizing::schematic {cell sizes} {
    variable root
    variable prefix
    set entry [cell_entry $cell]
    set path [file join $root cells [dict get $entry function] $prefix$cell.spice]
    set roles [dict get $entry devices]
    set lines {}
    foreach line [split [study::read $path schematic] \n] {
        if {[regexp {^(X[A-Z]+)[0-9]*\s} $line -> device]} {
            if {![dict exists $roles $device]} {
                error "$path: device line '$line' has no sizing role"
            }
            lassign [dict get $roles $device] width count
            set w [format %.2f [dict get $sizes $width]]
            if {![regsub { w=[0-9.]+ } $line " w=$w " line]} {
                error "$path: device line '$line' has no w"
            }
            if {$count ne {}} {
                set m [llength [expand [dict get $sizes $count]]]
                if {![regsub { m=[0-9]+$} $line " m=$m" line]} {
                    error "$path: device line '$line' has no m"
                }
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# DRAWING AND EXTRACTION

# The cell script's path, its text and where its DRIVES section begins
proc sizing::cell_script {cell} {
    variable root
    set function [dict get [cell_entry $cell] function]
    set path [file join $root cells $function $function.tcl]
    set text [study::read $path "cell script"]
    set cut [string first "\n# DRIVES\n" $text]
    if {$cut < 0} {
        error "$path has no DRIVES section"
    }
    return [list $path $text $cut]
}

# The cell script up to its DRIVES section, which holds the drawn sizes
proc sizing::draw_script {cell sizes folder} {
    set entry [cell_entry $cell]
    set function [dict get $entry function]
    lassign [cell_script $cell] path text cut
    set call [list ${function}::draw [dict get $entry drive]]
    foreach argument [dict get $entry arguments] {
        lappend call [expand [dict get $sizes $argument]]
    }
    return [join [list \
        "# Written by study/sizing.tcl: draws one sizing variant of $cell" \
        [list set cell_text [string range $text 0 $cut]] \
        [list info script $path] \
        {eval $cell_text} \
        [list set template::out_dir [file join $folder build]] \
        $call] \n]\n
}

# Runs PROGRAM ARGS in FOLDER and fails with the tail of its output
proc sizing::run_in {folder what args} {
    set here [pwd]
    cd $folder
    try {
        if {[catch {exec {*}$args 2>@1} output]} {
            set tail [join [lrange [split $output \n] end-15 end] \n]
            error "$what failed in $folder:\n$tail"
        }
    } finally {
        cd $here
    }
    return $output
}

proc sizing::draw {cell sizes folder} {
    variable prefix
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set rc [file join $kit sky130A libs.tech magic sky130A.magicrc]
    set script [balance::write_text [file join $folder draw.tcl] [draw_script $cell $sizes $folder]]
    set magic [char::program magic]
    set runner [file join $sizing::root tech magic_run.tcl]
    run_in $folder "magic" env MAGIC_SCRIPT=$script $magic -dnull -noconsole -rcfile $rc $runner
    set gds [file join $folder build gds $prefix$cell.gds]
    if {![file isfile $gds]} {
        error "magic wrote no $gds"
    }
    return $gds
}

proc sizing::extract {cell sizes folder} {
    variable prefix
    set schematic [balance::write_text [file join $folder $prefix$cell.spice] "[schematic $cell $sizes]\n"]
    balance::write_text [file join $folder signoff variant.toml] [join [list \
        "# Written by study/sizing.tcl: one sizing variant, matched and extracted" \
        {kind = "cells"} \
        {kit = "sky130"} \
        {} \
        {[library]} \
        "cells = \[\"$prefix$cell\"\]" \
        {layout = "build/gds/{cell}.gds"} \
        {} \
        {[[cell]]} \
        "name = \"$prefix$cell\"" \
        "schematic = \"[file tail $schematic]\""] \n]\n
    set signoff [char::program signoff]
    run_in $folder "signoff extract" $signoff extract signoff/variant.toml
    set netlist [file join $folder build extracted $prefix$cell.spice]
    if {![file isfile $netlist]} {
        error "signoff extract wrote no $netlist"
    }
    return $netlist
}

# Width of the drawn cell from its fixed bounding box, in um
proc sizing::width {folder cell} {
    variable prefix
    set path [file join $folder build mag $prefix$cell.mag]
    set text [study::read $path layout]
    if {![regexp -line {^magscale 1 2$} $text]} {
        error "$path is not at magscale 1 2"
    }
    if {![regexp -line {^string FIXED_BBOX 0 0 (\d+) (\d+)$} $text -> x y]} {
        error "$path has no FIXED_BBOX"
    }
    return [expr {$x * 0.005}]
}

# One variant: drawn, matched, extracted and run at every corner
proc sizing::variant {folder cell name} {
    variable root
    variable prefix
    set sizes [sizes_of $cell $name]
    set run [file normalize [file join $folder $cell $name]]
    file delete -force $run
    file mkdir $run
    draw $cell $sizes $run
    extract $cell $sizes $run

    # The bench shapes its inputs and loads its outputs with inv_4
    set load ${prefix}inv_4.spice
    set source [file join $root build extracted $load]
    if {![file isfile $source]} {
        error "$source is missing (make extract writes it)"
    }
    file copy -force $source [file join $run build extracted $load]

    set corners {}
    foreach corner [dict keys $::corners::table] {
        balance::run $cell $corner [file join $run fo4] [dict create netlists [file join $run build extracted]]
        dict set corners $corner [balance::read_result \
            [balance::result_path [file join $run fo4] $cell $corner] $cell $corner]
    }
    set text [join [list "# Written by study/sizing.tcl" [list cell $cell] [list name $name] \
        [list commit [study::revision $root]] \
        [list sizes $sizes] [list width [width $run $cell]] [list corners $corners]] \n]\n
    return [balance::write_text [file join $run result.tcl] $text]
}

# RESULTS

proc sizing::read_variant {path} {
    set lines [split [study::read $path result] \n]
    if {![string match #* [lindex $lines 0]]} {
        error "$path does not begin with the line naming its writer"
    }
    set text [join [lrange $lines 1 end] \n]
    if {[catch {dict size $text}]} {
        error "$path is not a result"
    }
    foreach key {cell name commit sizes width corners} {
        if {![dict exists $text $key]} {
            error "$path has no $key"
        }
    }
    foreach corner [dict keys $::corners::table] {
        if {![dict exists $text corners $corner]} {
            error "$path has no results at $corner"
        }
    }
    return $text
}

# Every variant of CELL under FOLDER, by name
proc sizing::collect {folder cell} {
    set result {}
    foreach path [lsort [glob -nocomplain -directory [file join $folder $cell] */result.tcl]] {
        set variant [read_variant $path]
        if {[dict get $variant cell] ne $cell} {
            error "$path holds [dict get $variant cell], not $cell"
        }
        dict set result [dict get $variant name] $variant
    }
    if {$result eq {}} {
        error "no variant of $cell under $folder"
    }
    return $result
}

# Input and output of an arc name such as gl_gn_gu0_pu1
proc sizing::arc_pins {arc} {
    if {![regexp {^([a-z]+)_([a-z]+)(_|$)} $arc -> input output]} {
        error "arc '$arc' names no input and output"
    }
    return [list $input $output]
}

# Worst skew and its arc over the arcs that pass FILTER (a list of outputs,
# or all when empty) at one corner
proc sizing::worst_at {variant corner {outputs {}}} {
    set arcs [dict get $variant corners $corner]
    if {$outputs ne {}} {
        set arcs [dict filter $arcs script {arc delays} {
            expr {[lindex [arc_pins $arc] 1] in $outputs}
        }]
    }
    return [balance::worst $arcs]
}

# Greatest skew over the binding corners
proc sizing::score {variant {outputs {}}} {
    variable binding
    set score -1
    foreach corner $binding {
        set value [lindex [worst_at $variant $corner $outputs] 1]
        if {$value > $score} { set score $value }
    }
    return $score
}

# Mean of the rise and fall of the lower generate input's arc
proc sizing::lower_delay {variant corner} {
    set found {}
    dict for {arc delays} [dict get $variant corners $corner] {
        if {[lindex [arc_pins $arc] 0] in {gl gln}} {
            lappend found [expr {([dict get $delays rise] + [dict get $delays fall]) / 2.0}]
        }
    }
    if {[llength $found] != 1} {
        error "[dict get $variant name] at $corner has [llength $found] lower generate arcs, not one"
    }
    return [lindex $found 0]
}

# The variant of least score; on a tie, the one of least GL delay at tt
proc sizing::best {variants {outputs {}}} {
    set best {}
    dict for {name variant} $variants {
        set key [list [format %.3f [score $variant $outputs]] [lower_delay $variant tt]]
        if {$best eq {} || [lindex $key 0] < [lindex $best 0 0]
            || ([lindex $key 0] == [lindex $best 0 0] && [lindex $key 1] < [lindex $best 0 1])} {
            set best [list $key $name]
        }
    }
    if {$best eq {}} {
        error "no variant to choose from"
    }
    return [dict get $variants [lindex $best 1]]
}

proc sizing::choose {folder cell} {
    return [best [collect $folder $cell]]
}

# The single-state arcs (every arc whose input is not the upper generate)
# move in rise-to-fall ratio between tt and ss. A P/N ratio scales that
# ratio alike at both corners, so the least worst skew it can give such an
# arc at both corners is sqrt(shift) - 1.
proc sizing::shift_floor {variant} {
    set result {}
    dict for {arc tt} [dict get $variant corners tt] {
        if {[lindex [arc_pins $arc] 0] in {gu gun}} continue
        set ss [dict get $variant corners ss $arc]
        set ratio_tt [expr {double([dict get $tt rise]) / [dict get $tt fall]}]
        set ratio_ss [expr {double([dict get $ss rise]) / [dict get $ss fall]}]
        set shift [expr {$ratio_ss / $ratio_tt}]
        set floor [expr {100.0 * (sqrt(max($shift, 1.0 / $shift)) - 1)}]
        lappend result [dict create arc $arc ratio_tt $ratio_tt ratio_ss $ratio_ss shift $shift floor $floor]
    }
    return $result
}

# The sizes that the cell script draws now, read from its DRIVES line
proc sizing::drawn {cell} {
    set entry [cell_entry $cell]
    set function [dict get $entry function]
    lassign [cell_script $cell] path text cut
    set calls [regexp -all -inline -line "^${function}::draw \[^\n\]*\$" [string range $text $cut end]]
    set found {}
    foreach call $calls {
        if {[lindex $call 1] == [dict get $entry drive]} { lappend found $call }
    }
    if {[llength $found] != 1} {
        error "$path draws drive [dict get $entry drive] [llength $found] times, not once"
    }
    set values [lrange [lindex $found 0] 2 end]
    set arguments [dict get $entry arguments]
    if {[llength $values] > [llength $arguments]} {
        error "$path passes [llength $values] sizes, more than [llength $arguments]"
    }
    set sizes {}
    foreach argument $arguments value [lrange [concat $values [lrepeat [llength $arguments] all]] 0 [llength $arguments]-1] {
        dict set sizes $argument $value
    }
    return $sizes
}

# REPORT

proc sizing::pct {value} {
    return [format %.1f $value]%
}

proc sizing::ps {value} {
    return [format %.1f $value]
}

proc sizing::fingers_text {cell sizes} {
    set entry [cell_entry $cell]
    set words {}
    foreach argument [dict get $entry arguments] {
        if {[string match w* $argument]} continue
        lappend words "$argument [llength [expand [dict get $sizes $argument]]]"
    }
    return [join $words {, }]
}

proc sizing::widths_text {cell sizes} {
    set entry [cell_entry $cell]
    set words {}
    foreach argument [dict get $entry arguments] {
        if {![string match w* $argument]} continue
        lappend words "$argument [format %.2f [dict get $sizes $argument]]"
    }
    return [join $words {, }]
}

proc sizing::worst_cell {variant corner {outputs {}}} {
    lassign [worst_at $variant $corner $outputs] arc value
    return "[pct $value] ($arc)"
}

# One row of a variant table
proc sizing::row {cell variant {outputs {}}} {
    set sizes [dict get $variant sizes]
    set cells [list [dict get $variant name] [widths_text $cell $sizes] [fingers_text $cell $sizes]]
    foreach corner [dict keys $::corners::table] {
        lappend cells [worst_cell $variant $corner $outputs]
    }
    lappend cells [pct [score $variant $outputs]]
    lappend cells [ps [lower_delay $variant tt]] [ps [lower_delay $variant ss]]
    return "| [join $cells { | }] |"
}

proc sizing::table {cell variants {outputs {}}} {
    set header [list variant "widths (um)" "upper input's fingers" {*}[lmap c [dict keys $::corners::table] {string cat "worst at " $c}] "worst at tt and ss" "GL at tt (ps)" "GL at ss (ps)"]
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    set order [lsort -real -index 1 [lmap {name variant} $variants {list $name [score $variant $outputs]}]]
    foreach pair $order {
        lappend lines [row $cell [dict get $variants [lindex $pair 0]] $outputs]
    }
    return [join $lines \n]
}

proc sizing::same_sizes {a b} {
    dict for {key value} $a {
        if {![dict exists $b $key]} { return 0 }
        set other [dict get $b $key]
        if {[string match w* $key]} {
            if {abs($value - $other) > 1e-6} { return 0 }
        } elseif {[expand $value] ne [expand $other]} {
            return 0
        }
    }
    return 1
}

# The variant of VARIANTS with the given sizes
proc sizing::find {variants sizes} {
    dict for {name variant} $variants {
        if {[same_sizes $sizes [dict get $variant sizes]]} { return $variant }
    }
    return {}
}

# The three attempts of a gray cell: the sizing when the study began, the
# best other P/N ratio with its finger counts, and the best with other counts
proc sizing::attempts {cell variants} {
    variable cells
    set start [dict get $cells $cell start]
    set first [find $variants $start]
    if {$first eq {}} {
        error "no variant of $cell has the starting sizes $start"
    }
    set same {}
    set other {}
    dict for {name variant} $variants {
        if {$name eq [dict get $first name]} continue
        if {[same_fingers $start [dict get $variant sizes]]} {
            dict set same $name $variant
        } else {
            dict set other $name $variant
        }
    }
    return [list \
        "the sizing when the study began" $first \
        "the best other P/N ratio with the same finger counts" [best $same] \
        "the best with other finger counts" [best $other]]
}

proc sizing::same_fingers {a b} {
    dict for {key value} $a {
        if {[string match w* $key]} continue
        if {[expand $value] ne [expand [dict get $b $key]]} { return 0 }
    }
    return 1
}

proc sizing::attempt_table {cell attempts {outputs {}}} {
    set lines [list "| attempt | variant | widths (um) | upper input's fingers | worst at tt | worst at ss | GL at tt (ps) |" "|---|---|---|---|---|---|---|"]
    set number 0
    foreach {what variant} $attempts {
        set sizes [dict get $variant sizes]
        lappend lines "| [incr number]: $what | [dict get $variant name] | [widths_text $cell $sizes] | [fingers_text $cell $sizes] | [worst_cell $variant tt $outputs] | [worst_cell $variant ss $outputs] | [ps [lower_delay $variant tt]] |"
    }
    return [join $lines \n]
}

# The reason for a choice, set against the sizing the study began with
proc sizing::why {cell variants best} {
    variable cells
    set start [find $variants [dict get $cells $cell start]]
    if {$start eq {}} {
        error "no variant of $cell has the starting sizes"
    }
    set gl_best [lower_delay $best tt]
    set gl_start [lower_delay $start tt]
    if {[dict get $start name] eq [dict get $best name]} {
        return "No variant of the grid has a lower worst skew than the sizing the study began with, so it stays. Its GL delay at tt is [ps $gl_best] ps."
    }
    return "It has the least worst skew of the grid, against [pct [score $start]] for the sizing the study began with ([dict get $start name]), at the same area. Its GL delay at tt is [ps $gl_best] ps against [ps $gl_start] ps, a change of [format %+.1f [expr {100.0 * ($gl_best - $gl_start) / $gl_start}]]%."
}

# Variants whose core (the gray cell's arguments) matches CORE
proc sizing::core_variants {variants core} {
    return [dict filter $variants script {name variant} {
        same_sizes $core [dict get $variant sizes]
    }]
}

# How much of the worst skew the shift alone leaves
proc sizing::shift_share {variant} {
    set floor 0
    foreach entry [shift_floor $variant] {
        set floor [expr {max($floor, [dict get $entry floor])}]
    }
    set worst [score $variant]
    return "With the P/N ratio best for these arcs alone, the shift would still leave [pct $floor] at tt or ss. The ratio must also serve the upper input's arcs, whose edge through the parallel pair spreads over their side states, and with both the worst at tt and ss is [pct $worst]."
}

proc sizing::shift_table {variant} {
    set lines [list "| arc | rise/fall at tt | rise/fall at ss | shift | least worst skew a P/N ratio leaves |" "|---|---|---|---|---|"]
    foreach entry [shift_floor $variant] {
        lappend lines "| [dict get $entry arc] | [format %.3f [dict get $entry ratio_tt]] | [format %.3f [dict get $entry ratio_ss]] | [format %.3f [dict get $entry shift]] | [pct [dict get $entry floor]] |"
    }
    return [join $lines \n]
}

proc sizing::report {folder out} {
    variable grid
    variable second
    variable cells
    variable writer
    variable binding
    set command "tclsh study/sizing.tcl report $folder $out"
    set limits [balance::limits [file join $sizing::root signoff sky130_bl_sc_t16.limits.toml] [dict keys $cells]]

    set text {}
    lappend text "<!-- Written by $writer from `$command` at [study::revision $sizing::root] -->" {}
    lappend text "# Sizing of the prefix cells" {}
    set commits {}
    foreach cell [concat [dict keys $grid] [dict keys $second]] {
        dict for {name variant} [collect $folder $cell] {
            if {[dict get $variant commit] ni $commits} { lappend commits [dict get $variant commit] }
        }
    }
    lappend text "The FO4 rows ask each prefix cell to rise and fall within [dict get $limits gray_aoi_2 max]% of each other at [join $binding { and }], over every arc and side state of its FO4 bench. This note sweeps the sizes that the band of the four prefix cells can take, on extracted netlists, and picks the sizing that the cells draw. It is written by `make sizing`, which runs `tclsh study/sizing.tcl variant` for each variant and then `$command`. The variants were run at commit [join [lsort $commits] {, }]."
    lappend text {}
    lappend text "## Method" {}
    lappend text "- Each variant is drawn by the cell's own draw procedure (the cell script up to its DRIVES line, called with the variant's sizes) in a run folder of its own under $folder. Its schematic is the cell's schematic with the same widths and finger counts. `signoff extract` matches the layout to that schematic and writes the netlist, and the cell's FO4 bench (benches/fo4_CELL.sp, as the FO4 rows run it) is run on that netlist at tt, ss, ff and ff_hot by study/balance.tcl."
    lappend text "- Knobs: wn and wp, the finger heights of the NMOS and PMOS rows, which stop at the rows' heights in the band (0.84 um and 2.16 um). The parallel pair and the series device in its row share one finger height, so the pair's width against the series device is set by the series device's finger count: four fingers (pair 2:1 over the series device) or two (4:1). The upper input's branch in the other row, beside the stacks, takes two or four fingers. Upper input's fingers are written as gu_nmos and gu_pmos (gun_pmos and gun_nmos in the OAI cells), the count of fingers in each row."
    lappend text "- Score: the worst skew over every arc and side state at [join $binding { and }], the corners of the FO4 rows. The least score is chosen, and on a tie the lower GL (GLN) delay at tt, the mean of its rise and fall. ff and ff_hot are reported and judged by nothing."
    lappend text "- Area: no knob of the grid moves a gate or a column, so every variant of a cell has the same width. It is given with each cell."
    lappend text "- Not run: DRC of the variants. signoff extract matches each variant's layout to its schematic, and only the sizing the cells draw passes signoff's drc in the library's run."
    lappend text {}

    set chosen {}
    foreach cell [dict keys $grid] {
        set variants [collect $folder $cell]
        set best [best $variants]
        dict set chosen $cell $best
        set width [dict get $best width]
        lappend text "## $cell" {}
        lappend text "Width [format %.2f $width] um, area [format %.2f [expr {$width * 5.44}]] um2, the same for every variant. Variants are listed by their worst skew at tt and ss, least first. Each corner gives the worst skew and its arc, and GL is the mean of the rise and fall of the lower generate input's arc at FO4:"
        lappend text {} [table $cell $variants] {}
        set drawn [drawn $cell]
        set state [expr {[same_sizes $drawn [dict get $best sizes]] ? "The cell script draws this sizing." : "The cell script draws [name $cell $drawn], not this sizing."}]
        lappend text "Chosen: [dict get $best name] ([widths_text $cell [dict get $best sizes]], [fingers_text $cell [dict get $best sizes]]), worst [pct [score $best]] at tt and ss. [why $cell $variants $best] $state" {}
    }

    foreach cell [dict keys $second] {
        set sweep [dict get $second $cell]
        set core [dict get [dict get $chosen [dict get $sweep gray]] sizes]
        set variants [core_variants [collect $folder $cell] $core]
        set outputs [expr {$cell eq "black_aoi_2" ? "pn" : "p"}]
        set best [best $variants $outputs]
        set width [dict get $best width]
        lappend text "## $cell" {}
        lappend text "Width [format %.2f $width] um, area [format %.2f [expr {$width * 5.44}]] um2. Its AOI21 or OAI21 core is that of [dict get $sweep gray] and takes its choice. The second network's free width, [dict get $sweep width], is swept, and the table scores the second network's arcs alone (output [string toupper $outputs]); the whole cell's worst is set by the shared core and is in the last section."
        lappend text {} [table $cell $variants $outputs] {}
        set drawn [drawn $cell]
        set state [expr {[same_sizes $drawn [dict get $best sizes]] ? "The cell script draws this sizing." : "The cell script draws [name $cell $drawn], not this sizing."}]
        lappend text "Chosen: [dict get $best name] ([widths_text $cell [dict get $best sizes]]), worst of the second network [pct [score $best $outputs]] at tt and ss, and of the whole cell [pct [score $best]]. $state" {}
        dict set chosen $cell $best
    }

    lappend text "## Rows that still miss" {}
    lappend text "A row that the chosen sizing leaves above [dict get $limits gray_aoi_2 max]% stays pending. For each, three sizing attempts from the runs above: the sizing when the study began (with the stacks already reordered), the best other P/N ratio with its finger counts, and the best with other finger counts."
    lappend text {}
    foreach cell [dict keys $grid] {
        set variants [collect $folder $cell]
        set best [dict get $chosen $cell]
        lappend text "### $cell" {}
        if {[score $best] <= [dict get $limits $cell max]} {
            lappend text "The chosen sizing meets the row." {}
            continue
        }
        lappend text [attempt_table $cell [attempts $cell $variants]] {}
        lappend text "The least worst skew over the grid is [pct [score $best]]. The single-state arcs move in rise-to-fall ratio between tt and ss; a P/N ratio scales that ratio alike at both corners, so the least worst skew it can leave such an arc at both is the square root of the shift less one:"
        lappend text {} [shift_table $best] {} [shift_share $best] {}
    }
    foreach cell [dict keys $second] {
        set best [dict get $chosen $cell]
        lappend text "### $cell" {}
        if {[score $best] <= [dict get $limits $cell max]} {
            lappend text "The chosen sizing meets the row." {}
            continue
        }
        set sweep [dict get $second $cell]
        set gray [dict get $sweep gray]
        set start [dict get $cells $cell start]
        set variants [collect $folder $cell]
        set attempts {}
        foreach {what variant} [attempts $gray [collect $folder $gray]] {
            set found [find $variants [dict merge $start [dict get $variant sizes]]]
            if {$found eq {}} {
                error "no variant of $cell has the core of $gray's attempt [dict get $variant name]"
            }
            lappend attempts "$what, core as in $gray" $found
        }
        lappend text "The worst arc is in the core shared with $gray. The three attempts are those of $gray, with [dict get $sweep width] as the cell began:"
        lappend text {} [attempt_table $cell $attempts] {}
        lappend text "The second network's arcs reach [pct [score $best [expr {$cell eq "black_aoi_2" ? "pn" : "p"}]]] with the chosen sizing. The shift of the single-state arcs, as above:"
        lappend text {} [shift_table $best] {} [shift_share $best] {}
    }
    return [balance::write_text $out [join $text \n]\n]
}

# COMMAND LINE

proc sizing::main {arguments} {
    set usage "usage: tclsh study/sizing.tcl list gray|black \[FOLDER\] | variant FOLDER CELL NAME | report FOLDER OUT.md"
    set mode [lindex $arguments 0]
    if {[catch {
        if {$mode eq "list" && [llength $arguments] in {2 3}} {
            foreach entry [variants [lindex $arguments 1] [lindex $arguments 2]] {
                puts [lrange $entry 0 1]
            }
        } elseif {$mode eq "variant" && [llength $arguments] == 4} {
            lassign $arguments - folder cell name
            puts "sizing: [variant $folder $cell $name] written"
        } elseif {$mode eq "report" && [llength $arguments] == 3} {
            lassign $arguments - folder out
            puts "sizing: [report $folder $out] written"
        } else {
            puts stderr $usage
            exit 2
        }
    } message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sizing::main $argv
}
