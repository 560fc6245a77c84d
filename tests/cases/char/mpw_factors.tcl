# Minimum clock pulse width of the extracted dff_tspc_2 under each set of
# conditions in VARIANTS, searched by bisection in ngspice. Walks from the
# conditions of the first check deck to those of the first characteriser
# search, one change at a time, and ends with the present definition.
#
#   tclsh tests/cases/char/mpw_factors.tcl CORNER FOLDER ?VARIANT ...?
#
# Run from the project's root after make extract. Prints one line per
# variant, phase and captured level, and the deck and log stay in FOLDER.

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root char corners.tcl]

namespace eval factors {
    variable cell sky130_bl_sc_t16__dff_tspc_2
    variable widest 1e-9
    variable steps 11
    variable pushout 0.1
    variable settle_share 0.1

    # start: edges (a full clock cycle stores the old level) or forced (.ic
    # on the storage nodes, as char did for the high pulse)
    # criterion: final (Q near its new rail 5.9 ns after the edge), window
    # (near it at twice the wide-pulse CLK to Q and 3 ns on), or pushout
    variable variants {
        check      {ramp 25e-12 load 20e-15 method trap start edges  criterion final}
        ramp       {ramp 10e-12 load 20e-15 method trap start edges  criterion final}
        load       {ramp 10e-12 load 50e-15 method trap start edges  criterion final}
        gear       {ramp 10e-12 load 50e-15 method gear start edges  criterion final}
        forced     {ramp 10e-12 load 50e-15 method gear start forced criterion final}
        window     {ramp 10e-12 load 50e-15 method gear start forced criterion window}
        pushout    {ramp 10e-12 load 50e-15 method gear start edges  criterion pushout}
    }
}

proc factors::number {value} {
    return [format %.6g $value]
}

# Clock and data sources of one run as nutmeg lines. The run's capturing
# edge crosses 50% at clock_mid, and its end is tstop.
proc factors::sources {phase stored start ramp vdd} {
    set target [expr {1 - $stored}]
    set from [expr {$stored * $vdd}]
    set to [expr {$target * $vdd}]
    set lines [list "let flat = offset - $ramp"]
    if {$phase eq "high" && $start eq "forced"} {
        lappend lines \
            "let rise = 20p" \
            "let rise_end = rise + $ramp" \
            "let clock_mid = rise + $ramp / 2" \
            "let fall = rise_end + flat" \
            "let fall_end = fall + $ramp" \
            "alter @vclk\[pwl\] = \[ 0 0 \$&rise 0 \$&rise_end $vdd \$&fall $vdd \$&fall_end 0 1 0 \]" \
            "alter @vd\[pwl\] = \[ 0 $to 1 $to \]"
    } elseif {$phase eq "high"} {
        lappend lines \
            "let rise = 2n" \
            "let rise_end = rise + $ramp" \
            "let clock_mid = rise + $ramp / 2" \
            "let fall = rise_end + flat" \
            "let fall_end = fall + $ramp" \
            "alter @vclk\[pwl\] = \[ 0 0 0.3n 0 [number [expr {3e-10 + $ramp}]] $vdd 0.9n $vdd [number [expr {9e-10 + $ramp}]] 0 \$&rise 0 \$&rise_end $vdd \$&fall $vdd \$&fall_end 0 1 0 \]" \
            "alter @vd\[pwl\] = \[ 0 $from 1n $from [number [expr {1e-9 + $ramp}]] $to 1 $to \]"
    } elseif {$start eq "forced"} {
        # as char: the first edge at 20 ps stores the old level from the
        # forced state, D moves 0.3 ns later, and the high phase lasts 1 ns
        lappend lines \
            "let fall = 20p + $ramp + 1n" \
            "let fall_end = fall + $ramp" \
            "let rise = fall_end + flat" \
            "let rise_end = rise + $ramp" \
            "let clock_mid = rise + $ramp / 2" \
            "alter @vclk\[pwl\] = \[ 0 0 20p 0 [number [expr {2e-11 + $ramp}]] $vdd \$&fall $vdd \$&fall_end 0 \$&rise 0 \$&rise_end $vdd 1 $vdd \]" \
            "alter @vd\[pwl\] = \[ 0 $from 0.32n $from [number [expr {3.2e-10 + $ramp}]] $to 1 $to \]"
    } else {
        lappend lines \
            "let fall = 2n" \
            "let fall_end = fall + $ramp" \
            "let rise = fall_end + flat" \
            "let rise_end = rise + $ramp" \
            "let clock_mid = rise + $ramp / 2" \
            "alter @vclk\[pwl\] = \[ 0 0 0.3n 0 [number [expr {3e-10 + $ramp}]] $vdd \$&fall $vdd \$&fall_end 0 \$&rise 0 \$&rise_end $vdd 1 $vdd \]" \
            "alter @vd\[pwl\] = \[ 0 $from 1n $from [number [expr {1e-9 + $ramp}]] $to 1 $to \]"
    }
    return $lines
}

