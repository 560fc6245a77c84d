set activity 0.5

foreach name {COMPARE_DESIGN COMPARE_CORNER COMPARE_RESULTS COMPARE_LIBERTY COMPARE_OUTPUT} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        puts stderr "compare.tcl: set $name"
        exit 1
    }
}
set results $::env(COMPARE_RESULTS)
set output $::env(COMPARE_OUTPUT)
foreach path [list $results/6_final.odb $results/6_final.sdc $results/6_final.spef $::env(COMPARE_LIBERTY)] {
    if {![file isfile $path]} {
        puts stderr "compare.tcl: $path is missing"
        exit 1
    }
}

proc note {text} {
    set channel [open $::output a]
    puts $channel $text
    close $channel
}

proc append_report {args} {
    sta::redirect_file_append_begin $::output
    try {
        uplevel 1 $args
    } finally {
        sta::redirect_file_end
    }
}

# LOAD
read_db $results/6_final.odb
read_liberty $::env(COMPARE_LIBERTY)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set block [ord::get_db_block]

# A change of section name or line format must also be made in
# block/compare_table.tcl, which parses every line written below.
set channel [open $output w]
puts $channel "# Written by block/compare.tcl"
puts $channel "design $::env(COMPARE_DESIGN)"
puts $channel "corner $::env(COMPARE_CORNER)"
puts $channel "liberty [file tail $::env(COMPARE_LIBERTY)]"
puts $channel "activity $activity"
puts $channel "== units"
close $channel
append_report report_units

# TIMING
note "== clocks"
foreach clock [all_clocks] {
    note "[get_name $clock] [get_property $clock period]"
}
note "== worst setup slack"
append_report report_worst_slack -max -digits 4

# AREA
set core [$block getCoreArea]
note "== core"
note "[ord::dbu_to_microns [$core dx]] [ord::dbu_to_microns [$core dy]]"

set counts {}
foreach inst [$block getInsts] {
    dict incr counts [[$inst getMaster] getName]
}
note "== masters"
foreach name [lsort [dict keys $counts]] {
    set master [[ord::get_db] findMaster $name]
    set signals 0
    foreach term [$master getMTerms] {
        if {[$term getSigType] ni {POWER GROUND}} {
            incr signals
        }
    }
    set modelled [expr {[llength [get_lib_cells -quiet */$name]] > 0}]
    note [list $name [ord::dbu_to_microns [$master getWidth]] [ord::dbu_to_microns [$master getHeight]] \
              $signals $modelled [dict get $counts $name]]
}

# PARASITICS
# An output that drives nothing has no SPEF entry, so these are listed for the
# parser, which accepts an unannotated driver only from this list
note "== dangling drivers"
foreach inst [$block getInsts] {
    foreach term [$inst getITerms] {
        if {![$term isOutputSignal]} {
            continue
        }
        set net [$term getNet]
        if {$net eq "NULL" || ([llength [$net getITerms]] == 1 && [llength [$net getBTerms]] == 0)} {
            note "[$inst getName]/[[$term getMTerm] getName]"
        }
    }
}
note "== annotation"
append_report report_parasitic_annotation -report_unannotated

# POWER
set_power_activity -input -activity $activity -duty 0.5
note "== power"
append_report report_power -digits 6
note "== end"
