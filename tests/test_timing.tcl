# BLOCK TIMING SCRIPT

source [file join $::root char corners.tcl]

namespace eval timingtest {
    variable script [file join $::root block timing.tcl]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] timing_test_[pid]]
}

# Runs block/timing.tcl in OpenROAD from an empty folder, so no routed block
# is found, and returns its exit status and output
proc timingtest::run {corner} {
    variable script
    variable scratch
    file mkdir $scratch
    set here [pwd]
    cd $scratch
    try {
        set status [catch {exec env CORNER=$corner openroad -exit $script 2>@1} output options]
    } finally {
        cd $here
    }
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "openroad did not run: $output"
    }
    return [list $status $output]
}

foreach corner [dict keys $corners::table] {
    passes "timing script takes corner $corner" [list apply {{corner} {
        lassign [timingtest::run $corner] status output
        if {!$status || ![string match "*timing.tcl: build/block/flow/*/6_final.odb is missing*" $output]} {
            error "corner $corner gave: $output"
        }
    }} $corner]
}

refuses "timing script at an unknown corner" {*set CORNER to one of tt ss ff ff_hot*} {
    lassign [timingtest::run nokit] status output
    if {$status} {
        error $output
    }
}

file delete -force $timingtest::scratch