# One run at width offset. The first run of a search is the widest pulse
# and gives the reference CLK to Q delay.
proc factors::probe {name phase stored settings vdd first} {
    variable widest
    variable pushout
    variable settle_share
    dict with settings {}
    set target [expr {1 - $stored}]
    set half [number [expr {$vdd / 2}]]
    set edge [expr {$target ? "rise" : "fall"}]
    set near [expr {$target ? "gt [number [expr {(1 - $settle_share) * $vdd}]]" : "lt [number [expr {$settle_share * $vdd}]]"}]
    set past [expr {$target ? "gt $half" : "lt $half"}]
    set worst [expr {$target ? "min" : "max"}]
    set lines [sources $phase $stored $start $ramp $vdd]
    switch -- $criterion {
        final   {lappend lines "let tstop = clock_mid + 5.9n"}
        window  {lappend lines [expr {$phase eq "high" ? "let tstop = clock_mid + [number $widest] + 2 * reference" : "let tstop = clock_mid + 2 * reference + 3n"}]}
        pushout {lappend lines "let tstop = clock_mid + 4n"}
    }
    # the first check deck's own step, and char's largest step under gear
    set tran [expr {$method eq "trap" ? "tran 5p \$&tstop" : "tran 2p \$&tstop 0 2p"}]
    # a stop at exactly 4 ns after the capturing edge aborted some runs with a
    # time step of 2.5e-24 s, as in tests/cases/char/mpw_check.sp
    lappend lines "let tstop = tstop + 0.5p" "let tlast = tstop - 1e-13" $tran \
        "meas tran qend find v(q) at=\$&tlast" "let delay = -1" \
        "if qend $past" \
        "meas tran tq when v(q)=$half $edge=last" \
        "let delay = tq - clock_mid" \
        "end"
    if {$first} {
        lappend lines "let reference = delay"
    }
    switch -- $criterion {
        final {
            lappend lines "let pass = qend $near"
        }
        window {
            lappend lines "let tcheck = clock_mid + 2 * reference" \
                "meas tran qcheck find v(q) at=\$&tcheck" \
                "let pass = (qcheck $near) & (qend $near)"
        }
        pushout {
            lappend lines "let tlimit = clock_mid + [expr {1 + $pushout}] * reference" \
                "meas tran qworst $worst v(q) from=\$&tlimit to=\$&tlast" \
                "let pass = (qworst $past) & (qend $near)"
        }
    }
    lappend lines "echo STEP $name $phase $stored \$&k \$&offset \$&pass \$&delay \$&qend" \
        "if pass" "let good = offset" "else" "let bad = offset" "end" \
        "let k = k + 1" "destroy all"
    return $lines
}

proc factors::search {name phase stored settings vdd} {
    variable widest
    variable steps
    set low [expr {[dict get $settings ramp] + 1e-12}]
    set lines [list "let good = [number $widest]" "let bad = [number $low]" "let k = 0" \
        "let reference = 0" "let offset = good"]
    lappend lines {*}[probe $name $phase $stored $settings $vdd 1] \
        "let offset = [number $low]" {*}[probe $name $phase $stored $settings $vdd 0] \
        "repeat $steps" "let offset = (good + bad) / 2" \
        {*}[probe $name $phase $stored $settings $vdd 0] "end"
    return $lines
}

