puts "# written by block/path_sta.tcl"

foreach name {STA_RESULTS STA_LIBERTY} {
    if {![info exists ::env($name)]} {
        puts stderr "path_sta.tcl: set $name"
        exit 1
    }
}
set results $::env(STA_RESULTS)
set liberty $::env(STA_LIBERTY)
foreach path [list $results/6_final.odb $results/6_final.sdc $results/6_final.spef $liberty] {
    if {![file isfile $path]} {
        puts stderr "path_sta.tcl: $path is missing"
        exit 1
    }
}

read_db $results/6_final.odb
read_liberty $liberty
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set launch [all_registers -clock_pins]
set capture [all_registers -data_pins]

# WORST PATH
puts "== report"
report_checks -path_delay max -from $launch -to $capture -format full_clock_expanded \
    -fields {slew cap input_pins net fanout} -digits 4

# LOADS OF EVERY NET ON IT
# The path's pins come from find_timing_paths, so block/path.tcl checks that
# they are those of the report above.
puts "== nets"
set ends [find_timing_paths -path_delay max -from $launch -to $capture]
if {[llength $ends] != 1} {
    puts stderr "path_sta.tcl: [llength $ends] worst paths, expected 1"
    exit 1
}
foreach pin [[[lindex $ends 0] path] pins] {
    if {[get_property $pin direction] ne "output"} {
        continue
    }
    set net [get_full_name [get_nets -of_objects $pin]]
    puts "net $net [get_full_name $pin]"
    foreach load [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == input"] {
        puts "load $net [get_full_name $load] [get_property [get_cells -of_objects $load] ref_name]"
    }
    foreach port [get_ports -quiet -of_objects [get_nets -of_objects $pin]] {
        puts "port $net [get_full_name $port]"
    }
}
puts "== end"
