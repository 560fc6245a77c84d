# Worst paths of the routed block at one corner, with the flow's SPEF.
# Run from the project's root: CORNER=tt openroad -exit block/timing.tcl

set results build/block/flow/results/sky130_bl_sc_t16/sklansky8/base
set libraries {
    tt     lib/sky130_bl_sc_t16__tt_025C_1v80.lib
    ss     lib/sky130_bl_sc_t16__ss_100C_1v60.lib
    ff     lib/sky130_bl_sc_t16__ff_n40C_1v95.lib
    ff_hot lib/sky130_bl_sc_t16__ff_100C_1v95.lib
}
if {![info exists ::env(CORNER)] || ![dict exists $libraries $::env(CORNER)]} {
    puts stderr "timing.tcl: set CORNER to one of [dict keys $libraries]"
    exit 1
}
foreach path [list $results/6_final.odb $results/6_final.sdc $results/6_final.spef] {
    if {![file isfile $path]} {
        puts stderr "timing.tcl: $path is missing (make block writes it)"
        exit 1
    }
}

read_db $results/6_final.odb
read_liberty [dict get $libraries $::env(CORNER)]
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "corner $::env(CORNER)"
report_design_area
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -digits 3
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] -digits 3
report_check_types -max_capacitance -max_slew -violators
report_check_types -max_capacitance -max_slew