# One deck per start mode and integration method, since .ic and .option
# hold for every run of a deck
proc factors::deck {corner_name names} {
    variable cell
    variable variants
    global root
    set corner [corners::lookup $corner_name]
    set vdd [dict get $corner vdd]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set first [dict get $variants [lindex $names 0]]
    set lines [list "* dff_tspc_2 minimum pulse width factors at $corner_name" \
        ".lib \"$library\" [dict get $corner process]" \
        ".include \"[file join $root build extracted $cell.spice]\"" \
        ".temp [dict get $corner temp]" \
        ".param ic_qn=0 ic_x=0 ic_y=0 ic_b=0" \
        ".option method=[dict get $first method]" \
        "VDD vdd 0 $vdd" "vd d 0 PWL(0 0 1 0)" "vclk clk 0 PWL(0 0 1 0)" \
        "XDUT d clk q vdd 0 $cell" "cq q 0 20f" ".save v(q) v(clk) v(d)"]
    if {[dict get $first start] eq "forced"} {
        lappend lines ".ic v(xdut.qn)=\{ic_qn\} v(xdut.x)=\{ic_x\} v(xdut.y)=\{ic_y\} v(xdut.b)=\{ic_b\}"
    }
    lappend lines ".control" "set num_threads=1"
    foreach name $names {
        set settings [dict get $variants $name]
        foreach phase {high low} {
            foreach stored {0 1} {
                if {[dict get $settings start] eq "forced"} {
                    # CLK low, D at its level before the first edge, Q stored,
                    # as char's state table gives them
                    set data [expr {$phase eq "high" ? 1 - $stored : $stored}]
                    set levels [dict create qn [expr {1 - $stored}] x [expr {1 - $data}] y 1 b [expr {1 - $data}]]
                    dict for {node level} $levels {
                        lappend lines "alterparam ic_$node=[expr {$level * $vdd}]"
                    }
                    lappend lines "reset"
                }
                # after the reset, which puts every altered value back
                lappend lines "alter cq [number [dict get $settings load]]"
                lappend lines {*}[search $name $phase $stored $settings $vdd]
            }
        }
    }
    lappend lines "echo FACTORS done" ".endc" ".end"
    return [join $lines \n]\n
}

proc factors::run {corner_name folder names} {
    variable variants
    variable steps
    set groups {}
    foreach name $names {
        if {![dict exists $variants $name]} {
            error "unknown variant '$name'"
        }
        set settings [dict get $variants $name]
        dict lappend groups [list [dict get $settings start] [dict get $settings method]] $name
    }
    file mkdir $folder
    set folder [file normalize $folder]
    set results {}
    set number 0
    dict for {group members} $groups {
        set deck [file join $folder deck[incr number].sp]
        set channel [open $deck w]
        puts -nonewline $channel [deck $corner_name $members]
        close $channel
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set ngbehavior=hsa\nset num_threads=1"
        close $channel
        set log [file join $folder deck$number.log]
        set here [pwd]
        cd $folder
        try {
            exec env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=[file normalize $folder] ngspice -b [file tail $deck] >& [file tail $log]
        } finally {
            cd $here
        }
        set channel [open $log]
        set text [read $channel]
        close $channel
        if {![string match "*FACTORS done*" $text] || [regexp -nocase {error|failed!|aborted|too small} $text]} {
            error "ngspice failed on $deck, see $log"
        }
        foreach {line name phase stored k offset pass delay qend} [regexp -all -inline -line \
                {^STEP (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $text] {
            dict lappend results [list $name $phase $stored] [list $k $offset $pass $delay $qend]
        }
    }
    foreach name $names {
        foreach phase {high low} {
            foreach stored {0 1} {
                set runs [dict get $results [list $name $phase $stored]]
                if {[llength $runs] != $steps + 2} {
                    error "$name $phase $stored: [llength $runs] runs"
                }
                lassign [lindex $runs 0] k widest_offset widest_pass reference
                lassign [lindex $runs 1] k narrowest_offset narrowest_pass
                set good [lmap run $runs {expr {[lindex $run 2] ? [lindex $run 1] : [continue]}}]
                set least [expr {[llength $good] ? [tcl::mathfunc::min {*}$good] : "none"}]
                set delay -1
                foreach run $runs {
                    if {[lindex $run 1] == $least} {
                        set delay [lindex $run 3]
                    }
                }
                set note [expr {!$widest_pass ? "no capture at the widest" : ($narrowest_pass ? "captures at the narrowest" : "")}]
                puts [format "%-8s %-6s %-4s captures %d  width %7.1f ps  CLK-Q wide %6.1f ps, at width %6.1f ps  %s" \
                    $name $corner_name $phase [expr {1 - $stored}] [expr {$least * 1e12}] \
                    [expr {$reference * 1e12}] [expr {$delay * 1e12}] $note]
            }
        }
    }
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tests/cases/char/mpw_factors.tcl CORNER FOLDER ?VARIANT ...?"
    exit 2
}
set names [lrange $argv 2 end]
if {$names eq {}} {
    set names [dict keys $factors::variants]
}
factors::run [lindex $argv 0] [lindex $argv 1] $names
