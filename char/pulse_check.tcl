namespace eval pulse_check {
    variable folder [file dirname [file normalize [info script]]]
    variable root [file dirname $folder]
    variable cell sky130_bl_sc_t16__dff_tspc_2
    variable clock CLK
    variable deck [file join $root tests cases char mpw_check.sp]
    variable pushout 0.1                    ;# CLK to Q may grow by this share over a 1 ns pulse
    variable settle_share 0.1               ;# Q must end this near its new rail
    variable scales {0.9 1.1}               ;# must fail at the first and capture at the second
    variable wide 1.0                       ;# ns, the reference pulse, printed as scale 0
}

source [file join $pulse_check::folder checks.tcl]

# LIBERTY

# Minimum pulse widths (ns) of the flop's clock pin, as the library states them
proc pulse_check::widths {path} {
    variable cell
    variable clock
    set library [libread::read $path]
    set pin [libread::named [libread::named $library cell $cell] pin $clock]
    set widths {}
    foreach phase {high low} {
        set value [libread::attribute $pin min_pulse_width_$phase]
        dict set widths $phase [liberty::positive $value "[file tail $path] min_pulse_width_$phase of $cell"]
    }
    return $widths
}

# RUN

proc pulse_check::deck_text {corner widths netlist} {
    variable deck
    set settings [corners::lookup $corner]
    set channel [open $deck]
    set text [read $channel]
    close $channel
    return [string map [list \
        MODELS [char::model_library] \
        PROCESS [dict get $settings process] \
        NETLIST $netlist \
        TEMP [dict get $settings temp] \
        SUPPLY [dict get $settings vdd] \
        HIGH [dict get $widths high] \
        LOW [dict get $widths low]] $text]
}

# READING

# Dict of {phase stored scale} to {width delay qend}, from the MPW lines
proc pulse_check::parse {text} {
    variable scales
    set records {}
    foreach line [checks::records $text MPW] {
        set words [regexp -all -inline {\S+} $line]
        lassign $words tag phase stored scale width delay final
        if {[llength $words] != 7 || $phase ni {high low} || $stored ni {0 1} || $scale ni [list 0 {*}$scales]} {
            error "unparsed ngspice line '$line'"
        }
        foreach value [list $width $delay $final] {
            if {![results::is_number $value]} {
                error "unparsed ngspice line '$line': '$value' is not a number"
            }
        }
        set key [list $phase $stored $scale]
        if {[dict exists $records $key]} {
            error "ngspice printed $key twice"
        }
        dict set records $key [list $width $delay $final]
    }
    return $records
}

# JUDGING

# Push-out of one run in percent of the reference CLK to Q, or {} where Q
# ended short of its new level
proc pulse_check::pushout {delay final reference target vdd} {
    variable settle_share
    set rail [expr {$target ? $vdd : 0.0}]
    if {$delay <= 0 || abs($final - $rail) >= $settle_share * $vdd} {
        return {}
    }
    return [expr {100.0 * ($delay - $reference) / $reference}]
}

# Per phase: whether the Liberty value is bracketed, and each run's width and
# push-out. The value is the wider of the two levels' widths, so some level
# must fail at the lower scale and both must capture at the upper one.
proc pulse_check::judge {records widths vdd} {
    variable pushout
    variable scales
    variable wide
    lassign $scales lower upper
    set verdict {}
    foreach phase {high low} {
        set value [dict get $widths $phase]
        set fails_lower 0
        set captures_upper 1
        set runs {}
        foreach stored {0 1} {
            set target [expr {1 - $stored}]
            set what "$phase pulse capturing $target"
            foreach scale [list 0 {*}$scales] {
                if {![dict exists $records [list $phase $stored $scale]]} {
                    error "ngspice printed no run of the $what at scale $scale"
                }
            }
            lassign [dict get $records [list $phase $stored 0]] width reference final
            if {abs($width - $wide) > 1e-6} {
                error "the reference run of the $what is $width ns wide, not $wide ns"
            }
            if {[pushout $reference $final $reference $target $vdd] eq {}} {
                error "Q does not reach its new level after a $wide ns $phase pulse capturing $target"
            }
            foreach scale $scales {
                lassign [dict get $records [list $phase $stored $scale]] width delay final
                if {abs($width - $scale * $value) > 1e-6 * max(1.0, $value)} {
                    error "the $what ran at $width ns, not $scale x $value ns"
                }
                set grown [pushout $delay $final $reference $target $vdd]
                set captured [expr {$grown ne {} && $grown <= 100.0 * $pushout}]
                if {$scale == $lower && !$captured} {
                    set fails_lower 1
                }
                if {$scale == $upper && !$captured} {
                    set captures_upper 0
                }
                lappend runs [dict create captured $target scale $scale width $width pushout $grown]
            }
        }
        dict set verdict $phase [dict create bracketed [expr {$fails_lower && $captures_upper}] \
            fails_lower $fails_lower captures_upper $captures_upper runs $runs]
    }
    return $verdict
}

proc pulse_check::report {corner widths verdict} {
    variable scales
    lassign $scales lower upper
    set lines {}
    foreach phase {high low} {
        set entry [dict get $verdict $phase]
        set figures [lmap run [dict get $entry runs] {
            set grown [dict get $run pushout]
            format "captures %d at %s x (%.1f ps): %s" [dict get $run captured] [dict get $run scale] \
                [expr {[dict get $run width] * 1e3}] \
                [expr {$grown eq {} ? "no capture" : [format "CLK to Q %+.1f%%" $grown]}]
        }]
        set state [expr {[dict get $entry bracketed] ? "bracketed" : "NOT BRACKETED"}]
        lappend lines [format "%s %s %.1f ps %s: %s" $corner $phase \
            [expr {[dict get $widths $phase] * 1e3}] $state [join $figures {; }]]
    }
    return $lines
}

proc pulse_check::main {arguments} {
    variable root
    variable cell
    checks::arguments $arguments "tclsh char/pulse_check.tcl LIBERTY FOLDER"
    lassign $arguments path folder
    exit [checks::exit_status pulse_check {
        set corner [checks::corner $path]
        set widths [widths $path]
        set netlist [file join $root build extracted $cell.spice]
        set records [parse [checks::simulate $corner $netlist $folder [list deck_text $corner $widths]]]
        set verdict [judge $records $widths [dict get [corners::lookup $corner] vdd]]
        foreach line [report $corner $widths $verdict] {
            puts $line
        }
        expr {![dict get $verdict high bracketed] || ![dict get $verdict low bracketed]}
    }]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    pulse_check::main $argv
}
