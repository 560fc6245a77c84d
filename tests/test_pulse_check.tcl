# PULSE-WIDTH CHECK

source [file join $::root char pulse_check.tcl]

namespace eval pulsetest {
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] pulse_check_test_[pid]]
    variable folders 0
    variable vdd 1.8
    # narrowest pulse that captures each level at 5% push-out, in ns
    variable cell {high {0 0.09 1 0.105} low {0 0.058 1 0.062}}
}

proc pulsetest::folder {} {
    variable scratch
    variable folders
    set folder [file join $scratch [incr folders]]
    file mkdir $folder
    return $folder
}

# ngspice's printout for a made-up cell that captures with a 5% longer CLK
# to Q from its narrowest pulse (CELL) on, and not at all below it, checked
# against WIDTHS
proc pulsetest::output {widths {cell {}}} {
    variable vdd
    if {$cell eq {}} {
        set cell $pulsetest::cell
    }
    set lines {}
    foreach phase {high low} {
        foreach stored {0 1} {
            set target [expr {1 - $stored}]
            set rail [expr {$target * $vdd}]
            set other [expr {$stored * $vdd}]
            lappend lines "MPW $phase $stored 0 1 0.2 $rail"
            foreach scale {0.9 1.1} {
                set width [expr {$scale * [dict get $widths $phase]}]
                if {$width >= [dict get $cell $phase $target]} {
                    lappend lines "MPW $phase $stored $scale $width 0.21 $rail"
                } else {
                    lappend lines "MPW $phase $stored $scale $width -1 $other"
                }
            }
        }
    }
    lappend lines "MPW done"
    return [join $lines \n]
}

proc pulsetest::verdict {text widths} {
    variable vdd
    return [pulse_check::judge [pulse_check::parse $text] $widths $vdd]
}

proc pulsetest::bracketed {text widths} {
    set verdict [verdict $text $widths]
    return [list [dict get $verdict high bracketed] [dict get $verdict low bracketed]]
}

# Replaces the record of one run
proc pulsetest::with_run {text phase stored scale record} {
    set lines [lmap line [split $text \n] {
        expr {[string match "MPW $phase $stored $scale *" $line] ? "MPW $phase $stored $scale $record" : $line}
    }]
    return [join $lines \n]
}

# JUDGING

foreach {name widths expected} {
    "brackets the true widths" {high 0.105 low 0.062} {1 1}
    "refuses widths twice the true ones" {high 0.21 low 0.124} {0 0}
    "refuses widths half the true ones" {high 0.0525 low 0.031} {0 0}
    "refuses high and low exchanged" {high 0.062 low 0.105} {0 0}
} {
    passes "pulse check $name" [string map [list WIDTHS [list $widths] EXPECTED [list $expected]] {
        expect_equal "bracketed" [pulsetest::bracketed [pulsetest::output WIDTHS] WIDTHS] EXPECTED
    }]
}

# The narrower level captures at 0.9 x, so only the wider one can show a
# value too wide, whichever level it is. A value 12% wide is the first
# outside the band that 0.9 and 1.1 x leave.
foreach {name cell} {
    "wider level capturing 1" {high {0 0.105 1 0.09} low {0 0.062 1 0.058}}
    "wider level capturing 0" {high {0 0.09 1 0.105} low {0 0.058 1 0.062}}
} {
    passes "pulse check with the $name" [string map [list CELL [list $cell]] {
        set widths {high 0.105 low 0.062}
        expect_equal "true" [pulsetest::bracketed [pulsetest::output $widths CELL] $widths] {1 1}
        set wide {high 0.1176 low 0.06944}
        expect_equal "12% wide" [pulsetest::bracketed [pulsetest::output $wide CELL] $wide] {0 0}
    }]
}

foreach {name delay captured} {"just past" 0.22002 0 "just within" 0.21998 1} {
    passes "pulse check push-out $name 10% at 1.1 x" [string map [list DELAY $delay CAPTURED $captured] {
        set widths {high 0.105 low 0.062}
        set text [pulsetest::with_run [pulsetest::output $widths] high 1 1.1 "0.1155 DELAY 0.0"]
        set verdict [pulsetest::verdict $text $widths]
        expect_equal "bracketed" [dict get $verdict high bracketed] CAPTURED
        expect_equal "low untouched" [dict get $verdict low bracketed] 1
    }]
}

foreach {name final captured} {"just short of" 1.619 0 "just inside" 1.621 1} {
    passes "pulse check Q ending $name its rail at 1.1 x" [string map [list FINAL $final CAPTURED $captured] {
        set widths {high 0.105 low 0.062}
        set text [pulsetest::with_run [pulsetest::output $widths] low 0 1.1 "0.0682 0.21 FINAL"]
        expect_equal "bracketed" [dict get [pulsetest::verdict $text $widths] low bracketed] CAPTURED
    }]
}

