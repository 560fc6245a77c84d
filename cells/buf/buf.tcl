source [file join [file dirname [info script]] .. .. tech template.tcl]

namespace eval buf {
    variable x0 0.32                        ;# first column, A lands on track column 0

    # The input's poly contact keeps 0.32 um from the left edge, so that its
    # NPC stays 0.27 um from the NPC of a mirrored neighbour's contact.
    variable stage_gap 0.56                 ;# column to column across the 0.27 um diffusion gap
}

# One inverting stage of the given fingers with its gate bar and poly
# contact over the first source column. Returns the NMOS device's dict.
proc buf::stage {x fingers wn wp} {
    lassign [template::stage $x $fingers $wn $wp] n

    # Gate bar from the poly contact over the first source column
    set gy $template::gate_y
    set pad_x [lindex [dict get $n columns] 0]
    set gates [dict get $n gates]
    pcell::paint poly [expr {$pad_x - 0.165}] [expr {$gy - 0.075}] \
        [expr {[lindex $gates end] + 0.075}] [expr {$gy + 0.075}]
    pcell::polycon -x $pad_x -y $gy
    return $n
}

proc buf::draw {drive first_fingers wn wp} {
    variable x0
    variable stage_gap
    if {$first_fingers ni {1 2}} {
        error "buf::draw: the first stage takes 1 or 2 fingers, not $first_fingers"
    }
    set x1 [expr {$x0 + 0.43 * $first_fingers + $stage_gap}]
    set last [expr {$x1 + 0.43 * $drive}]
    set sites [expr {int(ceil(($last + 0.145 + $template::side_margin) / $template::site_w - 1e-9))}]
    template::begin buf_$drive $sites

    # DEVICES
    set first [buf::stage $x0 $first_fingers $wn $wp]
    set second [buf::stage $x1 $drive $wn $wp]

    # INPUT
    set landing [template::access 0 6]
    template::pin A input $landing

    # INNER NODE
    # The first stage has one drain column, which reaches the second stage's
    # poly contact along the gate row. Both stages' sources leave the gate
    # row free.
    set gy $template::gate_y
    set drain_x [lindex [dict get $first columns] 1]
    pcell::paint li [expr {$drain_x - 0.085}] [expr {$gy - 0.085}] [expr {$x1 + 0.165}] [expr {$gy + 0.085}]

    # OUTPUT
    # Drain columns meet in one li1 bar just above the NMOS sources
    lassign [dict get $second li] nl1 nl2
    set drains {}
    foreach {source drain} [dict get $second columns] {
        if {$drain ne {}} { lappend drains $drain }
    }
    set bar [expr {$nl2 + 0.17}]
    if {$bar + 0.17 > $gy - 0.085 - 0.17 + 1e-9} {
        error "buf::draw: NMOS W $wn um leaves no room for the drain bar"
    }
    pcell::paint li [expr {[lindex $drains 0] - 0.085}] $bar [expr {[lindex $drains end] + 0.085}] [expr {$bar + 0.17}]

    # X lands on the track column nearest to a drain column
    set best {}
    foreach drain $drains {
        set i [expr {round(($drain - $template::first_x) / $template::pitch_x)}]
        set offset [expr {abs([template::grid_x $i] - $drain)}]
        if {$best eq {} || $offset < [lindex $best 1]} {
            set best [list $i $offset]
        }
    }
    set landing [template::access [lindex $best 0] 3]
    template::pin X output $landing

    template::finish
}

# DRIVES
buf::draw 4 1 0.84 2.20
buf::draw 8 2 0.84 2.20