refuses "pulse check reference run without a capture" {Q does not reach its new level after a 1.0 ns high pulse capturing 1} {
    set widths {high 0.105 low 0.062}
    pulsetest::verdict [pulsetest::with_run [pulsetest::output $widths] high 0 0 "1 -1 0.0"] $widths
}

refuses "pulse check reference run of another width" {the reference run of the low pulse capturing 0 is 0.5 ns wide*} {
    set widths {high 0.105 low 0.062}
    pulsetest::verdict [pulsetest::with_run [pulsetest::output $widths] low 1 0 "0.5 0.2 0.0"] $widths
}

refuses "pulse check run at another width than the library's" {the high pulse capturing 1 ran at 0.2 ns, not 0.9 x 0.105 ns} {
    set widths {high 0.105 low 0.062}
    pulsetest::verdict [pulsetest::with_run [pulsetest::output $widths] high 0 0.9 "0.2 0.21 1.8"] $widths
}

# READING

refuses "pulse check run missing" {ngspice printed no run of the low pulse capturing 1 at scale 1.1} {
    set widths {high 0.105 low 0.062}
    set text [pulsetest::output $widths]
    set text [join [lsearch -all -inline -not [split $text \n] "MPW low 0 1.1 *"] \n]
    pulsetest::verdict $text $widths
}

refuses "pulse check garbled number" {unparsed ngspice line 'MPW high 0 0.9 0.0945 nan 1.8': 'nan' is not a number} {
    set widths {high 0.105 low 0.062}
    pulsetest::verdict [pulsetest::with_run [pulsetest::output $widths] high 0 0.9 "0.0945 nan 1.8"] $widths
}

refuses "pulse check line of another scale" {unparsed ngspice line 'MPW high 0 0.95 *'} {
    pulse_check::parse "MPW high 0 0.95 0.1 0.2 1.8\nMPW done"
}

refuses "pulse check line with a field missing" {unparsed ngspice line 'MPW high 0 0.9 0.1 0.2'} {
    pulse_check::parse "MPW high 0 0.9 0.1 0.2\nMPW done"
}

refuses "pulse check run printed twice" {ngspice printed high 0 0.9 twice} {
    pulse_check::parse "MPW high 0 0.9 0.1 0.2 1.8\nMPW high 0 0.9 0.1 0.2 1.8\nMPW done"
}

refuses "pulse check output cut short" {ngspice output ends before its last record} {
    pulse_check::parse "MPW high 0 0.9 0.1 0.2 1.8"
}

# LIBERTY

# The made-up flop's result, as the Liberty tests build it, named as
# dff_tspc_2 so the check finds it
proc pulsetest::library {script} {
    set folder [pulsetest::folder]
    set result [libtest::load $libtest::dff]
    set result [string map [list $libtest::dff $pulse_check::cell] $result]
    eval $script
    set path [libtest::save $folder $result]
    file mkdir [file join $folder lef]
    file copy [file join $libtest::lef $libtest::dff.lef] [file join $folder lef $pulse_check::cell.lef]
    set lef [file join $folder lef $pulse_check::cell.lef]
    set channel [open $lef]
    set text [string map [list $libtest::dff $pulse_check::cell] [read $channel]]
    close $channel
    set channel [open $lef w]
    puts -nonewline $channel $text
    close $channel
    # the results at every corner serve as retention and limits results
    set retention {}
    foreach corner [dict keys $liberty::corners] {
        file mkdir [file join $folder $corner]
        lappend retention [libtest::save [file join $folder $corner] [libtest::at_corner $result $corner]]
    }
    set out [file join $folder sky130_bl_sc_t16__tt_025C_1v80.lib]
    return [liberty::write tt $out [list $path] [file join $folder lef] $retention $retention]
}

passes "pulse check reads the widths of the library" {
    set path [pulsetest::library {dict set result min_pulse_width CLK {high 0.1057 low 0.0627}}]
    expect_equal "widths" [pulse_check::widths $path] {high 0.1057 low 0.0627}
}

refuses "pulse check library without the flop" {no cell 'sky130_bl_sc_t16__dff_tspc_2' in library *} {
    pulse_check::widths [libtest::build [list [libtest::case $libtest::aoi]]]
}

refuses "pulse check Liberty file missing" {Liberty file */sky130_bl_sc_t16__tt_025C_1v80.lib does not exist} {
    pulse_check::widths [file join [pulsetest::folder] sky130_bl_sc_t16__tt_025C_1v80.lib]
}

file delete -force $pulsetest::scratch
